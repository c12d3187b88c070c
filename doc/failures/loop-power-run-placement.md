# Loop bench: the 800 MHz power run missed lock after the prescaler gained its reset

With the prescaler stopping in div_rst, the loop bench first placed its reference edges at the nominal fb time (N VCO periods after release). At tt the N = 16 power run then read 798.5 MHz over its ten-cycle window, 0.18 % off, and gave no power figure (`signoff sim signoff/labon.toml loop --corner tt`). The first fb edge came 0.4 ns before the nominal time, and the reference reaches the PFD about 0.43 ns after its source edge, so the run started 0.8 ns off and had not settled in the six cycles before the window. The N = 14 step also came out at 4.3 ns instead of the planned 3.3.

Fix: the bench holds div_rst for one reference cycle, as the logic does, measures the first fb edge in a short run of the same deck with the reference held off (`first14`, `first16`), takes the reference buffer's delay from the N = 14 run, and places each reference edge from those. In the CI run of 19b37af the step was 3.65 to 3.84 ns at the three corners and the power run read 799.63 MHz over ten locked cycles (6.91 mW).
