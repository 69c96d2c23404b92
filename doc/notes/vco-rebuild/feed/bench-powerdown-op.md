# VCO bench: power-down current from a half-set flip-flop

At ff and 125 °C the start-up deck's power-down operating point read 68.3 µA with KLU and 11.2 µA without it, with the same voltage on every oscillator node (`signoff sim signoff/osscpclk.toml vco --corner ff`, schematic, then the deck by hand). The difference was the retimer's first flip-flop, which KLU left half way between its states (Q at 1.46 V), so its inverters drew tens of µA. In power-down the retimer's flip-flops hold the request that they caught as the ring stopped, so the deck now guesses both high with `.nodeset`, and the operating point lands on that state.
