# Bias testbench: cycle ripple on the probes read as no settling

Once the outputs fed the running ring and the real tap buffers instead of diodes, the 0 V probes carried ripple at the ring's frequency of more than 1 % of their mean, coupled back from the buffers' tails and the ring's tail nodes. The settling time then read as the end of the run (1229 ns at tt). Each probe now feeds two 2 ns RC sections in the testbench, and every settling time is taken on the filtered current. The filter adds about 4 ns, which only makes the figures pessimistic.
