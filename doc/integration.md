# Integration model

The integration model lets an SoC team run the PLL's controller in its own simulations without SPICE. It is the controller's RTL (`rtl/pll_ctrl.sv`), unchanged, in Icarus, closed through cocotb around the edge-by-edge loop model (`model/`) with the parameters of one corner. The model drives `div`, `pherr`, `vlo` and `vhi` from the codes that the controller puts out, so the run shows what the controller does on the real sequence of counts and phase errors: the bias wait, the band search, the trim, the lock, a loss of lock and its recovery, and the status bits. It is the same closure that the logic and model benches use (`tb/closure.py`), with the same monitor of the handover and lock-flag rules.

## Running it

From the project's root:

```
python3 -m tb.integration [options]
```

It builds the controller in `build/integration/`, runs one scenario from reset and prints a time line. Every cycle in it is a rising edge of `ref_clk` counted from the release of `rst_n`, and every time is in µs from that release.

| option | default | meaning |
|---|---|---|
| `--bands` | `typical` | the band table, as a name (`typical`, `fast_cold`, `slow_hot`, `short`, `measured_ss_cold` and so on, for `tests/cases/bands_NAME.json`) or a path to a `.json` file |
| `--ratio` | 24 | N from 16 to 28. Any other N is written through the register port on the first edge that takes a write (edge 3). |
| `--temperature` | the table's middle temperature | °C, within the table's temperatures (27 °C on the parametric tables) |
| `--cycles` | 1500 | reference cycles to run |
| `--seed` | 1 | draws the divider's count at power-up, which sets the phase of `div` at reset |
| `--at CYCLE:ACTION[=VALUE]` | | an event, and the option can be repeated |
| `--ramp-rate` | 165 | °C per ms for a `ramp` event |
| `--vcd PATH` | | writes the controller's ports to a VCD |
| `--build DIR` | `build/integration` | the working folder |

The events are:

| action | what happens at CYCLE |
|---|---|
| `ratio=N` | a write of N to the ratio register, sampled on that edge. Values outside 16 to 28 are refused by the controller and set `ratio_error`. |
| `write=ADDRESS,VALUE` | any register write, for example `write=2,0x35` for manual codes |
| `recalibrate`, `power-down`, `power-up`, `bypass`, `bypass-off` | a write to the control register. The other control bits keep what the scenario last wrote. |
| `clear` | a write of 7 to the clear register |
| `pherr=L`, `vlo=L`, `vhi=L` | the flag is forced high for L periods (4 by default), starting with the period after that edge |
| `ramp=T` | the temperature moves towards T °C at `--ramp-rate`, from the period after that edge |
| `reset` | `rst_n` low for three cycles from the middle of that cycle |

A write waits for the register port, so a write at an edge the port can't take (the first two after a reset, or the edge of an earlier write) lands later, and the time line shows the edge that sampled it. A reset clears every register, the ratio included.

The command exits with 0 when the scenario ran, with 1 when it could not run (a bad option, a missing or garbled band table, a missing simulator, a simulation that stopped), and with 2 when it ran but the monitor found a rule broken, which it then prints.

### Example

`python3 -m tb.integration` on the working tree of commit e2bd763 (2026-12-23, 5.2 CPU-seconds) printed:

```
bands_typical.json, N = 24, 27 C, 1500 cycles, seed 1
  cycle        us  event
      0     0.000  rst_n released, N = 24, 27 C, divider count 2.150
      3     0.100  state BIAS
    103     4.100  state SEARCH
    179     7.140  band 8 counts 54
    256    10.220  band 4 counts 68
    333    13.300  band 6 counts 61
    410    16.380  band 5 counts 64
    411    16.420  state NEAREST
    487    19.460  band 5 counts 64
    488    19.500  state VERIFY, band 5 chosen, count 64
    489    19.540  state TRIM
    490    19.580  state CLOSE, band 5, trim 3, N = 24
    577    23.060  state LOCKED
    577    23.060  locked rises
    577    23.060  output on the VCO
   1500    59.980  end: state LOCKED, band 5, trim 3, N = 24, locked 1, vctrl 0.841 V, 27.0 C, lock error -0.4 ps
```

Each search step counts `div` over 64 reference cycles with vctrl at the preset. The search keeps band 4 (68 counts) and rejects bands 8, 6 and 5, and NEAREST then counts band 5 against band 4 and keeps band 5, whose 64 counts lie nearer the target. The loop closes at cycle 490 and the lock flag rises after 64 quiet cycles in CLOSE plus the settling, 23.06 µs after reset.

A second run on the same tree (5.2 CPU-seconds) forced a loss of lock, changed the ratio and powered down:

```
python3 -m tb.integration --cycles 2000 --at 700:pherr=4 --at 900:ratio=20 --at 1600:bypass \
    --at 1700:bypass-off --at 1800:power-down --vcd build/integration/ports.vcd
```

