# osscpclk clock PLL

osscpclk is an integer-N charge-pump PLL for SoC chips on SKY130. It makes 400 to 700 MHz from a 25 MHz reference, runs from 1.8 V ± 5% over −40 to 125 °C, and holds lock while the die drifts across that range. The IP has two parts: an analog macro (`osscpclk`, hand-written SPICE on the PDK's 1.8 V devices, with a drawn charge pump) and a digital controller (`pll_ctrl`, SystemVerilog, clocked by the reference), which calibrates the macro and switches its output.

Every figure in this datasheet comes from {{label}}. Each figure is marked by where it comes from:

| mark | meaning |
|---|---|
| schematic | transistor simulation in ngspice of the SPICE netlists |
| extracted | transistor simulation of the drawn charge pump's extracted layout (C only) |
| schematic and extracted pump | the other blocks as SPICE netlists around the extracted pump |
| model | the edge-by-edge loop model, with its parameters from that corner's block simulations |
| RTL and model | the controller in Icarus Verilog, closed around the loop model |
| routed controller layout | the controller after the PDK's stock OpenROAD flow |
| estimate | a figure computed from simulated sensitivities and device noise, not simulated directly |

## Operating conditions

| parameter | value |
|---|---|
| supply (`vdd`) | 1.8 V, 5% either way |
| junction temperature | −40 to 125 °C, and a ramp of 165 °C in 1 ms either way while locked |
| reference (`ref`) | 25 MHz, full swing, from a standard-cell clock buffer |
| output (`clk_out`) | 400 to 700 MHz |
| feedback ratio N | 16 to 28 (the divider counts 16 to 31) |
| output load | 500 fF |

The sign-off runs at three corners. Where a bench also runs at both temperature ends, it keeps the corner's process, supply and passives.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | −40 °C | low |

## Block diagram

```
ref --> pfd --(up, dn)--> chargepump --> vctrl --+--> vco --(out)--> divider --(div)--> pfd, pll_ctrl
         |                  ^ trim, cal          +--> loopfilter (R, C1, C2, preset to vref while cal)
         +--(pherr)--> pll_ctrl                  +--> window --(vlo, vhi)--> pll_ctrl
vco outb, ref --> outbuf (glitch-free switch on sel_vco) --> clk_out into 500 fF
pll_ctrl --> band, trim, ratio, cal, pfd_en, pd, sel_vco          biasgen --> every block
```

The loop is type II and third order. The filter holds R = 33 kΩ in series with C1 = 24 pF, and C2 of about 1.0 pF across them (a 0.72 pF MIM and the rest of the vctrl node at tt). The pump delivers Icp = 2.5 µA × (4 + trim). The oscillator is a four-stage ring with 16 bands, band 0 the fastest and band 15 the slowest, and the controller picks the band that puts the locked control voltage near 0.85 V.

## Pins

### Analog macro `osscpclk`

Every control input is a static level from the controller, which changes it only while `sel_vco` is low.

| pin | direction | domain | function |
|---|---|---|---|
| `ref` | input | reference clock | 25 MHz reference to the PFD and to the output buffer |
| `band3` to `band0` | input | static | oscillator band, 0 fastest, 15 slowest |
| `trim2` to `trim0` | input | static | pump current, Icp = 2.5 µA × (4 + trim) |
| `ratio3` to `ratio0` | input | static | feedback ratio, N = 16 + ratio |
| `cal` | input | static | high presets vctrl and C1 to `vref` and holds the pump's op-amp integrator at its operating point |
| `pfd_en` | input | static | high lets the PFD drive the pump |
| `pd` | input | static | high powers down the bias, the ring and the window comparators, and gives `clk_out` the reference |
| `sel_vco` | input | asynchronous | high selects the oscillator at `clk_out`, low the reference, glitch-free at any phase |
| `clk_out` | output | output clock | the oscillator or the reference, into 500 fF |
| `div` | output | divided clock | the oscillator divided by N, about 25 MHz |
| `pherr` | output | asynchronous level | high for the cycle after a phase error between `ref` and `div` of {{difference model.pherr_window_ns model.reset_pulse_ns tt}} or more at tt, and low again after the next cycle whose error is smaller than that; the figure is the model's lock window on the width of an `up` or `dn` pulse ({{figure model.pherr_window_ns tt}}) less the in-phase reset pulse ({{figure model.reset_pulse_ns tt}}) |
| `vlo` | output | asynchronous level | vctrl below 0.4 V |
| `vhi` | output | asynchronous level | vctrl above 1.3 V |
| `vdd`, `vss` | supply | | 1.8 V and ground |

### Controller `pll_ctrl`

The reference clock port is `ref_clk`, because `ref` is a SystemVerilog keyword. Every output is a flip-flop output except `read_data`.

| pin | direction | domain | function |
|---|---|---|---|
| `ref_clk` | input | reference clock | 25 MHz reference, the controller's only clock besides `div` |
| `rst_n` | input | asynchronous | active-low reset, asserted at once and released through two `ref_clk` flip-flops |
| `div` | input | divided clock | the macro's `div`, counted in its own domain |
| `pherr`, `vlo`, `vhi` | input | asynchronous | the macro's flags, each through two `ref_clk` flip-flops |
| `address[2:0]` | input | `ref_clk` | register address |
| `write_data[7:0]` | input | `ref_clk` | register write data |
| `write_enable` | input | `ref_clk` | one cycle high writes `write_data` to `address` |
| `read_data[7:0]` | output | combinational | the register at `address` |
| `band[3:0]`, `trim[2:0]`, `ratio[3:0]` | output | `ref_clk` | codes to the macro (reset 0, 3 and 8, so N = 24) |
| `cal`, `pfd_en`, `pd`, `sel_vco` | output | `ref_clk` | controls to the macro (reset 1, 0, 1 and 0) |
| `locked` | output | `ref_clk` | high while locked |
| `lol` | output | `ref_clk` | high from a loss of lock until the loop locks again |

## Registers

The register port is clocked by `ref_clk` and is held in reset with the rest of the controller, so a write on the first two edges after reset release is lost.

| address | name | access | bits |
|---|---|---|---|
| 0 | control | read, write | 0 power_down, 1 bypass, 2 manual, 3 recalibrate (write 1, reads 0) |
| 1 | ratio | read, write | 4:0 N, 16 to 28, reset 24. A value outside that range is refused and sets ratio_error. An accepted write starts a new calibration. |
| 2 | manual | read, write | 3:0 band, 6:4 trim, taken by a calibration that starts with manual set |
| 3 | clear | write | write 1 to clear: 0 sticky loss of lock, 1 sticky drift warning, 2 ratio_error |
| 4 | status | read | 3:0 state, 4 locked, 5 cal_fail, 6 ratio_error |
| 5 | codes | read | 3:0 band, 6:4 trim |
| 6 | flags | read | 0 sticky loss of lock, 1 drift warning (live), 2 drift warning (sticky), 3 vlo, 4 vhi |
| 7 | count | read | last count of `div` over 64 reference cycles, saturating at 255 |

The state codes are 0 OFF, 1 BIAS, 2 SEARCH, 3 NEAREST, 4 VERIFY, 5 TRIM, 6 CLOSE, 7 LOCKED, 8 FAIL and 9 HANDOVER.

## Start-up

After reset the controller runs the whole calibration on its own. No register write is needed for the default N = 24. The sequence below is counted in reference cycles of 40 ns.

| step | cycles | what happens |
|---|---|---|
| reset release | 2 | `rst_n` rises and is let through on the second `ref_clk` edge, and the state leaves OFF on the third |
| BIAS | 100 | `pd` low and `cal` high: the bias generator and the pump's replica loop settle, with vctrl held at the 0.85 V preset |
| SEARCH | 4 steps of at most 84 | a binary search from the band code's top bit. Each step sets a band, waits 8 cycles, counts `div` over 64 cycles and gets the count back within 12 more. A count above 64 means the band is too fast, so the bit is kept. |
| NEAREST | at most 84 | the next slower band is counted too, and the band whose count lies nearer 64 is kept |
| VERIFY | 1 | a best count more than 5 away from 64 ends in FAIL |
| TRIM | 1 | the pump trim for that band is loaded from the controller's table |
| CLOSE | 64 or more | `cal` falls and `pfd_en` rises. Lock is declared after 64 cycles in a row with `pherr` low. |
| LOCKED | | `locked` rises and `sel_vco` rises, and `clk_out` moves to the oscillator on its second falling edge |

The steps add up to about 590 cycles (23.6 µs) plus the time the loop takes to settle. The longest time from reset release to the lock flag in the loop model is in the lock time row below ({{value lock_time ff}} at ff), and the longest that the controller's bench met over its cases was {{figure logic.lock_cycles_max tt}} cycles.

## Modes

In every mode other than LOCKED, `sel_vco` is low and `clk_out` carries the reference, so the SoC always has a clock. `clk_out` never shows a runt when it switches, and between the last pulse of one clock and the first of the other it sits low. Moving from the oscillator to the reference takes {{figure outbuf.switch_ref_cycles tt}} of the reference at tt. Every exit from LOCKED that moves a code (power-down, a new ratio or a recalibration) goes through HANDOVER, which drops `sel_vco` four cycles before `pd`, `cal`, the band, the trim or the ratio move.

| mode | entered by | loop | `clk_out` | flags |
|---|---|---|---|---|
| locked | a calibration that ends in LOCKED | closed | oscillator | `locked` high |
| bypass | control bit 1 | calibrates and locks as usual | reference | `locked` as usual |
| power-down | control bit 0 | HANDOVER, then OFF with `pd` high: the ring stops at the end of a high phase and the bias is off | reference | |
| manual | control bits 2 and 3 written together, with the band and trim in register 2 | BIAS, then CLOSE on the written band and trim, with no search | oscillator once locked | |
| recalibration | control bit 3, or an accepted ratio write | HANDOVER, then the whole start-up from BIAS | reference until locked | |
| loss of lock | four cycles in a row with `pherr` high while locked | stays closed on the same band and trim, and locks again after 64 quiet cycles | reference until locked again | `lol` high until relocked, sticky flag until cleared |
| drift warning | `vlo` or `vhi` high | no action | unchanged | live and sticky flags |
| FAIL | VERIFY finds no band within 5 counts of 64 | open, `cal` high | reference | `cal_fail` set until the next calibration |

Leaving power-down (control bit 0 written low) starts the whole calibration again from BIAS. In power-down the output buffer moves to the reference on its own, with the oscillator stopped, in {{figure outbuf.pd_ref_cycles tt}} of the reference at tt. Under the controller `sel_vco` has already fallen four cycles earlier, so `clk_out` is on the reference before `pd` rises. A FAIL is left by a write of a new ratio, a recalibration, power-down or reset.

## Performance

The tables hold every row of the sign-off. A column gives the worse of the two temperature ends where the bench runs at both (the larger value against a maximum, the smaller against a minimum), and the worst of the samples in the mismatch run. A row restricted to tt by the sign-off shows only tt. The status is the sign-off's own verdict on the row over every corner, and a row that is not met stays in the table with its limit.

### Binding rows of the specification

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row range_low | lowest frequency, slowest band at vctrl 0.4 V | schematic}}
{{row range_high | highest frequency, fastest band at vctrl 1.3 V | schematic}}
{{row band_overlap | least overlap of adjacent bands | schematic}}
{{row mismatch | up/down current mismatch over vctrl 0.4 to 1.3 V, no trim | extracted}}
{{row mismatch_samples | the same, worst of 20 mismatch samples at tt | extracted}}
{{row chargepump:mismatch | the same in the drawn pump's own sign-off | extracted}}
{{row ref_spur | reference spur | schematic and extracted pump}}
{{row ref_spur_stretch | reference spur, stretch row | schematic and extracted pump}}
{{row static_phase_stretch | static phase error, stretch row | schematic and extracted pump}}
{{row phase_margin | least phase margin over bands, ratios and temperatures | model}}
{{row phase_margin_typical | the same, at tt alone | model}}
{{row lock_time | reset release to lock flag, longest over N = 16 to 28 | model}}
{{row ramp_lock | reference cycles with loss of lock in the 165 °C ramps | model}}
{{row ramp_vctrl_low | lowest vctrl in the ramps | model}}
{{row ramp_vctrl_high | highest vctrl in the ramps | model}}
{{row jitter | rms jitter, 10 kHz to 12.5 MHz | estimate}}
{{row power | supply power of the locked loop at 600 MHz into 500 fF (ten-cycle check) | schematic and extracted pump}}

### Whole loop on transistors

The whole loop takes too long on transistors for one run to a settled lock, so it is shown in two runs. The settling run holds the bias generator, PFD, pump, filter and window as transistors around an oscillator and divider fitted to that corner's ring. The ten-cycle check runs every block from the top level, started in lock with the divider about 1 ns late. Both run at N = 24 (600 MHz).

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row lock_typical | lock error over the last 10 cycles (settling run), at tt | schematic and extracted pump}}
{{row lock | lock error over the last 10 cycles (settling run) | schematic and extracted pump}}
{{row lock_frequency_typical | frequency error over the last 10 cycles (settling run), at tt | schematic and extracted pump}}
{{row lock_frequency | frequency error over the last 10 cycles (settling run) | schematic and extracted pump}}
{{row model_agreement | model against the settling run after a 5 ns step, share of the step | model, schematic and extracted pump}}
{{row loop_check_count | divider periods not holding 24 cycles (ten-cycle check) | schematic and extracted pump}}
{{row loop_check_correction | first vctrl step cancels the error (ten-cycle check) | schematic and extracted pump}}

