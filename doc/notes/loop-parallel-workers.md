# Loop bench: settling run and check as two workers

The loop bench's run at ff was the longest single run of the sign-off (1,886 CPU-seconds in the CI run of commit 8fa0b6d), so it set the end of the whole run. Its parts ran one after the other, although after the ring points the settling run and the ten-cycle check need nothing from each other. The settling run, with the model's block runs and step response after it, now runs beside the check, as two threads of the bench that each drive one ngspice process with one thread. The settling run works in `settle/` and the check in `check/` under the bench's folder, and the model keeps its own `model/`. `loop_cycles.csv` and `model_cycles.csv` stay in the bench's folder, where the plots read them. A failure in either worker fails the bench.

The CPU is the same work as before. Only the wall time falls, to about the ring points plus the longer of the two workers.

## Run at tt

`signoff sim signoff/osscpclk.toml loop --corner tt -j 1` on 2026-12-23, in a copy of the working tree at commit 58bbff1 in which only `benches/loop.py` differs between the two runs, with other benches running on the machine. Before is `build/work/cpu-loop-tt-before`, after is `build/work/cpu-loop-tt`.

| part | CPU-seconds before | CPU-seconds after |
|---|---|---|
| ring points (seven runs, one of them 490 ns) | 158 | 134 |
| settling run | 281 | 234 |
| model block runs | 54 | 42 |
| ten-cycle check | 372 | 335 |
| whole bench | 870 | 750 |
| wall time of the bench | 870 s | 473 s |

The decks are the same, so the CPU differs only with the load on the machine. Every figure is the same in both runs, and so are `loop_cycles.csv` and `model_cycles.csv`, byte for byte:

| figure | before | after |
|---|---|---|
| `preset_band` | 5 | 5 |
| `preset_vctrl_v` | 0.8063 | 0.8063 |
| `check_vctrl_v` | 0.805 | 0.805 |
| `start_error_ns` | 5.305 | 5.305 |
| `lock_error_ps` | 23.84 | 23.84 |
| `freq_error_ppm` | 11 | 11 |
| `settled_vctrl_v` | 0.8064 | 0.8064 |
| `step_error_pct` | 8.38 | 8.38 |
| `check_ring_offset_ppm` | 677 | 677 |
| `check_open_vctrl_drift_mv` | 0.01 | 0.01 |
| `check_start_error_ns` | 0.975 | 0.975 |
| `check_end_error_ps` | −76 | −76 |
| `check_count_errors` | 0 | 0 |
| `check_vctrl_step_mv` | 6.504 | 6.504 |
| `check_correction` | 1 | 1 |
| `power_mw` | 4.121 | 4.121 |

The bench was not run at ss or ff with this change. The 490 ns ring point stays, because the bias on the off band units' plates that would have made it unnecessary slowed the oscillator (see vco-off-unit-plates.md).