```
    700    27.980  pherr forced high for 4 periods
    706    28.220  state CLOSE, band 5, trim 3, N = 24
    706    28.220  locked falls
    706    28.220  output on the reference
    706    28.220  lol rises, loss of lock
    770    30.780  state LOCKED
    770    30.780  locked rises
    770    30.780  output on the VCO
    770    30.780  lol falls
    900    35.980  write ratio = 20
    900    35.980  state HANDOVER
    900    35.980  locked falls
    900    35.980  output on the reference
    904    36.140  state BIAS
    ...
   1393    55.700  state CLOSE, band 8, trim 3, N = 20
   1497    59.860  state LOCKED
   ...
   1600    63.980  write bypass (0x02 to address 0)
   1601    64.020  output on the reference
   1700    67.980  write bypass-off (0x00 to address 0)
   1701    68.020  output on the VCO
   1800    71.980  write power-down (0x01 to address 0)
   1801    72.020  state HANDOVER
   1801    72.020  locked falls
   1801    72.020  output on the reference
   1805    72.180  state OFF
   2000    79.980  end: state OFF, band 8, trim 3, N = 20, locked 0, vctrl 0.850 V, 27.0 C
```

Note that `lol` rises on the sixth edge after the first forced period (four cycles and two synchronising flip-flops) and the loop relocks from CLOSE without a new search. A ratio write leaves LOCKED through HANDOVER, which moves the codes four cycles after `sel_vco` falls.

Two more runs on the same tree show the other cases. `--temperature -40 --cycles 27000 --at 700:ramp=125` held lock through a 1 ms ramp to 125 °C, ending at vctrl 0.897 V (8.8 CPU-seconds). `--bands short --ratio 28 --cycles 1500 --at 800:ratio=24` ended its calibration in FAIL with `cal_fail` set (band 0 counts 56, more than 5 under 64), and the write of N = 24 at cycle 800 then locked at cycle 1393 (5.1 CPU-seconds).

## Band tables

The tables in `tests/cases/` are the logic bench's. The parametric ones (`typical`, `fast_cold`, `slow_hot`, `short`) are written by `tests/cases/make_band_tables.py` with evenly spaced bands, and are not measurements. The measured ones (`measured_tt_cold` and so on) hold the oscillator bench's bands at one corner and one temperature end, with the pump and bias of the parametric table, so they take only their own temperature and no ramp. `tb/README.md` describes each of them under Band tables.

For a corner as measured, `--bands` also takes the `model_parameters.json` that the model bench writes into its run folder (under `spec/model/CORNER/`). That file holds the oscillator at −40, 27 and 125 °C and the pump, PFD, filter, window and bias as the block simulations of that corner gave them.

## What it covers

- The calibration sequence at any N, corner table, temperature and phase of `div`: the bias wait, every search count, the band and trim chosen, and FAIL with `cal_fail` when no band counts within VERIFY's tolerance.
- Lock time from reset or from any register write, as the model gives it.
- Ratio changes, refused ratios, recalibration, manual codes, bypass and power-down, each through the register port and the handover.
- Loss of lock and relock, from a forced burst of `pherr`, and the sticky flags and their clearing.
- Drift warnings from forced `vlo` and `vhi`.
- Temperature ramps in lock, at any rate, within the table's temperatures.
- An asynchronous reset at any cycle.
- The ports of the controller as a VCD, including `div` as the model places its edges.

## What it does not cover

- There is no analog waveform. `clk_out` is not modelled, so the VCD shows `sel_vco` and not the clock that the output buffer drives. The oscillator's frequency and vctrl are only in the model's state, and the time line prints vctrl at the end.
- Its accuracy is the model's own. The loop bench compares the model with the transistor loop after a 5 ns phase step and found them within 5.2, 5.5 and 4.3% of the step at tt, ss and ff in the clean-clone CI run of commit b05b139.
- Lock time is the model's figure, not a transistor simulation's.
- Reference noise, jitter and supply noise are not modelled.
- During a ramp only the oscillator's table follows the temperature. The pump, PFD, filter and window stay as measured at the table's own temperature.
- The table's bands limit what it can run. A band that the model was not given at the vctrl it needs stops the run with an error (exit 1).

## Connecting the controller to the macro

The controller runs on the same 25 MHz reference that feeds the analog macro (`cells/osscpclk.spice`), and its codes go straight to the macro's pins of the same names. `div`, `pherr`, `vlo` and `vhi` come back from the macro and are synchronised inside the controller (the `div` counter runs in the `div` domain), so no logic is needed between them.

| port | direction | width | connects to |
|---|---|---|---|
| `ref_clk` | in | 1 | the reference, also the macro's `ref` |
| `rst_n` | in | 1 | the SoC's reset, active low, asynchronous assertion |
| `div` | in | 1 | macro `div` |
| `pherr` | in | 1 | macro `pherr` |
| `vlo`, `vhi` | in | 1 each | macro `vlo`, `vhi` |
| `band` | out | 4 | macro `band3` to `band0` |
| `trim` | out | 3 | macro `trim2` to `trim0` |
| `ratio` | out | 4 | macro `ratio3` to `ratio0` (N − 16) |
| `cal`, `pfd_en`, `pd`, `sel_vco` | out | 1 each | macro pins of the same names |
| `address` | in | 3 | register port, from the SoC's bus |
| `write_data` | in | 8 | register port |
| `write_enable` | in | 1 | register port, one `ref_clk` cycle per write |
| `read_data` | out | 8 | register port, combinational from `address` |
| `locked` | out | 1 | status to the SoC, high in LOCKED |
| `lol` | out | 1 | status to the SoC, high from a loss of lock until the relock |

The register port is in the `ref_clk` domain, so a bus in another clock domain needs its own synchroniser. The register map is in `tb/README.md` under Register port. The macro's `clk_out` is the SoC's clock, and it is on the reference whenever `sel_vco` is low.
