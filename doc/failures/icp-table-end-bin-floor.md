# Pump code table: a count target on a band's flat floor took over the end bin

With the off band plates held, `make logic-tables` and `make icp-table` gave band 7 the code 7 for counts of 35 and above, and the model then put N = 12 in band 7 at ff (count 35, vctrl 0.78 V, 440 MHz/V) at 2.24 of nominal gain: 5.50 MHz of bandwidth against the 4 MHz limit. The committed table, generated from older parameter files, had code 3 there.

The end bins of the table serve every count up to 48, each standing for the target f(vmid) x 32 / count. For band 7 at ff the count-39 target came to 0.01 % above the band's frequency at 0.45 V, on the flat foot of the curve, where no code gives a usable gain. Since the table picks the code whose worst gain over all counts and corners lies nearest nominal, that single point chose code 7 for the whole bin. The ring without the plate hold is no different. Its parameter files from the CI run of 53ba425 give the same table and 5.51 MHz at ff, so the committed table only held because it was stale.

The floor of band 7 at ff sits at exactly 32/39 of its vmid frequency within 0.01 %. The degeneration resistor XR in labon_ring_stage is now 1.31 um long instead of 1.25, which takes some vctrl current off at vmid and above and none at 0.45 V. That raises the floor against vmid by 0.2 %, so the count-39 target falls below the window and band 7 keeps code 3. The margin is narrow, and another change to the ring can bring a count target onto a floor again. The table generator would be sturdier if it left out counts whose target no code can serve, which has not been done.
