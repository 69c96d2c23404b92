"""Edge-by-edge loop model of osscpclk, its linear twin and the block measurements it takes its parameters from."""