### Oscillator

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row vco_startup | start-up from `pd` with no initial condition | schematic}}
{{row vco_ring_only | band 0, the ring's stages alone on 1.41 V, ss and 125 °C | schematic}}
{{row vco_supply_headroom | least vdd − vring over bands and vctrl | schematic}}
{{row vco_top_at_preset | band 0 at the 0.85 V preset | schematic}}
{{row vco_bottom_at_preset | band 15 at the 0.85 V preset | schematic}}
{{row vco_step | largest step between adjacent bands at the preset | schematic}}
{{row vco_span | least band span, f(1.3 V) / f(0.4 V) − 1 | schematic}}
{{row vco_headroom_high | headroom above the preset, band nearest 600 MHz | schematic}}
{{row vco_headroom_low | headroom below the preset, band nearest 600 MHz | schematic}}
{{row vco_gain_low | oscillator gain at the 600 MHz lock point, least | schematic}}
{{row vco_gain_high | oscillator gain at the 600 MHz lock point, greatest | schematic}}
{{row vco_mirror_ratio | ring current over V-to-I current, error against 15 | schematic}}
{{row vco_supply_pushing | supply pushing at 1 MHz, 600 MHz lock point | schematic}}
{{row vco_mirror_loop | unity-gain frequency of the mirror's local loop | schematic}}
{{row vco_control_noise | control-path phase noise at 1 MHz | schematic}}
{{row vco_control_flicker_corner | flicker corner of the control path's noise | schematic}}
{{row vco_powerdown_runts | runts at `clk_out` when `pd` rises at many phases of the running ring | schematic}}

### Charge pump

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row pump_charge_mismatch | charge of a single up pulse against a single down pulse | extracted}}
{{row pump_ripple | 25 MHz ripple of the in-phase pulse pair, nominal filter | extracted}}
{{row pump_off_margin | off level beyond threshold | extracted}}
{{row pump_replica_settle | replica loop settling from power-up | extracted}}

The drawn pump passes DRC ({{check chargepump:drc}}) and LVS ({{check chargepump:lvs}}).

### Bias generator, filter and window

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row bias_vref_low | `vref`, least | schematic}}
{{row bias_vref_high | `vref`, greatest | schematic}}
{{row bias_icp_r_low | pump reference current times filter R, least | schematic}}
{{row bias_icp_r_high | pump reference current times filter R, greatest | schematic}}
{{row bias_startup | start-up from a 1 µs supply ramp | schematic}}
{{row bias_powerdown_current | supply current in power-down (bias, filter preset and window) | schematic}}
{{row window_low_threshold_low | vctrl where `vlo` rises | schematic}}
{{row window_low_threshold_high | vctrl where `vlo` falls | schematic}}
{{row window_high_threshold_low | vctrl where `vhi` falls | schematic}}
{{row window_high_threshold_high | vctrl where `vhi` rises | schematic}}

### PFD and divider

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row pfd_reset_pulse_low | in-phase reset pulse, shortest | schematic}}
{{row pfd_reset_pulse_high | in-phase reset pulse, longest | schematic}}
{{row pfd_gain | up minus down pulse with `div` 1 ns late | schematic}}
{{row pfd_window_quiet | `pherr` flags at a 0.1 ns error | schematic}}
{{row pfd_window_flags | `pherr` flags at a 5 ns error | schematic}}
{{row pfd_window_clears | in-phase cycles with `pherr` still high after a 5 ns error, −40, 27 and 125 °C | schematic}}
{{row pfd_disabled | pump pulses with `pfd_en` low | schematic}}
{{row divider_count | count errors at N = 16, 24, 28 and 31 | schematic}}
{{row divider_speed | highest input at which every tested ratio counts right | schematic}}

