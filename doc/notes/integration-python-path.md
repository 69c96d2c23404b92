# Integration model: the simulator could not import tb

A scenario started from a Python process whose `sys.path` held the project's root as a relative entry (`python3 -c` from the root) stopped before its first cycle with `ModuleNotFoundError: No module named 'tb'` in `sim.log`. cocotb's runner hands the calling process's `sys.path` to the simulator as its `PYTHONPATH`, and the simulator runs in the build folder, where the empty entry no longer points at the root. Setting `PYTHONPATH` in the environment before the runner was made did not help, because the runner overwrites it. `tb/integration.py` now puts the root's absolute path on `sys.path` before it builds the runner. Shown on 2026-12-23 by a run of `tb.integration.run` from `python3 -c` with 50 cycles, which failed before the fix and finished after it.
