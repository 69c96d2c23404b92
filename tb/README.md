# Controller testbench

The cocotb testbench runs `rtl/pll_ctrl.sv` in Icarus Verilog and closes it around the loop model (`model/loop.py`). At every rising edge of `ref_clk`, `tb/closure.py` reads the codes the controller drives (`pd`, `cal`, `pfd_en`, `band`, `trim`, `ratio`), advances the model by one 40 ns reference period, and drives `div` with the model's rising edges and `pherr`, `vlo` and `vhi` with its levels for that period. The controller therefore sees the same inputs it would get from the analog macro, one period at a time.

`benches/logic.py` is the `logic` bench. It builds the RTL once, runs every case of `tests/cases/logic_cases.toml` as one cocotb test in one simulation, then runs the reset test, and prints `failures` (cases failed), `reset_unknown_outputs` and `lock_cycles_max`. A failed case stays in the list and is printed by name. Run it with `python3 benches/logic.py` (it works in `build/logic`) or through signoff with the `logic` bench at tt. The whole bench takes about 20 CPU-seconds.

## Register port

The port is clocked by `ref_clk`. A write takes one cycle with `write_enable` high, and `read_data` follows `address` combinationally. Data is 8 bits.

| address | name | access | bits |
|---|---|---|---|
| 0 | control | read, write | 0 power_down, 1 bypass, 2 manual, 3 recalibrate (write 1, reads 0) |
| 1 | ratio | read, write | 4:0 N, from 16 to 28, reset 24. A write outside that range is refused and sets ratio_error. An accepted write restarts calibration. |
| 2 | manual | read, write | 3:0 band, 6:4 trim, used by a calibration that starts with manual set |
| 3 | clear | write | write 1 to clear: 0 sticky loss of lock, 1 sticky drift warning, 2 ratio_error |
| 4 | status | read | 3:0 state, 4 locked, 5 cal_fail, 6 ratio_error |
| 5 | codes | read | 3:0 band, 6:4 trim |
| 6 | flags | read | 0 sticky loss of lock, 1 drift warning (live), 2 drift warning (sticky), 3 vlo, 4 vhi (both synchronised) |
| 7 | count | read | last count of `div` over 64 reference cycles, saturating at 255 |

State codes are 0 OFF, 1 BIAS, 2 SEARCH, 3 NEAREST, 4 VERIFY, 5 TRIM, 6 CLOSE, 7 LOCKED, 8 FAIL and 9 HANDOVER. The reference clock port is `ref_clk`, because `ref` is a SystemVerilog keyword.

## Harness

| function | what it does |
|---|---|
| `start(dut)` | starts the 25 MHz clock on `ref_clk`, holds `rst_n` low for two cycles, releases it between edges and leaves the register port idle |
| `closed_loop(dut, loop, cycles, watch=None, batch=1)` | runs the controller around `loop` and returns the number of periods run. `watch(index, cycle, dut)` is called after each period and stops the run by returning True. |
| `write_register(dut, address, value)`, `read_register(dut, address)` | one access on the register port |

With `batch` above 1, periods in which the loop is closed (`cal` and `pd` low), the codes have not changed and the last period had `pherr` low are handed to the model's `reference_cycles` up to `batch` at a time. The simulator then runs those periods in one step with `div` as a free-running clock at the model's period and `pherr`, `vlo` and `vhi` held, and the last period of the batch is driven edge by edge. `watch` is called once per batch, with the batch's periods in `cycle.batch`. Register writes made during a batched run reach the model only at the end of the batch, so a test that writes registers while the loop runs keeps `batch` at 1.

## Cases

Every case also runs a monitor, which fails the case if `sel_vco` is high outside LOCKED, if `locked` does not follow LOCKED, if an output is unknown out of reset, or if `pd`, `cal`, `band` or `ratio` move fewer than four cycles after `sel_vco` fell.

| kind | what it checks |
|---|---|
| lock | lock within 1,000 cycles (40 us) of reset, the band nearest the target at the preset, the trim of the generated table, the ratio code, then 300 cycles of steady lock with the lock error under 2 ns. A case with `position` first checks that the target lies in that quarter of the step between two bands, and then expects exactly the band nearer to it. |
| handover | power-down, a ratio write and recalibration from LOCKED: the codes move four cycles after `sel_vco` falls, and the loop locks again |
| reset | an asynchronous reset from LOCKED puts every output to its reset value at once, and the loop locks again after release |
| fail | a band table whose fastest band can't reach N = 28 ends in FAIL with `cal_fail` set, the loop open and `sel_vco` low for 200 cycles, and a write of N = 24 then locks |
| refused_ratio | writes of 15, 29, 0, 31 and 255 set ratio_error, leave the ratio and the lock alone, and the error clears |
| loss | `pherr` bursts of two or three cycles between quiet cycles don't count as loss of lock, an eight-cycle burst does, `lol` stays high until the relock and the sticky flag holds until cleared |
| drift | one cycle of `vhi` sets only the sticky warning, a longer `vlo` also shows live, and clearing works |
| bypass, manual | bypass holds the output on the reference while the loop stays locked, and a manual calibration skips the search and uses the written band and trim |
| ramp | a 1 ms ramp from 27 to 125 °C in lock, with the model advanced 250 periods at a time, holds lock |
| count_random | 40 counts with `div` from 16 to 35 MHz at a random frequency and phase for each count, each within one of 64 × f(div)/25 MHz |
| count_stopped | `div` stopped low and then high through whole calibrations (every count 0, FAIL reached), stopped inside a window (count 0), and stopped between two windows with its done flag left high (count 0) |

The `loss` and `drift` cases wrap the model so that `pherr`, `vlo` or `vhi` are forced high in chosen periods. Random cases use the seeds in the case list, and cocotb runs with seed 1.

## Band tables

The band tables in `tests/cases/bands_*.json` are written by `tests/cases/make_band_tables.py` through the model's own `Parameters.to_json`, and each names its generator in its `source` field. They are a parametric family and not measurements. Each corner sets band 0 and band 15 at the preset at its own temperature, with equal steps between them:

| table | temperature | band 0 | band 15 | step |
|---|---|---|---|---|
| typical | 27 °C | 790 MHz | 350 MHz | 5.58% |
| fast_cold | −40 °C | 860 MHz | 376 MHz | 5.67% |
| slow_hot | 125 °C | 742 MHz | 330 MHz | 5.55% |
| short | 125 °C | 640 MHz | 285 MHz | 5.54% |

The frequencies are at 0.85 V. Every band has the same tuning shape, 1.23 times its preset frequency at 1.3 V and 0.83 times at 0.4 V, which gives about 270 MHz/V at 600 MHz, and drifts by −0.025% per °C. The short table's band 0 can't reach 700 MHz, which the failed calibration needs.

## Reset test

`tb/test_reset.py` holds `rst_n` low with every input undriven and checks that no output other than `read_data` is X or Z. It then reads all eight addresses under reset, releases reset with the inputs driven and `div` running, checks every output (with `read_data` at a rotating address) for 1,500 cycles, and asserts reset again in the middle of a cycle. It writes the number of unknown output checks for the bench.