### Output buffer

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row outbuf_rise | 20 to 80% rise into 500 fF at 600 MHz | schematic}}
{{row outbuf_fall | 80 to 20% fall into 500 fF at 600 MHz | schematic}}
{{row outbuf_duty_low | duty cycle, least | schematic}}
{{row outbuf_duty_high | duty cycle, greatest | schematic}}
{{row outbuf_runts | runts while `sel_vco` switches | schematic}}
{{row outbuf_powerdown_runts | runts when `pd` rises and the oscillator stops while selected | schematic}}
{{row outbuf_powerdown_clock | reference cycles from `pd` to the reference at `clk_out` | schematic}}

### Controller

| figure | limit | tt | ss | ff | status | from |
|---|---|---|---|---|---|---|
{{row logic_bench | controller cases failed | RTL and model}}
{{row logic_reset | outputs unknown after reset | RTL}}
{{row flow_setup | worst setup slack, slow and fast libraries, 5% derate | routed controller layout}}
{{row flow_hold | worst hold slack, slow and fast libraries, 5% derate | routed controller layout}}
{{row flow_route | violations after detailed routing | routed controller layout}}

The controller's bench also calibrated {{figure logic.calibrations tt}} times on the oscillator bench's own band tables, at every ratio and from many phases of `div`, and {{figure logic.calibration_failures tt}} of those calibrations failed.

