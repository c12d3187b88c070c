# Detector: the loop's unequal edges add a charge at zero skew

With ref through labon_refbuf and fb from labon_pcount, labon_pfd into labon_cp (code 3, vcp 0.9 V) delivers 1.43 fC a reference cycle at zero skew at tt, against 0.16 fC when both inputs come from identical labon_refbuf edges. The row edge_charge takes the difference and allows 0.2 fC. On the schematic the model bench gave 1.27 fC at tt (`signoff sim signoff/labon.toml model --corner tt`), and its decks run by hand through the bench script gave 1.45 fC at ss and 0.98 fC at ff.

The cause is fb's edge. labon_pcount's output stage drives fb into the detector and labon_scount with a slower edge than labon_refbuf gives ref, so the fb side's flop fires later after its input's mid-rail crossing and DN starts late by about 20 ps. The detector's delays from the same deck show it: ref to UP 176.2 ps and fb to DN 199.2 ps at tt. The loop then settles with fb about 24 ps early (the root of the charge at 0.9 V is -23.8 ps at tt, -37.9 ps at ss and -8.9 ps at ff).

The fix is a faster fb edge from labon_pcount's output stage, matched to ref's at the detector. The pump's own offset at zero skew with identical edges (0.16 fC at tt, 0.46 fC at ss, -0.36 fC at ff) is not part of this row. The model takes it, with the edge term, as static phase at each lock point.

labon_pcount's output stage was then made one inverter with its reset gated a stage earlier (the note on fb's slow edge). With it, the same bench script by hand gave -0.086, -0.100 and -0.068 fC at tt, ss and ff, and ref to UP and fb to DN came within a few ps of each other.
