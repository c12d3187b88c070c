# Ring jitter

The jitter estimate takes the ring's own noise from two measurements on the schematic, both made
by `ring_noise` (benches/model/noise_ring.sh) at the point where N = 16 locks. The ring runs there
with its bias block and its four tap loads, at the band and vctrl that the model's analysis
chooses (the band whose vctrl is nearest vmid).

The first measurement is the impulse sensitivity (the ISF of Hajimiri and Lee, "A general theory
of phase noise in electrical oscillators", 1998). One transient gives 20 charge kicks of 1 % of
q_max into tap op1 and 20 of 4 % into stage 1's tail, the two kinds alternating five cycles apart
and each stepped over the cycle. A tail kick moves the phase far less than a tap kick, and at 1 %
its shift sank into the fixed grid's reading error. The crossing shift that each kick leaves
against an unkicked run, times 2 pi f0, is its phase shift, and Gamma(x) = dphi q_max / dq. The
shift is the step between two lines fitted to the crossing offsets on either side of the kick,
from 1.5 cycles after each kick on. Every crossing is read as the root of a cubic through the two
output points on either side, because a straight line misread the crossings by up to 50 fs on
the fixed grid. The node capacitance in q_max is read from the node's admittance at 4 GHz at the
ring's balanced point, and the swing from the unkicked run. A third run doubles every kick, and
the bench fails unless the shifts of each kind come out 1.94 to 2.06 times the single ones (a
least-squares ratio over the 20 kicks).

The tail's Gamma has two narrow negative peaks, each about a tenth of a cycle wide, so 20 kicks
put only two or three points on each. Which phases the kicks hit depends on the ring's frequency
and on the start of the train, and at tt that alone moves the ring's share of the jitter by about
4 %. The kick runs of the CI run of 53ba425 (ten cycles apart after 30 settling cycles), read
again by the cubic, and the present schedule (five apart after 20) give Gamma within 1 to 3 % of
each other at nearby phases, but ring shares of 14.08 and 13.51 ps, against 14.05 ps from the 40
phases of both together. More kicks would narrow this, but they must be spread with care. In
scratch runs at tt, 25 kicks a kind at 9/25 of a cycle a step read the tail's doubling ratio as
1.917 and failed the check, and 30 kicks four cycles apart at 7/30 fell on four phases.

The second is `.noise` on one stage at twelve bias points over the cycle, with every node of the
stage held at its voltage from the unkicked run. The current in the source holding a node is then
the short-circuit noise into that node. The white part is the floor at 1 GHz and the flicker part
is the rest. Because the noise follows the devices' conduction over the cycle, the bench folds it
into the sensitivity (Gamma_eff = Gamma alpha, with alpha^2 the PSD at the phase over the cycle's
mean), and writes gamma_rms for the white part and gamma_dc for the flicker part. The input
pair's noise flows from a tap to the tail, and it is counted at both nodes as if the two ends were
independent.

The model then takes, for each kind of node,

    L(df) = count [gamma_rms^2 S_white + gamma_dc^2 S_flicker(df)] / (2 q_max^2 (2 pi df)^2)

with S the one-sided PSD that .noise gives, and S_phi = 2 L.

## Figures at tt

These come from `ring_noise` in the model bench at tt in the CI run of bc2d1e3, on the schematic
with the band plates held (band 1, vctrl 0.906 V). L(1 MHz) is worked from the lines by the
formula above.

| kind | count | q_max (fC) | gamma_rms | gamma_dc | white (A^2/Hz) | flicker at 1 MHz (A^2/Hz) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tap | 8 | 80.7 | 0.715 | -0.063 | 5.97e-23 | 5.88e-23 | -93.2 |
| tail | 4 | 15.9 | 0.115 | -0.033 | 1.60e-22 | 3.79e-22 | -92.9 |
| ring | | | | | | | -90.1 |

The free-running frequency was 800.8 MHz. The doubled kicks gave 1.980 (tap) and 1.968 (tail)
times the single shifts, and the kick deck took 325 CPU-seconds with all eight cores busy (201
and 242 in two runs outside CI on commit 4e315be and 0d13199, before the plates were held). In the
CI run of 53ba425, with kicks ten cycles apart read by straight lines and the plates behind
their off switches alone, the ring gave gamma_rms 0.752 and 0.122, L(1 MHz) -89.6 dBc/Hz, and a
kick deck of 469 CPU-seconds. An earlier run with tail kicks of 1 % of q_max read the tail's
ratio as 1.77, which is why the tail kicks carry 4 %.

## Estimate at the corners

The tt column is the CI run of bc2d1e3; ss and ff are `make jitter-corners` runs (the model
bench with LABON_JITTER=1) on the same commit, outside CI, all on the schematic. The source rows
are the model's shares of jitter_ps in ps rms, at the worst N and band of each corner. Before
the plates were held, the decks of commit 4e315be gave 14.31, 14.84 and 13.08 ps.

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 14.21 | 14.93 | 12.93 |
| worst N, band | 12, 2 | 12, 3 | 16, 2 |
| ring | 13.43 | 14.19 | 12.22 |
| bias line | 4.29 | 3.91 | 3.87 |
| vctrl | 1.31 | 1.67 | 1.10 |
| pump | 0.88 | 1.66 | 0.90 |
| reference and divider | 0.83 | 0.88 | 0.85 |
| buffers | 0.19 | 0.20 | 0.14 |
| ring_bias_margin_db | 15.4 | 19.2 | 13.5 |
| doubled kicks (tap, tail) | 1.980, 1.968 | 2.000, 2.031 | 2.036, 1.968 |
| kick deck CPU (s) | 325 | 305 | 316 |
| edge decks CPU (s) | 8 | 8 | 9 |

These figures predate the model's measured detector gain. With the detector and pump's charge
against skew in the model and the code table regenerated on it, the CI run of 1316b2c gave
14.41 ps at tt, worst at N = 14 in band 4 (ring 13.56, bias line 4.39, vctrl 1.78, pump 0.79,
reference and divider 0.83, buffers 0.18, from the same ring decks). ss and ff were not run
again.

## Cross-check by seeded noise

`make jitter-check` (benches/jitter_check.sh) runs the free ring with a white current source on
each of the eight taps and four tails, each a trrandom Gaussian held for 50 ps. The draws are
fixed, but not by anything the deck can set. Three runs, with `set rndseed=7` and
`set rndseed=23` in the control section and with `.options seed=23` after the header's
`.option seed=1`, gave the same figures to every digit. Whether the header's seed or ngspice
itself fixes the draws was not tested, and only one noise realisation has been run.
Each source carries its kind's cycle-mean white floor from the table above, scaled by 10 in
amplitude (100 in power) so that the accumulated jitter stands well above the fixed step's
crossing error. A second run with the sources at zero amplitude shares the breakpoints, and the
offset between the two runs' crossings is the noise's phase in time.

For white sources the accumulated jitter grows as sigma_t^2(dt) = c dt, and the deck's figure is
the slope of the offset's variance over lags of 5 to 60 cycles, from cycle 100 on. The estimate
for the same sources uses the raw gamma_rms, since these sources are stationary:

    c = L(df) df^2 / f0^2 = sum count gamma_rms^2 S_white / (2 q_max^2 (2 pi f0)^2)

(per cycle of delay this is L(df) df^2 / f0^3).

The run below was made before the ring's bias filter took its present values (1.6 Mohm and
5 pF), with tail kicks of 1 % and the first eight kicks doubled. It has not been repeated on the
present ring.

| run | cycles | c measured (s) | c estimated (s) | measured / estimated | CPU (s) |
|---|---|---|---|---|---|
| tt, schematic | 700 | 1.77e-13 | 1.45e-13 | 1.23 | 706, 747 and 564 in the three runs |

The two agree within 23 %, so the deck obeys the convention above: S one-sided as .noise gives
it, a 2 q_max^2 under Gamma_rms^2, and L as half the one-sided S_phi. A factor of 2 anywhere in
that chain would have shown as a ratio near 2 or 0.5. The ratio's own scatter is large for a run of
700 cycles, since a lag of 60 cycles holds only about ten independent spans.

The cross-check tests the impulse sensitivity and the convention, not the folding of the
cyclostationary noise, because its sources are stationary. Nor does it test the flicker part.
