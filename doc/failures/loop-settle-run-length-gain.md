# Loop bench: the settling run sized on the detector's slope

The settling run's length is 3 ln(step / 0.5 ns) / wc reference cycles plus 40 locked cycles, with wc = Icp R2 Kvco / N taken from the model's analysis. Once the analysis' current became the detector's slope at zero charge (1.55 to 1.78 times the DC current), the runs shrank to 71, 81 and 65 cycles at tt, ss and ff and locked for only 29, 35 and 25 of them (scratch `signoff sim signoff/labon.toml loop` at each corner), because a step of 3.3 ns is taken up at the pump's DC current and only its last tens of ps see the slope.

The bench now sizes the run on the DC current of the preset's code at the preset's vctrl, read from the model's pump table. The CI run of 1316b2c ran 92, 113 and 79 cycles and locked for 50, 67 and 39.
