# Sign-off CPU in reference units

The same sign-off took 21,519 CPU-seconds on one machine and 8,939 on another, so a budget in seconds passes or fails with the machine. CI therefore counts the sign-off's CPU in units of a fixed reference deck, run on the same machine in the same CI run and under the same load as the sign-off: one copy on every core at once. The unit is the median CPU time of such a batch.

## The reference

`benches/cpu_reference.sp` is a ring of 101 `sky130_fd_sc_hd__inv_1` (the kit's cell netlists, a schematic) at tt, 1.8 V and 27 °C, run with `.tran 5p 100n`, trap and one thread. It must never change, since every figure in units depends on it. The ring is written as ten instances of a ten-inverter subcircuit and one more inverter, which gives the same 101 stages as a flat list. `.ic` on one node starts it at once, and it runs at about 190 MHz, 19 cycles in the 100 ns.

About 6.3 CPU-seconds of a run go to reading the kit and the operating point, as a hand run of the same deck stopped at 1 ns showed, and the rest to the transient.

## The batch

`scripts/cpu_reference.py batch FOLDER --copies N` empties FOLDER and prepares `copy-1` to `copy-N` in it, each with the deck and a `kit.spice` that holds the `.lib` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at tt and the `.include` of the kit's `sky130_fd_sc_hd.spice` (ngspice does not expand environment variables). It then starts all N ngspice processes together and waits for each. Every copy runs with HOME set to its own folder, so that no user `.spiceinit` changes it, and its CPU (user and system) is taken from its own `wait4`. N defaults to the number of CPUs.

A copy fails if ngspice exits non-zero, prints an error, stops before 100 ns, or gives a `ring.txt` that is missing, garbled or has fewer than two rising edges in the second half. A passing copy writes its `cpu_seconds.txt`. The batch's median goes to `FOLDER/median_seconds.txt` only when every copy has passed, so a failed copy fails the whole batch and no median of the rest is ever given.

`scripts/cpu_reference.py unit BATCH...` prints the lowest of the batch medians. It takes each median again from the copies' own records and fails if a batch has no `median_seconds.txt`, a copy's time is unreadable or not positive, the copies are not numbered 1 to N, or the recorded median does not match them.

## Why a loaded batch

A lone reference run does not cancel out the machine's speed. The run of commit 9035d75 read 322 units on the plan's machine (12,863 CPU-seconds over a lone reference of 39.9) and 249 on this one (7,737 over 31.1). Its sign-off ran 1.66 times faster here, while the lone reference ran only 1.28 times faster, so a landing that met a budget in those units here would have taken 30% more CPU than the budget stands for on the plan's machine. The sign-off keeps every core busy, and what that costs a core (shared caches, memory bandwidth, clock) differs between machines, so the reference is now measured in that same state.

We take the median because single copies spread widely under load (38.5 to 52.6 CPU-seconds for eight copies on the plan's machine), and the median ignores one slow or fast copy. Of the two batches the lower median is the unit, since load from outside CI can only slow a batch down.

## The budget

The budget is 7,000 CPU-seconds of sign-off on the plan's machine, where eight copies at once had a median of 42.5 CPU-seconds (osscpclk architecture, section "Benches and budgets of time").

| figure | units | CPU-seconds on the plan's machine |
|---|---|---|
| budget | 165 | 7,000 |
| goal | 125 | about 5,300 |

## In CI

`.ci/run` runs a batch of `nproc` copies into `build/cpu_reference/start` before the tests and stops if it fails, because no figure in units could be given. After the sign-off of every configuration it runs a second batch into `build/cpu_reference/end`. It prints each batch's copies and median, the unit, the sign-off's CPU-seconds and units, a line such as `budget 165 units: not met` and the same for the goal, and each bench's CPU in seconds and units (`scripts/bench_times.py --unit`). A missed budget does not fail CI by itself, because it then stands as an open item in `signoff/pending`. A failed batch at the end sets a failing exit status, and the CPU is then printed in seconds only. The batches are not counted in the sign-off's CPU, and each adds about as much wall time as its slowest copy takes CPU (52.6 s among the plan's eight copies).

## Runs

Before the batch, CI took the faster of two lone runs as the unit. In the clean-clone CI run of commit 0a15555 on 2026-12-23 the lone reference took 38.60 CPU-seconds at the start and 41.50 at the end.

The batch was checked once by hand on 2026-12-23 with two copies (`scripts/cpu_reference.py batch` into a scratch folder, `--copies 2`). The machine was nearly idle then (load average 0.66 just before the run, and no other ngspice process), so this shows that the batch works and is not a unit, which needs a copy on every core.

| copy | CPU-seconds |
|---|---|
| copy-1 | 36.89 |
| copy-2 | 35.44 |
| median | 36.16 |

Both rings gave 19 rising edges and identical waveforms, and the batch took 37 s of wall time.
