# Sign-off CPU time: three attempts at the budget

The plan keeps the whole sign-off under 8,000 CPU-seconds on this machine, with 10% spare, so that a 2-core machine finishes inside the 7,200 s that CI allows. The clean-clone CI run of commit 772acc7 used 8,264 CPU-seconds.

## The machine changed

The machine was replaced between that run and the work below. It now has 8 cores of an AMD EPYC at 2.0 GHz with 8 MiB of L3, and the same decks take two to three times the CPU they took before. At commit c1a30f9, whose benches are those of 772acc7 apart from the model's rounding, a single `signoff sim` at tt on 2026-12-22 (schematic, with other runs on the machine) gave these figures against the CI run of 772acc7:

| bench at tt | CI run of 772acc7 | c1a30f9 on this machine |
|---|---|---|
| loop | 751 | 1,475 |
| output buffer | 262 | 513 to 577 |
| model | 310 | 768 |
| spur | 179 | 390 to 418 |
| oscillator (one temperature end) | 279 | 596 to 703 |

A time point of the oscillator's transient in the model bench cost 3.3 to 5.6 ms before and about 12 ms now. Parsing a deck with the kit and our cells costs 6 to 12 s a process.

## Attempts

All runs are schematic, through `signoff sim signoff/osscpclk.toml BENCH --corner X` on 2026-12-22, with the CPU from `cpu_seconds.txt`. The machine ran other benches at the same time (load 3 to 7 on 8 cores), and the same deck varied by 15 to 30% between runs, so the time points and process counts below are the steadier measure.

### 1. Each bench cut, every figure kept

