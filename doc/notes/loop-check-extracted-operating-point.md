# Loop check: no operating point at tt on the extracted pump

In the clean-clone CI run of commit b79fd16, the first with the extracted pump in every bench, the loop bench's ten-cycle check at tt stopped before its first time point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice gave "Transient op failed, timestep too small". The same deck had passed at tt in a hand run a few layout revisions earlier, and it passed at ss in that CI run. The layout revisions between them changed only capacitances, which play no part in an operating point, so the whole loop's operating point sits on the edge of convergence and tips with the matrix's size and ordering.

The fix is a `.nodeset` in `benches/loop_check.sp` for the pump's bias levels (VBP, VBN, the two off levels, FB and the op-amp's output), at values near where the pump bench finds them at tt. These are only starting values for the solver. With them, true gmin stepping converged on the CI run's own deck, and the CI run of commit 8fa0b6d gave the ten-cycle check 0 count errors and the right correction at every corner (schematic with the extracted pump).
