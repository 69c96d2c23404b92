# Sign-off CPU in reference units

The same sign-off took 21,519 CPU-seconds on one machine and 8,939 on another, so a budget in seconds passes or fails with the machine. CI therefore counts the sign-off's CPU in units of a fixed reference run made on the same machine in the same CI run.

## The reference

`benches/cpu_reference.sp` is a ring of 101 `sky130_fd_sc_hd__inv_1` at tt, 1.8 V and 27 °C, run with `.tran 5p 100n`, trap and one thread. It must never change, since every figure in units depends on it. The ring is written as ten instances of a ten-inverter subcircuit and one more inverter, which gives the same 101 stages as a flat list. `.ic` on one node starts it at once, and it runs at about 190 MHz, 19 cycles in the 100 ns.

`scripts/cpu_reference.py run FOLDER` copies the deck into an emptied folder and writes `kit.spice` beside it, with the `.lib` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at tt and the `.include` of the kit's `sky130_fd_sc_hd.spice`, because ngspice does not expand environment variables. It runs ngspice with HOME set to that folder, so that no user `.spiceinit` changes the run, and takes the CPU (user and system) of the ngspice process from `wait4`. The run fails if ngspice exits non-zero, prints an error, stops before 100 ns or the ring gives fewer than two rising edges in the second half, and then no `cpu_seconds.txt` is written. `scripts/cpu_reference.py unit FOLDER...` prints the fastest of the runs given and fails if any of them has no readable, positive time.

## In CI

`.ci/run` runs the reference first, into `build/cpu_reference/start`, and stops if it fails, because no figure in units could be given. After the sign-off of every configuration it runs the reference again into `build/cpu_reference/end`, takes the faster of the two as the unit (one run alone varies by about 10%), and prints the sign-off's CPU in units and each bench's CPU and units (`scripts/bench_times.py --unit`). A failed reference at the end sets a failing exit status, and the CPU is still printed in seconds. The two reference runs are not counted in the sign-off's CPU.

## First runs

Hand runs of `scripts/cpu_reference.py run` on this machine on 2026-12-23, with other benches running (load 3 to 5 on 8 cores):

| run folder | CPU-seconds |
|---|---|
| `build/work/cpu-reference-1` | 37.90 |
| `build/work/cpu-reference-2` | 36.41 |
| `build/work/cpu-reference-3`, with HOME empty | 37.37 |

About 6.3 CPU-seconds of a run go to reading the kit and the operating point, as a hand run of the same deck stopped at 1 ns showed, and the rest to the transient.

In the clean-clone CI run of commit 0a15555 on 2026-12-23 the reference took 38.60 CPU-seconds at the start and 41.50 at the end, so the unit was 38.60, and the sign-off came to 213.4 units (`doc/notes/cpu-budget-attempts.md`).
