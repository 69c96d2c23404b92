# Sign of the correction in the ten-cycle check

The first form of the check row passed only when vctrl rose, on the idea that the probe always places the divider 1 ns late. In the CI run of commit a52de5b the ff probe placed it 1.97 ns early instead (+0.94 and +1.10 ns at tt and ss), and vctrl correctly fell by 13.9 mV, so the row failed on a right correction. The row now asks that vctrl move the way that cancels the first error, and the figure from that run's saved waveforms is 1 at tt, ss and ff.

The misplacement came from the probe itself, whose PFD was already comparing an arbitrary reference when it read the divider's phase. The check no longer has a probe (see loop-check-start.md), and placed the divider 0.974, 0.958 and 1.002 ns late at tt, ss and ff.
