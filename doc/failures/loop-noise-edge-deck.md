# Loop noise: the edge deck's operating points stall at ff

The edge deck of `loop_noise` held the first switching node of the reference buffer, the detector and the output buffers at its switching point and ran `.noise` there, after DC sweeps of the detector's and buffer's inputs (1700 points in all) to find those points. Outside CI it took 17 CPU-seconds at tt. In the CI run of 53ba425 it took 369 at tt, and under `make jitter-corners` at ff it was still in gmin stepping when the model bench reached its 40-minute time-out, so the estimate had no ff figure.

The cause is ngspice's HSPICE compatibility mode. signoff's runs select it (their logs say "Compatibility modes selected: hs a"), and under it every point of those sweeps missed on plain Newton and went through gmin stepping, in a deck that held all three blocks, the detector's delay line and keeper at mid-rail among them. The same deck with `set ngbehavior=hsa` in a scratch `.spiceinit` took 441 CPU-seconds at tt outside CI, against 16 without it, with the same figures. At ff, dynamic gmin stepping failed at each point and true gmin stepping took about 4 s a point.

Each block now has its own deck (edge_ref, edge_pfd, edge_buf). The detector's and buffer's switching points come from two slow transient ramps of the input, over the whole range and then over 20 mV around the first crossing, and one operating point is solved there. The bench fails if the node is more than 30 mV from mid-rail at that point. Moving the detector's input 0.2 mV either way at tt moved yu by -36 and +29 mV and its edge figure by -1.5 and +1.7 %. In runs of the model bench outside CI the three decks took 9 CPU-seconds at tt, 9 at ss and 10 at ff, and the tt figures matched the old deck's to 0.1 % (detector 78.3 fs against 78.4, reference buffer 2.788 ps, buffers 0.655 ps). The estimate now has an ff figure (13.08 ps).
