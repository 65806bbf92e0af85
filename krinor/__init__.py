"""krinor: measurement and loop scripts for the krinor PLL benches."""
