# First cycle after reset one clock short for A = 2 and 3

With A of 2 or 3 the first cycle after release still swallowed one prescaler period too few. In normal operation the shift pair loads on the pout edge after fb rises, but after release load had already dropped, so that edge shifted the pair instead of loading it. A flip-flop now registers rst on pout (rq) and holds load high through the first pout edge after release.
