# Controller testbench

The cocotb testbench runs `rtl/pll_ctrl.sv` in Icarus Verilog and closes it around the loop model (`model/loop.py`). At every rising edge of `ref_clk`, `tb/closure.py` reads the codes the controller drives (`pd`, `cal`, `pfd_en`, `band`, `trim`, `ratio`), advances the model by one 40 ns reference period, and drives `div` with the model's rising edges and `pherr`, `vlo` and `vhi` with its levels for that period. The controller therefore sees the same inputs it would get from the analog macro, one period at a time.

`benches/logic.py` is the `logic` bench. It builds the RTL once, runs every case of `tests/cases/logic_cases.toml` as one cocotb test in one simulation, then runs the reset test. It prints these figures:

| figure | meaning |
|---|---|
| `cases`, `failures` | cases run, and cases with any problem. A failed case stays in the list and is printed by name. |
| `calibrations`, `calibration_failures` | calibrations from reset in the lock cases on the measured band tables, and those that did not reach LOCKED within 1,000 cycles on the nearest band with its trim. A case that left no figures counts every one of its calibrations as failed. |
| `lock_cycles_max` | the longest time from reset release (or from the event a relock counts from) to the lock flag, in reference cycles, over every case |
| `reset_unknown_outputs` | output checks of the reset test that found X or Z |

Run it with `python3 benches/logic.py` (it works in `build/logic`) or through signoff with the `logic` bench at tt. The whole bench took 51 CPU-seconds through `signoff sim` on this machine on 2026-12-23.

## Reset

`rst_n` clears a two-flip-flop synchroniser at once, and every other flip-flop, the `div` counter's included, is reset by that synchroniser's output (`reset_n`). So the reset asserts at once and releases on the second rising edge of `ref_clk` after `rst_n` rises, and the state first moves (OFF to BIAS) on the third. `pd`, `cal`, `pfd_en` and `sel_vco` are decoded from the next state on every edge, except that HANDOVER keeps `cal` and `pfd_en` as they were, so a flip-flop that misses one edge is put right on the next. The register port is held in reset with the rest, so a write sampled on the first two edges after release is lost. A ratio write on the edge that starts a calibration is taken by that calibration.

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
| `closed_loop(dut, loop, cycles, watch=None, batch=1, open_batch=1)` | runs the controller around `loop` and returns the number of periods run. `watch(index, cycle, dut)` is called after each period or batch and stops the run by returning True. |
| `write_register(dut, address, value)`, `read_register(dut, address)` | one access on the register port. A write waits until the reset synchroniser has let go. |

With `batch` above 1, periods in which the loop is closed (`cal` and `pd` low), the codes have not changed and the last period had `pherr` low are handed to the model's `reference_cycles` up to `batch` at a time. The simulator then runs those periods in one step with `div` as a free-running clock at the model's period and `pherr`, `vlo` and `vhi` held, and the last period of the batch is driven edge by edge. `watch` is called once per batch, with the batch's periods in `cycle.batch`. Register writes made during a batched run reach the model only at the end of the batch, so a test that writes registers while the loop runs keeps `batch` at 1.

With `open_batch` above 1, periods with `cal` high and `pd` low whose codes match the period before run as one free-running `div` clock, started on the model's first rising edge, for up to `open_batch` periods. The batch ends early on the edge at which any code moves, and the model is then advanced over the periods the clock ran, so the divider's phase carries across band changes as in the model. While the oscillator is stopped, before the bias has settled, `div` is held low in the same way. The clock's period is rounded to 2 ps, so 16 periods drift by at most about 20 ps from the model's own edges. Register writes are safe here, because they reach the model through the codes, but an asynchronous reset inside such a batch stops the run with an error. In a comparison run outside the bench on 2026-12-23 (model, 12 calibrations at random ratios and phases on the ss, −40 °C table), the batched and the period-by-period runs chose the same band and locked on the same cycle every time.

The reference clock and the batch clocks are cocotb's GPI clocks, so the simulator toggles them without waking Python.

## Cases

Every case also runs a monitor, which wakes whenever an output, the state or `pherr` moves. It fails the case in these events:

- `sel_vco` is high outside LOCKED, or an output is unknown out of reset.
- `pd`, `cal`, `pfd_en`, `band`, `trim` or `ratio` moves with `sel_vco` high, or fewer than four cycles after it fell (the edge it falls on counts as 0).
- `locked` rises on any edge but the 64th in CLOSE whose synchronised `pherr` was low, or that edge passes in CLOSE without it.
- `locked` falls, other than into HANDOVER, on any edge but the 4th in LOCKED whose synchronised `pherr` was high, or that edge passes in LOCKED without it.

The monitor counts `pherr` from the input itself. The level driven in period k is sampled on edge k + 1 and decides on edge k + 3, after the two synchronising flip-flops.

