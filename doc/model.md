# Loop model

`labon_model` is the loop simulator behind the model rows (bandwidth, phase margin, lock time)
and the comparison with the transistor loop's phase step. It takes every parameter from block
decks that the model bench runs at the same corner, so a change to a block moves the model at
the next run. Nothing in it is the plan's nominal value.

## What the bench measures

`benches/model/run.sh` runs these decks through the corner's header and netlist, one ngspice
run each, and writes `params.txt` in the bench folder:

| deck | what it gives the model |
|---|---|
| pump | UP and DN current against vcp (0.3 to 1.5 V) for every code, each pump fed from its own labon_bias |
| detector | the net charge into vcp per reference cycle against skew at one code and vcp, with the loop's own edges at the inputs; cycles near zero skew at other vcp; the cycles the detector command checks the table against |
| filter | the tie's nine hold levels (hsel 0 to 8, vlo to vhi) and its resistance at vmid; labon_lpf's admittances at 1 kHz and 10 MHz with vctrl at AC ground, and its transfer to vctrl at 20 MHz with the ring's input on vctrl |
| pfd | ref to UP and fb to DN delays and the UP and DN overlap in lock, the detector into its pump |
| window | the fb lag behind ref that sets win_up |
| divider | ck periods from div_rst release to the first fb edge for every N, and the ck to fb delay |
| coarse, fine | the ring's f(vctrl) with its bias and four tap loads, every band at 0.45, 0.85 and 1.25 V, then 0.55, 0.70, 1.00 and 1.15 V on each band that holds a target |

The filter values are solved from the admittances (`labon_model filter`): R3 from the current
into the AC short, C1 + C2 from the low frequency, R2 and C1 from the middle one, and C3 from
the transfer. C3 therefore includes the ring's vctrl input and the wire loads on vctrl.

## Linear analysis

For every N from 12 to 16 and every band that reaches N x 50 MHz inside 0.45 to 1.25 V, the
model finds the lock point on the measured curve (monotone cubic through the points) and takes
Kvco as the curve's slope there. The detector's gain Icp is the slope of its charge against skew
where that charge is zero, at vcp equal to the lock point's vctrl (see the next section), at the
code `labon_icp_table` gives for that band and the count the search would make at the vmid tie.
The open-loop gain is

    G(jw) = Icp / 2 pi * Z(jw) * 2 pi Kvco / jw / N * exp(-jw T / 2)

with Z the exact transimpedance of C1, R2 + C2 and R3 into C3, and T the reference period. The
phase margin is taken where |G| = 1, and the bandwidth where |G / (1 + G)| first falls 3 dB below
its value at DC. With the plan's nominal parts (Kvco 210 MHz/V, Icp 70 uA, R2 8 kohm, C2 60 pF,
C1 2 pF, R3 15 kohm, C3 0.4 pF, N = 14) this gives 1.31 MHz crossover, 59.6 degrees, 2.17 MHz
and 1.7 dB of peaking.

## Detector and pump

The detector and pump do not deliver their DC current times the difference of the pulse widths.
Near zero skew they give well over that per ps of skew, and the excess fades over a few hundred
ps. The model therefore takes the charge per reference cycle from a deck that drives the
detector with the loop's own edges, at one pump code and one vcp, and carries it to the other
codes and vcp. Skew s is the fb edge minus the ref edge at the detector's inputs, each at vdd/2,
so a late fb gives positive charge into vcp.

For code c at vcp v the charge per cycle is

    Q_c(s, v) = scale_c(v) (Q_tab(s) + O(v) - O(v_tab))
    scale_c(v) = Icp_c(v) / Icp_tab

where Icp_c(v) is the mean of UP and DN of code c from the pump table, Icp_tab the table code's
DC current at v_tab, and O(v) the charge at zero skew at v. Each offset row gives
O = Q - (Q_tab(s) - Q_tab(0)) at its own vcp, rows at one vcp are averaged, and O is linear
between them and held past the ends. Q_tab is a monotone cubic Hermite through the rows. Its
slope at each row is the derivative of the quartic through the five nearest rows (the mean of
the two chords reads the slope at zero skew about 2 % low on 10 ps rows), limited to three times
either neighbouring chord as Fritsch and Carlson do, so the curve stays monotone. Past the
table's ends Q_tab goes on at Icp_tab per second of skew.