## Jitter

The jitter row is an estimate, not a simulation of jitter. ngspice has no periodic noise analysis and its devices are silent in a transient run, so the ring's phase noise is computed from its impulse sensitivity and the `.noise` of its devices at the cycle's bias points, and the pump's and filter's noise is carried through the loop's transfer. The pump's on-state noise is split at its floor above 50 MHz: the floor is new in every pulse and is weighted by the duty of the reset pulse, and the excess over it at low offsets by the duty squared. The pump gives {{figure jitter.pump_white_ps tt}} from its floor, {{figure jitter.pump_slow_ps tt}} from the slow excess and {{figure jitter.pump_off_ps tt}} from its off state. The table gives each part's share of the integrated jitter at tt.

| source | share | phase noise at 1 MHz |
|---|---|---|
| ring devices | {{figure jitter.share_ring_pct tt}} | {{figure jitter.ring_noise_1mhz_dbc_hz tt}} |
| oscillator control path | {{figure jitter.share_control_pct tt}} | {{figure jitter.control_noise_1mhz_dbc_hz tt}} |
| charge pump | {{figure jitter.share_pump_pct tt}} | |
| filter resistor | {{figure jitter.share_resistor_pct tt}} | |
| reference | {{figure jitter.share_reference_pct tt}} | |
| the free-running oscillator as a whole | | {{figure jitter.vco_noise_1mhz_dbc_hz tt}} |

