# quad testbench: failed search reported as a settling problem

The first quad testbench kept its two "target reached" flags in `vector(2)`, which ngspice fills with 0 and 1, not with zeros. A sample whose 600 MHz search failed therefore looked as if it had found its target and was then refused only by the settling check, with the wrong message. The flags now start from `0*vector(2)`, and a search that meets the same window end twice in the same band stops and says so.
