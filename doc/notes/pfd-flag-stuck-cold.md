# PFD: the lock-window flag never cleared when cold

## Failure

Once set, `pherr` stayed high at −40 °C as long as `pfd_en` stayed high. In CLOSE the loop starts with an arbitrary `div` phase, so the flag sets within the first cycles. Cold, it then never cleared, CLOSE never counted its 64 quiet cycles, and LOCKED, `sel_vco` and a relock after a loss of lock never came.

The PFD bench did not show it, because it starts each phase offset from its own reset, so a set flag never had to clear. The sign-off corners ran the PFD at −40 °C only at ff, where the flag cleared. The model and the controller's bench use a behavioural flag that clears by construction.

## Cause

The slave latch of the flag. While `sample` was high, its minimum pass gate (0.42/0.15) had to pull `slave` up against a static keeper (NMOS 0.42/1 with its gate on `pherr`). Cold, the keeper won the ratio: `slave` stopped under the output inverter's threshold and fell back when `sample` fell. Pulling `slave` down, which sets the flag, still worked, so the flag could only set. The clear while `en` is low was the same fight, a minimum PMOS against the same keeper, and it lost at ss and −40 °C as well.

## Fix

The slave's keeper is now a clocked NAND of `pherr` and `en`, six minimum transistors. The two clock devices next to `slave` turn it off while `sample` is high, so the pass gate writes `slave` with nothing against it. With `en` low the NAND's pull-up drives `slave` high, which clears `pherr` with its pull-down off. The separate clear PMOS is gone. The master latch, the ramp, the tri-state detector and its reset delay are unchanged. The only added load is one minimum gate each on `sample` and `sampleb`, and the reset pulse moved by 5 ps or less at every point that was run.

## Runs

All figures are schematic, from `signoff sim signoff/osscpclk.toml pfd_flag -j 8` on 2026-12-24 (`benches/pfd_flag.py`, described in `doc/notes/pfd-design.md`), and from the same bench on `benches/crossings.toml` at each crossing. The new cell was run in the work tree that became commit 3e193d9, and the old cell with the same bench in a work tree of commit fd2ace3. The clean-clone CI run of 8a4973f read 0 at the nine sign-off points as well. Each entry gives `pherr_stuck_cycles` (of 9) and the range of the slave's peak while `sample` is high over those nine cycles.

| point | old slave keeper | clocked NAND keeper |
|---|---|---|
| tt −40 °C | **9**, 0.669 V | 0, 1.819 to 1.861 V |
| tt 27 °C | 0, 1.801 to 1.828 V | 0, 1.817 to 1.856 V |
| tt 125 °C | 0, 1.806 to 1.826 V | 0, 1.801 to 1.828 V |
| ss −40 °C | **9**, 0.544 to 0.548 V | 0, 1.714 to 1.774 V |
| ss 27 °C | **9**, 0.687 to 0.692 V | 0, 1.729 to 1.773 V |
| ss 125 °C | 0, 1.729 to 1.736 V | 0, 1.742 to 1.765 V |
| ff −40 °C | 0, 1.890 to 1.924 V | 0, 1.925 to 1.956 V |
| ff 27 °C | 0, 1.919 V | 0, 1.911 to 1.937 V |
| ff 125 °C | 0, 1.891 to 1.923 V | 0, 1.899 to 1.920 V |
| `ss_cold` crossing | **9**, 0.544 to 0.548 V | 0, 1.714 to 1.774 V |
| `ff_hot` crossing | 0, 1.710 to 1.737 V | 0, 1.724 to 1.727 V |
| `ss_low_rc` crossing | 0, 1.729 to 1.735 V | 0, 1.742 to 1.761 V |
| `ff_high_rc` crossing | 0, 1.916 to 1.923 V | 0, 1.923 to 1.956 V |

The old cell also failed at ss and 27 °C, which the first report of the fault had not listed.

The clear by `en` was checked by hand runs of the same deck with `pfd_en` dropped at 125 ns, 25 ns after the early `div` set the flag, at tt −40 °C, ss −40 °C, ss 125 °C and ff 125 °C. With the old keeper `pherr` never fell at ss −40 °C and fell 2.5 ns after `en` at tt −40 °C. With the clocked NAND it fell within 0.9 ns of `en` at all four points. These hand runs are not a bench row.

The flag deck runs at ngspice's default reltol of 1e-3. A run of all nine points at 1e-4 gave the same flag in every cycle, slave peaks within 0.05 V, and about twice the CPU (12 to 15 against 6 to 10 CPU-seconds a point).
