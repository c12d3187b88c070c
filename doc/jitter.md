# Ring jitter

The jitter estimate takes the ring's own noise from two measurements on the schematic, both made
by `ring_noise` (benches/model/noise_ring.sh) at the point where N = 16 locks. The ring runs there
with its bias block and its four tap loads, at the band and vctrl that the model's analysis
chooses (the band whose vctrl is nearest vmid).

The first measurement is the impulse sensitivity (the ISF of Hajimiri and Lee, "A general theory
of phase noise in electrical oscillators", 1998). One transient gives 20 charge kicks of 1 % of
q_max into tap op1 and 20 of 4 % into stage 1's tail, ten cycles apart and stepped over the
cycle. A tail kick moves the phase far less than a tap kick, and at 1 % its shift sank into the
fixed grid's reading error. The
crossing shift that each kick leaves against an unkicked run, times 2 pi f0, is its phase shift,
and Gamma(x) = dphi q_max / dq. The node capacitance in q_max is read from the node's admittance
at 4 GHz at the ring's balanced point, and the swing from the unkicked run. A third run doubles
every kick, and the bench fails unless the shifts of each kind come out 1.94 to 2.06 times the
single ones (a least-squares ratio over the 20 kicks).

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

These come from `ring_noise` in the model bench of the CI run of commit 53ba425, on the schematic
(band 1, vctrl 0.905 V). L(1 MHz) is worked from the lines by the formula above.

| kind | count | q_max (fC) | gamma_rms | gamma_dc | white (A^2/Hz) | flicker at 1 MHz (A^2/Hz) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tap | 8 | 81.1 | 0.752 | -0.082 | 5.98e-23 | 5.91e-23 | -92.8 |
| tail | 4 | 16.0 | 0.122 | -0.035 | 1.61e-22 | 3.80e-22 | -92.5 |
| ring | | | | | | | -89.6 |

The free-running frequency was 801.5 MHz. The doubled kicks gave 2.006 (tap) and 2.011 (tail)
times the single shifts, and the kick deck took 469 CPU-seconds in that run. An earlier run on
the same ring with tail kicks of 1 % of q_max read the tail's ratio as 1.77, which is why the tail
kicks carry 4 %.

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
