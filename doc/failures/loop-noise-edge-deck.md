# Loop noise: the edge deck's operating points stall at ff

The edge deck of `loop_noise` holds the first switching node of the reference buffer, the detector and the output buffers at its switching point and runs `.noise` there. Outside CI it took 17 CPU-seconds at tt. In the CI run of 53ba425 it took 369 at tt, and under `make jitter-corners` at ff it was still in dynamic gmin stepping when the model bench reached its 40-minute time-out, so the estimate has no ff figure. A node held exactly at a high-gain switching point leaves Newton with a nearly singular matrix, and the nodes behind it swing between the rails from one iteration to the next.

There is no fix yet (pending row `jitter_edge_deck`). The likely one is to start each operating point from the transient's own node voltages at the crossing (.nodeset), or to hold the node a few mV off its switching point, where the gain, and so the noise figure, barely changes.
