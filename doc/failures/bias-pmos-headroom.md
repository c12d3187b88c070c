# Standard-threshold PMOS mirror has no headroom

With pfet_01v8 (W=4 L=2 at 5 uA) the mirror diode needed 1.28 V of Vsg at tt and 1.37 V at slow-cold, so the degenerated NMOS of the core sat near the edge of saturation and the outputs could not have reached 1.2 V at 1.71 V. The long-channel threshold of the standard PMOS in this kit is close to 1 V. Every mirror PMOS is now pfet_01v8_lvt, which needs 0.78 V at tt and 0.93 V at slow-cold.
