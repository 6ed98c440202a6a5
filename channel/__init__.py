"""Package channel model: stripline geometry, RLGC ladder and netlist generator."""
