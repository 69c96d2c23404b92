# osscpclk

osscpclk is a clock-generator PLL for SoC chips on SKY130. It makes 400 to 700 MHz from a 25 MHz reference, runs from 1.8 V ± 5% over −40 to 125 °C, and is meant to hold lock while the die drifts across that range. It is an integer-N charge-pump PLL with a banded ring oscillator. Its charge pump matches its up and down currents with a replica branch and a slow op-amp that steers a separate V_BiasP generator, after "A Low-Voltage PLL with a Current Mismatch Compensated Charge Pump" (Kim, Rhim, Kwon, Kim and Choi, International SoC Design Conference 2015, section II.B).

The analog core is hand-written SPICE on the kit's 1.8 V devices, one block a file in `cells/`, sized by hand calculation as a first cut. The loop locks at N = 24 (600 MHz) at the typical and fast corners, and at the slow corner with a static phase error of about 350 ps. A SystemVerilog controller and an edge-by-edge Python model are planned and not built yet (see [Status](#status)).

## Block diagram

```
ref --> pfd --(up, dn)--> chargepump --> vctrl --+--> vco --(out)--> divider --(div)--> pfd, controller
         |                  ^ trim               +--> loopfilter (R, C1, C2, preset to vref while cal)
         +--(pherr)--> controller                +--> window --(vlo, vhi)--> controller
vco outb, ref --> outbuf (glitch-free switch on sel_vco) --> clk_out into 500 fF
biasgen --> every block
```

| cell | function |
|---|---|
| `biasgen` | Beta multiplier with start-up. The pump's reference current is a voltage across a res_high_po matched to the filter's R, so Icp·R tracks over corners. Also gives `vref` for the preset and the window. |
| `pfd` | Two kit flip-flops with a reset delay, an enable, and the `pherr` lock-window flag. |
| `chargepump` | Two-stack gate-switched pump with 3-bit trim, always-on replica, slow complementary op-amp, V_BiasP and VBN generators. |
| `loopfilter` | R = 33 kΩ, C1 = 24 pF, C2 = 0.8 pF, with a transmission gate that presets vctrl to `vref` while `cal` is high. |
| `vco` | V-to-I into a four-stage pseudo-differential ring with cross-coupled latches, a 4-bit capacitor band bank and a level restorer. |
| `divider` | Four 2/3 cells, the first E-TSPC and the rest TSPC, N = 16 + ratio. |
| `window` | Two comparators that flag vctrl below 0.4 V and above 1.3 V. |
| `outbuf` | Glitch-free switch between the VCO and the reference, and the driver into 500 fF. |
| `osscpclk` | Top level that wires the blocks (`cells/osscpclk.spice`). |

## Loop

The loop is type II and third order: R = 33 kΩ in series with C1 = 24 pF, and C2 = 0.8 pF across them, with Icp = 2.5 µA × (4 + trim) and the 600 MHz lock point on the band nearest the 0.85 V preset. The controller is not built yet, so every run starts from the codes that its search would leave: band from a sweep of all 16 bands at the preset, trim 3 (17.5 µA), ratio 8 (N = 24).

The whole transistor loop takes about 45 minutes of CPU a corner for a 3 µs settle, over the 30 minutes a corner that CI allows, so the loop bench uses the specification's two-run form:

| run | what is transistors | what it shows | figures |
|---|---|---|---|
| settling | bias generator, PFD, pump, filter, window | 3 µs from a 5 ns phase error, with the oscillator and divider fitted to the oscillator's transistor curve on the chosen band at that corner | `lock_error_ps`, `freq_error_ppm` |
| check | every block, from the top level | ten reference cycles from the lock point with the divider placed about 1 ns late: the divider counts 24 ring cycles in every period and the first pulses move vctrl the way that cancels the error | `check_count_errors`, `check_correction`, `power_mw` |

The check run starts with the PFD off for 150 ns, at the vctrl where the ring, fed by the bias generator and loaded by the divider, runs at 600 MHz on its own. `make loop-whole CORNER=tt` runs the one whole transistor loop instead.

## Results

