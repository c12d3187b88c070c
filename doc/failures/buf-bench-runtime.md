# Output buffer bench: three idle cells in every transient

The buf bench took 67 to 119 CPU-seconds a run, nine runs a CI pass. Two of its four cells, the labon_outbuf copies that only served the input capacitance, sat at their operating point through all fifteen code transients, and each cost about as much as the buffer being measured. Each transient also ran 12 ns, although the duty of one settled period was all it needed.

The ac analysis now drives the measured buffer itself, through 0 V sources in series with its inputs, set to mid code after the code loop and with the drive resistors shorted so that the other input is an ac ground, as the tied input was. The input capacitances come out the same to five digits. Each code now runs 7.5 ns and reads the duty of its fourth period, which lies within 0.005 % of the old reading over periods four to seven; mid code still runs 12 ns so that its supply current is averaged over the same four periods. A run takes 16 to 19 CPU-seconds.

A longer step cap (20 ps) or device bypass moved the largest step between codes by up to 0.03 %, a tenth of the figure, so the 10 ps cap stays.
