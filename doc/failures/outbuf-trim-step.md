# labon_outbuf: trim steps too coarse in the first cut

The first cut used a wide short input pair (lvt, W 2 um, L 0.15 um) and 1.25 uA trim units, and the trim moved the duty by 0.8 to 1.3 % a code at 800 MHz against the 0.6 % limit, with 1.3 % of offset at mid code.
The pair's high gm made the trim act mostly through the output node's slew, so its step also grew with frequency.
A longer pair (W 1 um, L 0.5 um) widens the linear range, and trim units of about 0.37 uA (L 4.5 um) bring the step to about 0.5 % at tt.
