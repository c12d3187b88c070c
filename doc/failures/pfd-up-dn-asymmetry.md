# labon_pfd: DN pulse wider than UP

With a single series PMOS stack in the reset NOR, the DN pulse for a 2 ns fb lead came out about 100 ps wider than the UP pulse for a 2 ns ref lead, and the bench loaded ref with 10 fF more than fb. The input driving the outer device of the stack switches the NOR later, and the unequal clock loads added to it. The pull-up was split into two stacks in opposite order and both clocks now carry the same load, after which the two widths agree within 3 ps.