| bench | change | CPU before → after | figures |
|---|---|---|---|
| output buffer | switching edges packed by whole 40 ns periods (each keeps its phase to both clocks), `minbreak` of 70 ps, steady run 160 ns, power-down runs shorter at a 60 ps step | tt 577 → 424, ff 823 → 401 (time points −37%) | unchanged at tt, ff and ss |
| oscillator | curves in six processes, one for each vctrl and group of eight bands, the band code changed by `alter` and each band held until four settled edges are counted, start-up runs stopped after the edges they read | tt −40 °C 703 → 522, ff −40 °C 776 → 630 | moved by 0.2 to 2.9%, because the old points were read before the ring supply had settled (see the note on the bench's settling) |
| loop | the curve points of one band, and the two close points, each share one process | about 24 s a corner | lock error 13.2 → 14.9 ps and frequency error 28.6 → 30.4 ppm at tt, from a 0.6 ppm change in one ring point |
| model | named save lists, `alter` in place of `alterparam` and `reset` in the pump and window runs, 1 ns steps allowed in the pherr ladder | tt 768 → 737, ff 1,010 → 977 | unchanged at tt and ff |
| spur | none kept | | |

In the spur bench a 400 ps step in the lock runs, a charge tolerance of 0.3 fC and a coarser warm start took ff from 654 to 479 CPU-s, but moved the static phase at ff by 1.9 ps, three times the spread that step and tolerance gave at tt, so we kept the bench as it was. A 2 ns step in the warm start alone saved nothing.

Coarser steps were tried and dropped. In the loop's settling run a 200 ps step moved the lock error from 13 to 48 ps, and in the output buffer a 60 to 100 ps step moved output edges by 40 to 120 ps. Device bypass moved a ring point in the loop bench by 5%.

### 2. The pump's DC sweeps

`pump_dc` runs six sweeps and nine operating points with a reset before each, and took 41 s at tt and −40 °C (a hand run of the bench's own deck with the sign-off's start-up settings, schematic, 2026-12-22). We tried setting the sides and trims by `alter` on the sources' DC values instead of resetting. A DC sweep reads a PWL source at its value at t = 0, so the altered levels never reached the pump and its currents came out with the wrong sign. We reverted it. The sweep's real cost is elsewhere: in HSPICE compatibility mode, which the kit needs and the sign-off's start-up file sets, ngspice runs the whole operating-point ladder at every point of a `.dc` sweep. One run did 147 gmin steppings, against 27 without the mode. A larger `itl2` only made each point slower.

### 3. Fewer runs at once

The sign-off runs a bench on every core. One copy of a 27 s divider deck (a hand run of the first ratio of the bench's deck at tt, schematic, 2026-12-22) took 26.8 CPU-s, and four copies at once took 29.5 CPU-s each, with three other runs on the machine. Running fewer benches at once would save about 10% of the CPU and cost more wall time, so CI keeps one run a core.

## Analysis

The decks spend their time in transient steps of the kit's BSIM4 devices, about 12 ms a step for the ring with its bias, divider and buffer loads and about 40 ms for the whole loop. The step counts follow from rules that stand: 50 steps a cycle of the oscillator, ten reference cycles on transistors, a 3 µs settle, the oscillator at both temperature ends of every corner, 20 pump samples, and a model bench that its fault reruns at every corner. From the single-corner runs above, the cuts save roughly 1,900 CPU-seconds over every corner, an estimate, since the runs were made under different loads. The clean-clone CI run of commit 43bbfaa (2026-12-22, `bash .ci/run` with an empty HOME) used 17,882 CPU-seconds and 3,606 s of wall time on 8 cores: loop 4,672, oscillator 3,271, model 2,853 and its fault 1,784, spur 1,573, output buffer 1,155, pump 1,075 with its 20 samples, divider 568, pump fault 295, PFD 279, bias 223, controller 44 and its fault 44. So the budget stays open in `signoff/pending` as `cpu-budget`. On a 2-core machine that run would need about 8,900 s, which is over the 7,200 s that CI allows there. Meeting the budget on this machine needs decks about twice as cheap, or a machine about twice as fast.

## After the pump was drawn

The clean-clone CI run of commit 8fa0b6d, the first with the extracted pump in every bench that holds it, used 21,519 CPU-seconds. The pump bench took 3,187 CPU-seconds against 1,075 on the schematic (run of commit 43bbfaa), the loop bench 5,268 against 4,672 and the spur bench 1,748 against 1,573, and the drawn pump's own configuration added 1,192. The extraction had listed 1,078 transistor fingers, which made a pump run five to eight times slower than the schematic's. Joining the short-channel fingers (`scripts/merge_fingers.py`) brought that to about two to three times, and the rest is the extracted capacitance and the long-channel units, which stay apart because their model bins set the replica's match.

## The budget in reference units

The budget is now counted in units of a fixed reference run that `.ci/run` makes at its start and its end, a ring of 101 `sky130_fd_sc_hd__inv_1` (`benches/cpu_reference.sp`, `doc/notes/cpu-reference-unit.md`). The whole sign-off must come to 100 units or less, and this round aimed at 85 so that the jitter and flow benches still fit. Three attempts were made, each kept only where every figure held.

### 1. The drawn pump's duplicates and its own configuration

174 of the extraction's 325 transistors were exact duplicates of another, and are now written once with `m` and the kit's `mult` (`doc/notes/cpu-extracted-duplicates.md`). A pump bench run at tt took 92.3 and 61.5 CPU-seconds at −40 and 125 °C before and 44.0 and 29.7 after, with every printed figure the same. The drawn pump's own configuration now runs a mode of the pump bench that runs only what its one row reads (the DC sweeps and the power-up run), 72.3 against 42.6 CPU-seconds at tt on the joined netlist, with the same figure to every printed digit. These were hand runs of `signoff sim` on 2026-12-23 with other benches on the machine.

### 2. The filter fault at one corner

The filter fault reran the model bench at every corner. It now aims at a project row of its own, `phase_margin_typical`, the model's least phase margin at tt alone, while the locked row `phase_margin` still holds the figure at every corner. The fault still moves the model's row (6.25° at tt with the resistor at a tenth of its length, a hand run in a patched copy). In the CI run below it took 328 CPU-seconds, one model run in place of three.

### 3. Lossless cuts in the other benches

The output buffer's steady run stops at 120 ns in place of 160 ns, with every printed figure the same, about 6 CPU-seconds a corner. Stopping the divider's fastest run early, and the KLU solver in the output buffer and PFD decks, saved nothing beyond the spread between runs and were dropped. A weak bias on the oscillator's off band units would have removed the loop bench's 490 ns ring point, but it moved the oscillator the wrong way and was dropped (`doc/notes/vco-off-unit-plates.md`). The loop bench now runs its settling run and its check as two workers, which shortens its wall time and not its CPU (`doc/notes/cpu-bench-cuts.md`, `doc/notes/loop-parallel-workers.md`).

Two changes of the same round cost CPU. The logic bench now runs 936 calibrations on the oscillator bench's tables (64 CPU-seconds against 24), and the model bench's lock time covers three temperatures and three phases of `div` at every ratio.

## Result

The clean-clone CI run of commit 0a15555 on 2026-12-23 (`bash .ci/run` with an empty HOME, 8 cores) made its reference runs in 38.60 and 41.50 CPU-seconds, so the unit was 38.60. The sign-off of both configurations used 8,238 CPU-seconds, 213.4 units, in 1,500 s of wall time. By bench, in CPU-seconds (units): loop 2,529 (65.5), oscillator 1,433 (37.1), model 996 (25.8), pump 722 (18.7) with its 20 samples, spur 613 (15.9), output buffer 570 (14.8), filter fault 328 (8.5), divider 261 (6.8), the drawn pump's own configuration 142 (3.7), PFD 129 (3.4), bias 115 (3.0) and its fault 114 (2.9), controller 64 (1.7) and its fault 57 (1.5).

So the budget is out of reach after these three attempts, and `cpu-budget` stays in `signoff/pending` with this figure. The decks spend their time in transient steps of the kit's BSIM4 devices, at step counts set by rules that stand (50 steps a cycle of the oscillator, ten reference cycles on transistors, a 3 µs settle, both temperature ends of every corner, 20 pump samples), and 85 units would need them about 2.5 times cheaper. The loop bench alone is 65 units, most of it in the ten-cycle check at a 33 ps step. The reference deck took 30 to 38 CPU-seconds in hand runs here, against the 68 to 75 that the plan cites for the machine on which the sign-off of commit 58bbff1 took 8,939 CPU-seconds. This run's 8,238 CPU-seconds point to benches of about that speed, so on this machine the small ring runs about twice as fast against the benches as the plan assumed, and the same sign-off counts about 1.8 times the units.
