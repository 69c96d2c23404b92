# Integration model: the port VCD was not written

With cocotb's own Icarus runner, the scenario ran and the `$dumpvars` module for the controller's ports was built in, but no VCD appeared. The runner passes `-none` to `vvp` whenever its own wave option is off, and that option instead dumps every signal of the design to an FST. `tb/integration.py` therefore uses a small subclass of the runner that passes `-vcd` in place of `-none` when `--vcd` is given, and the command fails if the file is missing after the run. Shown on 2026-12-23 by a 50-cycle scenario with `--vcd` run through the stock runner, which ended with "ports.vcd was not written" (exit 1), while the subclass wrote the 19 ports.
