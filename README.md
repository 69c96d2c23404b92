# osscpclk

osscpclk is a clock-generator PLL for SoC chips on SKY130. It makes 400 to 700 MHz from a 25 MHz reference, runs from 1.8 V ± 5% over −40 to 125 °C, and is meant to hold lock while the die drifts across that range. It is an integer-N charge-pump PLL with a banded ring oscillator. Its charge pump matches its up and down currents with a replica branch and a slow op-amp that steers a separate V_BiasP generator, after "A Low-Voltage PLL with a Current Mismatch Compensated Charge Pump" (Kim, Rhim, Kwon, Kim and Choi, International SoC Design Conference 2015, section II.B).

The analog core is hand-written SPICE on the kit's 1.8 V devices, one block a file in `cells/`, sized by hand calculation as a first cut. The loop locks at N = 24 (600 MHz) at the typical, slow and fast corners. A SystemVerilog controller and an edge-by-edge Python model are planned and not built yet (see [Status](#status)).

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
| check | every block, from the top level | ten reference cycles from the lock point with the divider 1 ns late: the divider counts 24 ring cycles in every period and the first pulses raise vctrl | `check_count_errors`, `check_correction`, `power_mw` |

The check run starts with the PFD off for 150 ns, at the vctrl where the ring, fed by the bias generator and loaded by the divider, runs at 600 MHz on its own. `make loop-whole CORNER=tt` runs the one whole transistor loop instead.

## Results

RESULTS_TABLE

## Running it

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT`, the kit's standard-cell netlists, Python 3.11 with pip, GNU make, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every open item is closed its last line is SIGNOFF OPEN, with the open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages and runs the whole transistor loop at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code (pytest) |
| `make signoff` | runs every bench at every corner through `signoff run signoff/osscpclk.toml` |
| `make vco CORNER=ss` | one bench at one corner, for design work (also `pump`, `loop`, `bias`, `pfd`, `divider`, `outbuf`) |
| `make plots RUN=build/signoff/osscpclk` | redraws the plots in `doc/plots` from a run's bench folders |

CI runs `.ci/run`, which runs the tests, then `signoff run` on every configuration in `signoff/`, then prints the time each bench took and the open items.

CI_TIME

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
