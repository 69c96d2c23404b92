# Sign of the correction in the ten-cycle check

The first form of the check row passed only when vctrl rose, on the idea that the probe always places the divider 1 ns late. In the CI run of commit a52de5b the ff probe placed it 1.97 ns early instead (+0.94 and +1.10 ns at tt and ss), and vctrl correctly fell by 13.9 mV, so the row failed on a right correction. Why the ff placement is off has not been traced. The row now asks that vctrl move the way that cancels the first error, and the figure from that run's saved waveforms is 1 at tt, ss and ff.
