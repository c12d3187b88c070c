# Wide-metal spacing at the MIM plates

In the first band bank, the plate trunks ran on met3 straight into each capacitor's bottom plate, and met4 bridges joined the top plates. The KLayout deck reported m3.3ab and m4.5ab (0.4 um spacing to metal wider than 3 um) where the narrow wire met the plate of the 4.86 um capacitor. The deck subtracts the wide part of a shape from the rest and checks the spacing between the two, so a narrow wire that touches a wide plate on the same layer is flagged at zero distance. The bottom plates are now reached by via2 from met2 in a 1 um strip below capm, and every top plate of a bank lies under one met4 sheet that also carries the strap to the tap. The filter capacitor's plates follow the same rule.