## Power

The power row is the supply power of the whole macro in the ten-cycle check at tt and 600 MHz, with the 500 fF output load. The same run meters each block's own supply, which gives this split. The output buffer's share includes about 0.97 mW that 500 fF takes at 600 MHz and 1.8 V. The controller's power is not in these figures.

| block | power at tt |
|---|---|
| bias generator (`biasgen`) | {{figure loop.power_bias_mw tt}} |
| PFD (`pfd`) | {{figure loop.power_pfd_mw tt}} |
| charge pump (`chargepump`) | {{figure loop.power_pump_mw tt}} |
| loop filter (`loopfilter`) | {{figure loop.power_filter_mw tt}} |
| oscillator (`vco`) | {{figure loop.power_vco_mw tt}} |
| divider (`divider`) | {{figure loop.power_divider_mw tt}} |
| window comparators (`window`) | {{figure loop.power_window_mw tt}} |
| output buffer (`outbuf`) | {{figure loop.power_outbuf_mw tt}} |
| whole macro | {{value power tt}} |

## Area

Only the charge pump is drawn. Its bounding box is {{area width}} × {{area height}} ({{area chargepump}}). The other blocks are not drawn yet, so their areas are estimates. We sum each block's device areas from its netlist: every transistor as W × (L + 0.58 µm), for its source and drain strips, times its multiplier, every MIM capacitor and resistor as W × L, and every standard cell at its footprint in the PDK's library. The drawn pump's bounding box over its own device sum gives a layout factor of {{area factor}}, which is applied to every other block. The pump stacks its reservoir MIMs over MOS capacitors, so its factor is lower than a block without such stacking would need, and the estimate is more likely low than high. Wiring between the blocks and the top level's own area are not included.

| block | device area (µm²) | area (µm²) | from |
|---|---|---|---|
{{area_table}}

The analog macro's blocks add up to about {{area analog_total}}. The controller after the stock OpenROAD flow holds {{figure flow.cells tt}} cells of {{figure flow.area_um2 tt}} in a core of {{figure flow.core_area_um2 tt}} (routed controller layout).

## Integration model

The controller runs with the loop model in place of the macro for SoC-level simulation. Its set-up, start-up and modes are described in [the integration model](integration.md).
