# Detector bench: eight detectors on one time grid

The pfd bench took 30 to 38 CPU-seconds a run in CI, six runs a pass. Its eight lead cases were eight copies of the detector, the clock drivers and the pump stand-in side by side in one transient. They share one time grid, so every copy was stepped through the edges of all the others, although each has edges of its own at only two or three places a cycle.

The deck now holds one detector and runs the eight leads one after another, 44 ns each, moving the fb edge with `alter` on its pulse source between runs. The step settings are as before (trtol=1, KLU, bypass), with the cap lowered from 100 ps to 50 ps and reltol tightened to 1e-4. Without the tighter reltol the net charge figures, which are small differences of large UP and DN integrals, moved by up to 6.5 ps against the old deck and by up to 5 ps against a run capped at 2 ps. With it they came within 1.4 ps of the 2 ps run at tt 125 C and within 0.25 ps at ss -40 C, where the old deck was 4.2 ps off on net_lock_ps.

Against the CI run of d06f323 (`signoff sim signoff/labon.toml pfd`, schematic, tt, ss and ff at both temperature ends), every window flag is unchanged, the reset overlap moves by 0.64 ps at most, the UP and DN widths by 2 ps and the complement skew by 0.5 ps. The net charge figures move by up to 4 ps, most of it at ss -40 C, where the new figures are the closer ones. A run takes 13 to 19 CPU-seconds on a loaded machine.