In lock the net charge is zero, so the loop settles at the static phase s0 where
Q_c(s0, vctrl) = 0, the same for every code. The linear analysis, the gain ratio behind the code
table and the jitter estimate take Icp = dQ_c/ds at s0. For example, a table of
30 uA x s + 1.4 fC tanh(s / 30 ps) at the table's own code and vcp has s0 = 0 and
Icp = 30 uA + 1.4 fC / 30 ps = 76.7 uA, which the model's tests read back within 2 %.

The parameter file carries the table as follows.

| entry | meaning |
|---|---|
| detector_code | the pump code of the table (0 to 7) |
| detector_vcp_v | vcp held while the table was taken |
| detector_icp_a | that code's mean DC current at detector_vcp_v, from the pump deck |
| table detector skew_s charge_c | charge per cycle against skew, as the deck measured the skews |
| table detector_offset vcp_v skew_s charge_c | cycles near zero skew at three or more vcp |

The reader refuses a detector table whose skews do not rise strictly, or do not reach -250 ps
and +250 ps, and one whose charge does not rise strictly with skew from negative at its first
row to positive at its last. Rows are at most 15 ps apart where a step lies more than 5 ps
inside -60 to +60 ps, and at most 110 ps apart elsewhere. The 5 ps allows for measured skews a
little off the deck's grid of 10 ps steps to 60 ps, then 80, 110, 150, 220 and 300 ps. Offset
rows rise in vcp, cover three or more vcp and lie within 30 ps of zero skew.

## Event model

The model runs around labon_ctrl Verilated from `rtl/*.sv` and takes the pump codes from
`labon_icp_table` Verilated on its own. Without the RTL it still builds, but every lock run fails
with a message and the codes in the analysis are those whose gain is nearest nominal.

Between events the pump current is constant, and the filter voltages and the VCO phase follow

    C1 dvcp/dt   = I + gt (Vt - vcp) - (vcp - c2top) / R2 - (vcp - vctrl) / R3
    C2 dc2top/dt = (vcp - c2top) / R2
    C3 dvctrl/dt = (vcp - vctrl) / R3
    dphase/dt    = f0 + Kvco (vctrl - v0)

solved exactly with the matrix exponential, where gt and Vt are the hold tie while hold is
asserted. I is the code's UP and DN current at vcp while the PFD's pulses are high. Vt is the
filter deck's level for the logic's hsel (the `hold` table of the parameter file, one row a level), and hsel above 8 gives vhi, as labon_cp does. The VCO is linearised about vctrl at the start of each step and steps are at most
2 ns. Events are the reference edges, the divider's counted VCO edges (found by Newton on the
exact solution), fb edges after the divider delay, the PFD's UP and DN edges after their
delays, its reset, and the window flags' samples. The Verilated labon_ctrl sees every clk_ref
and fb edge and every flag change, and its band, code, hold, div_rst and N act at once.

The pulses alone would give the DC charge, so at each reset C1 takes a step of charge

    dQ = Q_c(s, vcp) - (charge of the cycle's pulses)

where s is the skew between the ref and fb edges that set the two flops and the pulses' charge
is summed from the currents of the steps themselves. A cycle then delivers Q_c(s, vcp). While
hold is asserted during a cycle the pump is steered to its dummy and no step is added. Past the
table's ends the step stays at its value at the end (the table's charge there less the pulses'
charge at that skew and the present vcp), and the pulses carry the rest at UP's and DN's own
currents. A skew of many nanoseconds in frequency acquisition therefore sees the DC currents
plus the table's bounded excess.

## Commands

