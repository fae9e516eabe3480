"""stophop: benches, measurements and loop model of the 3.0/3.1 GHz sampling-clock PLL."""
