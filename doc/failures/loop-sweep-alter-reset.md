# Loop bench: the band sweep measured one band at one voltage 24 times

The first preset sweep changed the band and vctrl sources with `alter` and then called `reset`, which reloads the netlist and drops every `alter`, so all 24 points came out at band 0 and 0.85 V (1036 MHz each). An earlier version also timed the period from the third zero crossing after start-up and read up to 3.4 GHz from the start-up ringing. The sweep now sets parameters with `alterparam` before `reset`, waits until the differential tap swing reaches 0.4 V plus 10 ns, and times five periods from there, as the osc bench does.