| command | prints |
|---|---|
| `labon_model analyse PARAMS` | a row for each N and band (12 columns, icp_ua the detector's gain), a "static_phase n band code ps" line for each, then static_phase_max_ps (the largest \|s0\|), bw_min_mhz, bw_max_mhz, pm_min_deg |
| `labon_model lock PARAMS [--phases 8]` | lock_time_us, the worst over every N and reference phase from cold start, and close_error_max_ns, fb minus ref at the first edge after hold is released; a run that never locks is listed with its reason, no lock_time_us is printed and the exit status is 3 |
| `labon_model step PARAMS --n 14 --band B --icp-code C --vctrl V --phase FILE` | step_mismatch_pct against a transistor run |
| `labon_model point PARAMS --n N --band B --icp-code C` | the linear figures at one point and code, with point_icp_ua (the detector's gain) and point_static_phase_ps |
| `labon_model table PARAMS [PARAMS ...]` | for each band and count, the code whose gain is nearest nominal; over several files, the code whose worst gain over them lies nearest the middle of 0.6 to 1.45, judged only on the counts the search can end on at each file's corner (those of N = 12 to 16 in that band, two either side) where any of the entry's counts is one (the logic's table, `make icp-table`) |
| `labon_model curve PARAMS --band B --from V0 --to V1 [--points 41]` | the band's f(vctrl) as the model interpolates it, one "vctrl_v freq_hz" line a point; the loop bench's behavioural ring runs on it |
| `labon_model jitter PARAMS NOISE [--spectrum FILE]` | the jitter estimate below, worst over every N and band |
| `labon_model detector PARAMS CHECKS` | the detector table's figures and its agreement with the deck's other cycles (below) |
| `labon_model inloop PARAMS CHARGES --code C` | inloop_slope_ua, table_slope_ua and inloop_table_ratio (below) |

The detector command reads cycles of the detector deck that are not in the table, one
"kind code vcp_v skew_s charge_c" line each, and fails if a kind is missing, has too few
cycles, or a line does not read.

| kind | cycles |
|---|---|
| heldout | the table's code at skews the table does not hold (about +-13, +-45 and +-200 ps), on both sides of zero |
| code | codes 0 and 7 near zero skew, two or more skews a code spanning 15 ps or more |
| identical | the table's code at detector_vcp_v with both inputs driven by identical edges, around zero skew |

| figure | meaning |
|---|---|
| detector_dc_ua | detector_icp_a |
| detector_slope_ua, detector_ratio | dQ/ds at s0 at detector_vcp_v, and that over the DC current |
| detector_root_ps | s0 at detector_vcp_v |
| detector_zero_fc | Q_tab(0) |
| detector_offset_fc_600mv (one a vcp) | O(v) |
| detector_heldout_err_pct | the worst \|Q_model - Q_deck\| / \|Q_deck\| over the heldout cycles |
| detector_code0_err_pct, detector_code7_err_pct | 100 (r_c / r_tab - 1), r_c the code's least-squares slope over its DC current, r_tab the same fit of Q_tab at those skews over detector_icp_a |
| edge_charge_fc | Q_tab(0) less the identical cycles' charge, interpolated to zero skew |

The inloop command takes the ten-cycle transistor run's cycles, one "error_s charge_c vcp_v"
line each (fb minus ref at the reference edge, and the filter's charge gained over that cycle).
It fits the charge against the error by least squares, fits Q_C at the same errors and vcp the
same way, and prints both slopes and their ratio. It needs four or more cycles spanning 40 ps or
more of error.

`benches/model/run.sh params` stops once `params.txt` is written, so a bench with its own
transistor run can take the model's parameters from the same corner.

The loop bench compares the model with its settling run, in which the reference buffer,
detector, pump, filter and bias are transistors and the ring and divider are a phase
integrator on the curve above. The gap it measures is therefore the model's account of the
detector, pump and filter, not of the ring, whose curve both share.

The step command starts from the same preset as the settling deck (vcp, c2top and vctrl at
the preset vctrl, hold off, div_rst held for one reference cycle and released at 20.1 ns) and places its first fb edge where the
transistor run had it, so both answer the same step. Its figure is the largest gap between the
two phase errors at the transistor run's reference edges, over the first one.

## Jitter estimate

`labon_model jitter` estimates the rms jitter from 10 kHz to 25 MHz offset. It takes the
parameter file and a noise file written by the ring and loop noise decks, carries each source
to the output through its own transfer function of the linear loop above (the exact filter and
the sampling delay), and adds the sources in power. It is an estimate from impulse sensitivity
and .noise, and no noiseless transient enters it.

Every PSD is single-sided in SI units. Phase noise S_phi is in rad^2/Hz and L = S_phi / 2. For a
source of frequency noise, K^2 S_v in Hz^2/Hz becomes S_phi = K^2 S_v / f^2 at offset f.

### Noise file

The file has the form of the parameter file (`key value` lines, and tables opened by
`table NAME col ...` and closed by `end`), and the reader is as strict: an unknown, repeated,
missing or unreadable entry fails, and so does a table asked for a value outside its span.
Tables are interpolated log-log between their points.

| entry | meaning |
|---|---|
| ring_hz | free-running frequency at which the ring's noise was taken (the lock point for 800 MHz) |
| table ring_node kind count q_max_c gamma_rms gamma_dc | one row a node kind: how many such nodes, C_node x V_swing, and the effective ISF with the noise's modulation folded in |
| table ring_current kind freq_hz white_a2_per_hz flicker_a2_per_hz | current noise into one node of that kind, thermal and flicker parts; the same frequencies for every kind |
| bias_gain_hz_per_v | ring frequency per volt on the tails' filtered gate line |
| table bias_voltage freq_hz v2_per_hz | .noise on that line (labon_bias, the ring's diode and the line's filter) |
| vctrl_gain_hz_per_v | ring frequency per volt on vctrl, measured the same way |
| table vctrl_voltage freq_hz v2_per_hz | open-loop noise on vctrl from the filter's resistors and the ring's input, pump outputs off |
| pump_on_s | the pump's on-time per reference cycle in lock |
| table pump_current freq_hz a2_per_hz | the pump's current noise into vcp with UP and DN both on |
| ref_time_s, pfd_time_s, divider_time_s | rms time noise per edge added by the reference buffer, the detector and the divider (white) |
| out_time_s | rms time noise per output edge added by one output buffer (white) |

### Sources and their transfer functions

G is the open-loop gain of the linear analysis at the operating point, Z the filter's
transimpedance from vcp to vctrl, Kvco the curve's slope at the lock point, f_out = N fref, and
T the pump's on-time.

| source | its own phase noise | to the output |
|---|---|---|
| ring devices | sum over kinds of count (gamma_rms^2 S_white + gamma_dc^2 S_flicker) / (q_max^2 (2 pi f)^2) | \|1 / (1 + G)\|^2 |
| ring bias line | K_bias^2 S_v / f^2 | \|1 / (1 + G)\|^2 |
| vctrl | Kvco^2 S_v / f^2 | \|1 / (1 + G)\|^2 |
| pump | Kvco^2 \|Z\|^2 T fref S_i / f^2 | \|1 / (1 + G)\|^2 |
| reference buffer, detector, divider | (2 pi fref)^2 (sigma_ref^2 + sigma_pfd^2 + sigma_div^2) x 2 / fref | N^2 \|G / (1 + G)\|^2 |
| output buffer | (2 pi f_out sigma_out)^2 x 2 / f_out | 1 |

The ring's row is L = gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2) doubled into
S_phi, with flicker current going through gamma_dc (Hajimiri and Lee, "A general theory of phase
noise in electrical oscillators"). The pump reaches vcp only while UP and DN
overlap, so its PSD is scaled by the on-time's share of the cycle, and its path is the same as
(2 pi N / Icp)^2 |G / (1 + G)|^2 T fref S_i, low-passed like the reference. The time noise sources
are sampled once a cycle, so a variance of (2 pi f sigma)^2 spreads flat over 0 to f / 2.

The integral runs over 200 offsets a decade, and each step between two offsets is integrated
exactly as a power law through its end values (a straight line where one is zero), so a flat or a
1/f^n spectrum integrates without error. Then

    sigma_t = sqrt(integral of S_phi from 10 kHz to 25 MHz) / (2 pi f_out)

for each source and for their sum.

### Worst point and assumptions

The estimate runs at every candidate of the linear analysis (every N from 12 to 16 and every
band that holds N x 50 MHz in the window), at the code the logic would choose, and reports the
point with the largest total. The ring's noise is measured at ring_hz only, so two assumptions
carry it to the other lock points:

- the devices' S_phi goes as f^2, which holds where the band bank sets f through the node
  capacitance at fixed swing, ISF and currents, so that q_max goes as 1/f;
- the bias line's gain goes as f, which holds where a share of the line's current moves the
  frequency by a fixed share of itself.

The vctrl and pump terms use Kvco from the curve at each lock point, not vctrl_gain_hz_per_v.
The command prints that measured gain beside the curve's slope at ring_hz on the band the search
would pick, so the two can be compared. A noise file whose ring_hz no band holds inside the
window fails.

### Output

| line | meaning |
|---|---|
| jitter_ps | total at the worst point |
| jitter_ring_ps, jitter_bias_ps, jitter_vctrl_ps, jitter_pump_ps | each source at that point |
| jitter_reference_ps | reference buffer, detector and divider together |
| jitter_buffer_ps | one output buffer |
| jitter_worst_n, jitter_worst_band | where the worst lies |
| vctrl_gain_mhz_per_v, curve_kvco_mhz_per_v | the measured vctrl gain and the curve's slope at ring_hz |
| ring_bias_margin_db | 10 log10 of the devices' over the bias line's free-running S_phi at 1 MHz, at ring_hz |

The ring's budget asks for ring_bias_margin_db of at least 10 dB. Comment lines give every
candidate's terms. `--spectrum FILE` writes the worst point's L in dBc/Hz for each source and the
total against offset, and `make jitter-plot` draws it (`doc/plots/phase_noise.py`) from the model
bench's folder at tt, or from the folder named by JITTER_RUN.
