# labon_ring: standard-threshold PMOS loads gave rail-to-rail outputs

The first stage used pfet_01v8 loads (diode and cross-coupled, W = 8, L = 0.3). At L = 0.3 that device conducts only a few microamps at 0.9 V of source-gate voltage, so the outputs swung from 0.25 V to 1.8 V around a 0.7 V common mode, far below what the tap loads' NMOS input pairs need. We moved the loads to pfet_01v8_lvt at L = 0.35 (diode W = 16, cross-coupled W = 8), which gives a 0.6 to 0.8 V swing with the high level within 0.17 V of vdd and a common mode of 1.2 to 1.45 V.
