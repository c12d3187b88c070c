# Close: the first fb periods carry the search's residual, and an early first edge slips the PFD

The logic bench's close_step cases judge the phase error at the close, every N from 12 to 16, from a cold start with the tables of tt, ss and ff. Until now they read only the first fb edge after div_rst, which falls while hold is still on, and they missed at every corner: 1.32, -1.04 and 1.35 ns at tt (N = 12, 15, 16), 1.63 and 4.32 ns at ss (N = 15, 16) and -1.63 ns at ff (N = 12), against 1 ns. The loop closed from the vmid tie, where the kept band can run up to half a band step plus one count (about 9.5 %) off its target, and the first fb period carries the whole of that.

Two causes showed up once the cases also read the first three fb edges after hold is released.

The first is the residual itself. It is a frequency error, so the phase error grows by 20 ns times the error every cycle while hold is on, and the loop takes a few cycles to pull it in once released. Under 1 ns on the first edges after release needs the frequency at the close within about 1 %.

The second is in the PFD. While div_rst is high the ref edges set UP and nothing resets it. A first fb edge that comes more than the PFD's reset time (about 0.2 ns) before the following ref edge only clears that stale UP, and the ref edge then sets UP again. From there the PFD pairs each ref edge with the next cycle's fb edge and UP stays on for most of every cycle. The divider's first period alone puts that edge early at some N (14.66 ck periods for N = 15 at tt, with the delay included), so even a perfect tie slips there. At release the pump then runs the ring about 10 % fast until the loop has slipped a whole cycle, and the edges after release were 5 to 8 ns off (tt N = 13 and 15, ss N = 13 and 15, ff N = 12 to 15, with the tie of the fix below but no dip, on the parameter files as they stood before this change).

## Fix

The tie has nine levels, 50 mV apart from vlo (0.65 V) to vhi (1.05 V), through a 4-bit hsel and a pass-gate tree on the pump's ladder. The kept band's count moves the tie one level a count toward the target, and fb is counted again there over 64 cycles while C2 follows. One more level and count follow if that count is above 64, or 2 or more below it. The logic then samples fb at the ref edge after the div_rst release. If fb is already high there, the tie drops one level for one cycle and comes back for one more, at most twice, which moves fb 0.3 to 0.8 ns later before hold is released.

## Measured

`make logic` on the regenerated parameter files (model, with the model bench's block decks at each corner). Each entry gives the first fb edge after div_rst, then the first three after hold is released, in ns. Bold entries miss.

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 0.43; 0.65 0.79 0.86 | **0.72; 0.99 1.21 1.34** | **0.58; 1.10 1.46 1.70** |
| 13 | **0.43; 0.91 1.30 1.59** | 0.17; 0.17 0.15 0.11 | **0.40; 1.00 1.45 1.76** |
| 14 | **-0.12; 0.99 1.06 1.07** | **0.38; 0.80 1.17 1.46** | **-0.24; 1.03 1.07 1.05** |
| 15 | -0.42; 0.35 0.36 0.35 | **-0.05; 1.01 1.15 1.23** | -0.47; 0.69 0.74 0.76 |
| 16 | 0.65; 0.68 0.66 0.61 | **1.91; 2.92 3.76 4.42** | 0.62; 0.76 0.79 0.77 |

No close slips the PFD now, and apart from ss N = 16 every judged edge lies within 1.8 ns. Six of fifteen closes pass. With the second level taken symmetrically (2 or more off 64 either way), ten of fifteen passed, but tt N = 14 (-0.76; -2.97 -5.07 -7.54) and ss N = 15 (-0.53; -1.65 -2.87 -4.39) still slipped after two dips, because a fast residual of about 2.4 % moved fb earlier each cycle faster than the dips moved it back. We keep the rule that leans slow, because a slip costs a cycle of phase and a 10 % frequency excursion, while the slow misses are pulled in by the loop. The model's cold-start lock time (every N, eight reference phases) is 9.62, 10.20 and 9.48 us at tt, ss and ff with the rule that leans slow, against 8.60, 9.88 and 7.66 us with the symmetric one.

The pump bench (`signoff sim signoff/labon.toml cp`, schematic, both temperature ends) keeps every row met with the new tie select, and the tie settles from en in 240 to 248 ns at tt, 350 to 385 ns at ss and 165 to 188 ns at ff, against 1066 ns.

Two causes remain. The residual is 1 to 2 %, mostly slow: a level moves the ring by 1.3 to 3.9 % and the 64-cycle count resolves 1.6 %. And at ss band 0 at vhi runs about 760 MHz, 5 % short of 800 MHz, so the tie cannot reach the target for N = 16 at all.

There is no full fix yet. Levels 25 mV apart with a 128-cycle count would halve the residual, at about 2.8 us of lock time for each count, and a ladder up to about 1.2 V would let band 0 reach 800 MHz at ss. The slip would go away without any dip, and hold could again be released one cycle after div_rst, if div_rst also held the PFD's UP flop in reset through the release edge, so that the first fb edge meets no stale UP. That change belongs to labon_pfd and labon_pll and is not built.