| kind | what it checks |
|---|---|
| lock | lock within 1,000 cycles (40 us) of reset, the band nearest the target at the preset, the trim of the generated table, the ratio code, then 300 cycles of steady lock with the lock error under 2 ns. A case with `position` first checks that the target lies in that quarter of the step between two bands, and then expects exactly the band nearer to it. |
| calibrations | on a measured band table at one ratio, 12 calibrations from reset, each with the divider's count at power-up (`divider_count`, 0 to 16 oscillator cycles) drawn from the case's seed. Each must reach LOCKED within 1,000 cycles on a band within one count of the nearest, with its trim and ratio code, and the first then holds lock for 300 cycles with the lock error under 2 ns. These cases run with both kinds of batch (`batch` 64, `open_batch` 16). |
| handover | power-down, a ratio write and recalibration from LOCKED: the codes move four cycles after `sel_vco` falls, and the loop locks again |
| reset | an asynchronous reset from LOCKED puts every output to its reset value at once, and the loop locks again after release |
| late_outputs | `pd`, `cal`, `pfd_en` and `sel_vco` are put back to their reset values just after the first edge that the synchroniser lets through (`when = "release"`), or `cal` and `pfd_en` to theirs just after the edge into CLOSE and `sel_vco` after the edge into LOCKED (`when = "close"`). Each output must read the old value in that cycle and its decoded value on the next edge, and the loop must lock and hold. |
| fail | a band table whose fastest band counts more than VERIFY's tolerance plus one under 64 at N = 28 ends in FAIL with `cal_fail` set, the loop open and `sel_vco` low for 200 cycles, and a write of N = 24 then locks |
| refused_ratio | writes of 15, 29, 0, 31, 255, 48 and 184 set ratio_error, leave the ratio and the lock alone, and the error clears. The last two have legal low five bits (16 and 24). |
| loss | `pherr` bursts of two or three cycles between quiet cycles don't count as loss of lock, a burst of exactly four does, and `lol` rises on the 6th edge after the first cycle of the burst (four cycles and two synchronising flip-flops). `lol` then stays high until the relock and the sticky flag holds until cleared. |
| drift | one cycle of `vhi` sets only the sticky warning, a longer `vlo` also shows live, and clearing works |
| bypass, manual | bypass holds the output on the reference while the loop stays locked, and a manual calibration skips the search and uses the written band and trim |
| ramp | a 1 ms ramp from 27 to 125 °C in lock, with the model advanced 250 periods at a time, holds lock |
| count_random | 40 counts with `div` from 16 to 35 MHz at a random frequency and phase for each count, each within one of 64 × f(div)/25 MHz |
| count_stopped | `div` stopped low and then high through whole calibrations (every count 0, FAIL reached), stopped inside a window (count 0), and stopped between two windows with its done flag left high (count 0) |

The `loss` and `drift` cases wrap the model so that `pherr`, `vlo` or `vhi` are forced high in chosen periods. The `late_outputs` case deposits the old value on the output just after the edge rather than forcing it, because Icarus 13 crashed when a signal that had been forced and released moved again under the monitor's watch. Random cases use the seeds in the case list, and cocotb runs with seed 1.

A `[[sweep]]` in the case list stands for one case for each ratio from its first to its last, named with the ratio (`lock_measured_ss_cold_21`), with the seed of the sweep plus the ratio.

## Band tables

Every band table in `tests/cases/` is written through the model's own `Parameters.to_json`, and each names its generator and inputs in its `source` field.

The measured tables (`bands_measured_*.json`) are the oscillator bench's own tables, one for each corner and temperature end, written by `tests/cases/make_measured_band_tables.py` from that bench's `vco_bands.csv` (schematic, signoff sim at tt, ss and ff, commit 58bbff1 on 2026-12-23). Each holds the 16 bands at its own temperature at 0.4, 0.85 and 1.3 V, and the band that bench locks at 600 MHz also at 0.625 and 1.075 V and at its lock point. A band's missing levels are filled linearly between its own points, which is how the model would read them. The pump and bias (vref included) are those of the parametric table of the same corner, so the search counts the bands at 0.85 V at tt, 0.835 V at ss and 0.86 V at ff. The bench's largest step is 12.02% (ss, −40 °C).

| table | corner | temperature |
|---|---|---|
| `bands_measured_tt_cold`, `_tt_hot` | tt | −40 °C, 125 °C |
| `bands_measured_ss_cold`, `_ss_hot` | ss | −40 °C, 125 °C |
| `bands_measured_ff_cold`, `_ff_hot` | ff | −40 °C, 125 °C |

The parametric tables are written by `tests/cases/make_band_tables.py` and are not measurements. Each corner sets band 0 and band 15 at the preset at its own temperature, with equal steps between them:

| table | temperature | band 0 | band 15 | step |
|---|---|---|---|---|
| typical | 27 °C | 790 MHz | 350 MHz | 5.58% |
| fast_cold | −40 °C | 860 MHz | 376 MHz | 5.67% |
| slow_hot | 125 °C | 742 MHz | 330 MHz | 5.55% |
| short | 125 °C | 600 MHz | 267 MHz | 5.55% |

The frequencies are at 0.85 V. Every band has the same tuning shape, 1.23 times its preset frequency at 1.3 V and 0.83 times at 0.4 V, which gives about 270 MHz/V at 600 MHz, and drifts by −0.025% per °C. The short table's band 0 counts 54.5 at vref and N = 28, 9.5 short of 64, so the failed calibration can't pass at any phase of `div` even if the tolerance of 5 counts grows by a couple.

## Reset test

`tb/test_reset.py` holds `rst_n` low with every input undriven and checks that no output other than `read_data` is X or Z. It then reads all eight addresses under reset, releases reset with the inputs driven and `div` running, checks every output (with `read_data` at a rotating address) for 1,500 cycles, and asserts reset again in the middle of a cycle. It writes the number of unknown output checks for the bench.
