# osscpclk

osscpclk is a clock-generator PLL for SoC chips on SKY130. It makes 400 to 700 MHz from a 25 MHz reference, runs from 1.8 V ± 5% over −40 to 125 °C, and is meant to hold lock while the die drifts across that range. It is an integer-N charge-pump PLL with a banded ring oscillator. Its charge pump matches its up and down currents with a replica branch and a slow op-amp that steers a separate V_BiasP generator, after "A Low-Voltage PLL with a Current Mismatch Compensated Charge Pump" (Kim, Rhim, Kwon, Kim and Choi, International SoC Design Conference 2015, section II.B).

The analog core is hand-written SPICE on the kit's 1.8 V devices, one block a file in `cells/`. A SystemVerilog controller and an edge-by-edge Python model are planned and not built yet (see [Status](#status)).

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

STATUS
