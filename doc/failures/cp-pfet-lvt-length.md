# Charge pump: no pfet_01v8_lvt model at l = 0.15 um

The first netlist used pfet_01v8_lvt at l = 0.15 um for the PMOS steering switches, and ngspice stopped with "could not find a valid modelname" because the kit's low-Vt PMOS bins start at l = 0.35 um. The switches now use pfet_01v8 at l = 0.15 um. The higher threshold costs nothing there, since the source node rises until the switch conducts and the source bank still has its headroom at vcp = 1.25 V.
