"""cocotb testbenches of the controller."""
