# labon_ring: vctrl device on a standard-threshold NMOS barely tuned

With the vctrl branch on an nfet_01v8 (W = 4, L = 0.3, about 4 kohm of degeneration) the ring tuned only 13 % over 0.45 to 1.25 V, because the device stayed off below about 0.6 V and the resistor capped it above. We moved it to nfet_01v8_lvt (W = 6, L = 0.3) with about 1.7 kohm and cut the fixed part to 14 times ib, which gives 36 % at tt and 25 % at ss for band 0. The curve is still S-shaped (flat below 0.55 V, compressed above 1.15 V), so Kvco at vmid is about 1.4 times the average slope over the window.
