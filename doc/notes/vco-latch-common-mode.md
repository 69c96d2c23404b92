# VCO latches too weak for the common mode

With latches at half the size of the main inverters the ring oscillated well, but its common mode had three fixed points. We checked it with a DC sweep of the ring opened before stage 1, both inputs of stage 1 tied together and each stage's two outputs shorted, which leaves exactly the common-mode half circuit. The largest slope of the transfer from stage 1 input to stage 4 output was 15 at tt, so the middle point was unstable and the ring could rest in a latched state with each stage's two outputs equal. With the latch as strong as the main pair (NMOS 2 µm, PMOS 6 µm, both at 0.15 µm) the largest slope fell to 0.55 at ss 125 °C and 0.51 at ff −40 °C, which leaves one stable common-mode point at every corner (hand deck, schematic). The stronger latch costs frequency and current, which the header ratio makes up.