All figures below are schematic: no block is drawn yet, so none is extracted. They come from the CI sign-off run of commit a52de5b on 2026-12-22 (`signoff run signoff/osscpclk.toml`, whose tables are `build/signoff/osscpclk/spec/table.md` and `values.csv`), except where a row says otherwise. Where a bench runs at −40 and 125 °C, the column gives the worse of the two.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency, band 15 at 0.4 V | ≤ 400 MHz | 238 | 184 | 315 | vco |
| highest frequency, band 0 at 1.3 V | ≥ 700 MHz | 1208 | 996 | 1434 | vco |
| least overlap of adjacent bands | ≥ 15% | 60.8 | 56.4 | 67.1 | vco |
| largest step between bands at the preset | ≤ 6% (not met) | 13.9 | 20.5 | 9.5 | vco |
| least band span f(1.3 V)/f(0.4 V) − 1 | ≥ 48% (not met) | 42.1 | 36.1 | 41.3 | vco |
| oscillator gain at the 600 MHz lock point | 215 to 320 MHz/V (not met) | 260 to 448 | 304 to 327 | 269 to 384 | vco |
| start-up from pd with no initial condition | ≤ 50 ns | 27.4 | 31.4 | 22.7 | vco |
| oscillator power at the lock point | budget 3 mW | 1.94 | 1.62 | 2.39 | vco |
| up/down current mismatch, 0.4 to 1.3 V, trim 0, 3, 7 | ≤ 3% | 0.16 | 0.40 | 0.11 | pump |
| the same in 20 mismatch samples at tt (worst) | ≤ 3% | 2.06 | | | pump |
| charge per up against per down pulse | ≤ 3% (not met) | 10.4 | 11.4 | 11.9 | pump |
| Icp at trim 3, 0.85 V | 17.5 µA nominal | 16.5 to 17.1 | 16.2 to 16.9 | 16.7 to 17.3 | pump |
| vref | 0.85 V ± 30 mV | 0.845 to 0.846 | 0.832 to 0.840 | 0.853 to 0.869 | bias |
| Icp reference times filter R | 0.33 V ± 15% | 0.329 to 0.333 | 0.326 | 0.332 to 0.343 | bias |
| in-phase PFD reset pulse | 2 to 3 ns (not met at ff) | 2.70 | 2.39 | 1.95 | pfd |
| divider, highest input that counts right | ≥ 1.6 GHz | 2.0 | 1.6 | 2.0 | divider |
| output 20 to 80% rise into 500 fF | ≤ 150 ps | 86 | 103 | 72 | outbuf |
| output duty cycle | 45 to 55% | 51.4 | 51.2 | 51.5 | outbuf |
| runts while switching, and in power-down | 0 | 0 | 0 | 0 | outbuf |
| lock error, last 10 cycles (settling run) | ≤ 200 ps (not met at ss) | 99.5 | 351 | 25.4 | loop |
| frequency error, last 10 cycles (settling run) | ≤ 500 ppm | 16.9 | 63.7 | 29.6 | loop |
| ten-cycle transistor check: periods not holding 24 ring cycles | 0 | 0 | 0 | 0 | loop |
| ten-cycle transistor check: first vctrl step against the first error | cancels it | +8.6 mV for +0.94 ns | +8.7 mV for +1.10 ns | −13.9 mV for −1.97 ns | loop |
| supply power of the locked loop with the 500 fF load (check run) | ≤ 30 mW | 4.19 | 3.68 | 4.81 | loop |

The check row was judged in that CI run as "vctrl rises", which the ff run failed because its probe placed the divider 2 ns early rather than 1 ns late. The row now asks that vctrl move the way that cancels the first error, and, recomputed from that run's saved waveforms, it is 1 at every corner. The phase error drifts over the ten cycles of the check (to −0.44, −3.7 and +0.62 ns at tt, ss and ff) because the ring in the whole loop does not run exactly as it does alone at the same vctrl, so the check starts near, not at, lock.
The whole transistor loop in one run (`benches/loop.py` with `OSSCPCLK_LOOP=whole`, an earlier form of the bench with a 2.5 µs settle and a start at the ring's lock point under an ideal 10 µA bias, run outside CI on 2026-12-21) locked at tt with a lock error of 138 ps, a frequency error of 182 ppm and 4.17 mW, and at ff with 24 ps, 76 ppm and 4.85 mW. At ss it was still falling through −160 ps at the end of the run, toward the static phase error of the settling run. It took 35, 30 and 48 minutes at tt, ss and ff.

The lock transient and the tuning curves are in `doc/plots/` (made by `scripts/plots.py` from the same CI run).

![Lock transient](doc/plots/lock_transient.png)

![Tuning curves](doc/plots/tuning_curves.png)

## Running it

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT`, the kit's standard-cell netlists, Python 3.11 with pip, GNU make, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every open item is closed its last line is SIGNOFF OPEN, with the open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages and runs the whole transistor loop at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code (pytest) |
| `make signoff` | runs every bench at every corner through `signoff run signoff/osscpclk.toml` |
| `make vco CORNER=ss` | one bench at one corner, for design work (also `pump`, `loop`, `bias`, `pfd`, `divider`, `outbuf`) |
| `make plots RUN=build/signoff/osscpclk LABEL="..."` | redraws the plots in `doc/plots` from a run's bench folders, LABEL naming the run |

CI runs `.ci/run`, which runs the tests, then `signoff run` on every configuration in `signoff/`, then prints the time each bench took and the open items.

In the CI run of commit a52de5b on this 8-core machine the sign-off took 2,026 s (34 minutes), over the 30-minute aim. The benches took 10,845 s of run time in all (loop 4,435 s with its longest corner at 1,678 s, outbuf 1,793 s, divider 1,460 s, pump with its 20 samples 1,391 s, vco 977 s, pfd 552 s, bias 237 s), and the fault run 59 s more. On a 2-core machine that is about 95 minutes, under the 120 minutes that CI allows.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level |
| `benches/` | the benches, each a Python script that writes and runs ngspice decks at the corner that signoff gives |
| `osscpclk/` | measurement code (edges, phase error, frequency, mismatch, band edges) and the ngspice runner |
| `tests/` | pytest cases of the measurement code, and `tests/faults/` with the planted faults |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited) and the open items |
| `doc/` | design review table, design notes, plots |

## Status

This is the first landing: every block exists as first-cut transistors and the loop closes at every corner, but several figures still miss, and the controller, the loop model, the spur and jitter benches, the drawn pump and the datasheet are not built yet. `signoff/pending` lists each open item with its reason, and `.ci/run` prints it. The misses that matter most for the design are these.

- The pump's charge per up pulse and per down pulse differ by 4.6 to 11.9% (row 3%), because the gate charge of the switched sources dips VBP and VBN by several percent of their overdrive. At ss this leaves a static phase error of about −350 ps in lock, so the `lock` row is met at tt and ff only.
- The binary capacitor bank makes the period linear in the band code, so the step between adjacent bands is 8.8 to 20.5% at the fast end against the 6% budget, and the tuning curve is S-shaped, so the span and the gain at the lock point miss their budgets at some corners and temperatures. A graded bank or a fifth bit is the known remedy.
- The first 2/3 cell of the divider is TSPC, not E-TSPC. It counts right to 1.6 GHz at ss.

Design notes, one per failure met on the way with its cause and fix, are in `doc/notes/`. The review of the plan and the cases found later are in `doc/design_review.rst`.
