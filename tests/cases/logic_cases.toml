# Cases of the controller's logic bench (benches/logic.py). The parametric band tables are made by
# make_band_tables.py and the measured ones by make_measured_band_tables.py.
# position names where the target lies between the two bands around it at the preset, which the
# case checks before it trusts the band: top is the quarter next to the faster band, bottom the
# quarter next to the slower one.

# lock at the end ratios and at 24 on each band table

[[case]]
name = "lock_typical_16"
kind = "lock"
bands = "bands_typical.json"
temperature_c = 27
ratio = 16

[[case]]
name = "lock_typical_24_top_quarter"
kind = "lock"
bands = "bands_typical.json"
temperature_c = 27
ratio = 24
position = "top"

[[case]]
name = "lock_typical_28_top_quarter"
kind = "lock"
bands = "bands_typical.json"
temperature_c = 27
ratio = 28
position = "top"

[[case]]
name = "lock_typical_23_bottom_quarter"
kind = "lock"
bands = "bands_typical.json"
temperature_c = 27
ratio = 23
position = "bottom"

[[case]]
name = "lock_fast_cold_16_bottom_quarter"
kind = "lock"
bands = "bands_fast_cold.json"
temperature_c = -40
ratio = 16
position = "bottom"

[[case]]
name = "lock_fast_cold_24"
kind = "lock"
bands = "bands_fast_cold.json"
temperature_c = -40
ratio = 24

[[case]]
name = "lock_fast_cold_28"
kind = "lock"
bands = "bands_fast_cold.json"
temperature_c = -40
ratio = 28

[[case]]
name = "lock_fast_cold_21_top_quarter"
kind = "lock"
bands = "bands_fast_cold.json"
temperature_c = -40
ratio = 21
position = "top"

[[case]]
name = "lock_slow_hot_16"
kind = "lock"
bands = "bands_slow_hot.json"
temperature_c = 125
ratio = 16

[[case]]
name = "lock_slow_hot_24_bottom_quarter"
kind = "lock"
bands = "bands_slow_hot.json"
temperature_c = 125
ratio = 24
position = "bottom"

[[case]]
name = "lock_slow_hot_28_bottom_quarter"
kind = "lock"
bands = "bands_slow_hot.json"
temperature_c = 125
ratio = 28
position = "bottom"

[[case]]
name = "lock_slow_hot_25_top_quarter"
kind = "lock"
bands = "bands_slow_hot.json"
temperature_c = 125
ratio = 25
position = "top"

# leaving LOCKED

[[case]]
name = "power_down_from_lock"
kind = "handover"
bands = "bands_typical.json"
temperature_c = 27
action = "power_down"

[[case]]
name = "ratio_write_from_lock"
kind = "handover"
bands = "bands_typical.json"
temperature_c = 27
action = "ratio_write"
new_ratio = 20

[[case]]
name = "recalibrate_from_lock"
kind = "handover"
bands = "bands_typical.json"
temperature_c = 27
action = "recalibrate"

[[case]]
name = "reset_from_lock"
kind = "reset"
bands = "bands_typical.json"
temperature_c = 27

# calibration that can't succeed: band 0 reaches 596 MHz at vref (0.835 V), a count of 54.5 at N = 28

[[case]]
name = "calibration_fails_then_recovers"
kind = "fail"
bands = "bands_short.json"
temperature_c = 125
ratio = 28
recover_ratio = 24

# register port and flags

[[case]]
name = "refused_ratio"
kind = "refused_ratio"
bands = "bands_typical.json"
temperature_c = 27
# 48 and 184 have legal low five bits (16 and 24)
values = [15, 29, 0, 31, 255, 48, 184]

[[case]]
name = "loss_of_lock_and_relock"
kind = "loss"
bands = "bands_typical.json"
temperature_c = 27
short_bursts = [3, 3, 2, 3]
loss_burst = 4

[[case]]
name = "drift_warning"
kind = "drift"
bands = "bands_typical.json"
temperature_c = 27

[[case]]
name = "bypass_in_lock"
kind = "bypass"
bands = "bands_typical.json"
temperature_c = 27

[[case]]
name = "manual_band_and_trim"
kind = "manual"
bands = "bands_typical.json"
temperature_c = 27
trim = 6

# mode outputs that miss the first edge after the reset synchroniser lets go, or the edges into CLOSE
# and LOCKED

[[case]]
name = "late_mode_outputs_after_release"
kind = "late_outputs"
bands = "bands_typical.json"
temperature_c = 27
when = "release"

[[case]]
name = "late_mode_outputs_into_lock"
kind = "late_outputs"
bands = "bands_typical.json"
temperature_c = 27
when = "close"

# a 1 ms ramp in lock, with the model advanced in batches as the ramp benches do

[[case]]
name = "ramp_in_lock_batched"
kind = "ramp"
bands = "bands_typical.json"
temperature_c = 27
stop_c = 125
cycles = 25000
batch = 250

# count of div against ref, div driven by the testbench

[[case]]
name = "count_random_phase"
kind = "count_random"
seed = 20261222
div_mhz = [16.0, 35.0]
counts = 40

[[case]]
name = "count_div_stopped"
kind = "count_stopped"
div_mhz = 26.3

# Lock on the oscillator bench's own band tables, at every ratio from 16 to 28. Each sweep gives one
# case a ratio, named with the ratio, whose phases of div (the divider's count at power-up) are drawn
# from the sweep's seed plus the ratio. Every phase runs from reset to LOCKED, and the first also holds
# lock.

[[sweep]]
name = "lock_measured_tt_cold"
kind = "calibrations"
bands = "bands_measured_tt_cold.json"
temperature_c = -40
ratios = [16, 28]
phases = 12
seed = 1000

[[sweep]]
name = "lock_measured_tt_hot"
kind = "calibrations"
bands = "bands_measured_tt_hot.json"
temperature_c = 125
ratios = [16, 28]
phases = 12
seed = 2000

[[sweep]]
name = "lock_measured_ss_cold"
kind = "calibrations"
bands = "bands_measured_ss_cold.json"
temperature_c = -40
ratios = [16, 28]
phases = 12
seed = 3000

[[sweep]]
name = "lock_measured_ss_hot"
kind = "calibrations"
bands = "bands_measured_ss_hot.json"
temperature_c = 125
ratios = [16, 28]
phases = 12
seed = 4000

[[sweep]]
name = "lock_measured_ff_cold"
kind = "calibrations"
bands = "bands_measured_ff_cold.json"
temperature_c = -40
ratios = [16, 28]
phases = 12
seed = 5000

[[sweep]]
name = "lock_measured_ff_hot"
kind = "calibrations"
bands = "bands_measured_ff_hot.json"
temperature_c = 125
ratios = [16, 28]
phases = 12
seed = 6000
