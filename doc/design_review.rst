Design review
=============

The plan was reviewed before any design work against the specification alone. Each finding
below is a case worked by hand, with the fix taken into the plan and the test or run that
covers it. Where that test belongs to a part that is not built yet, the entry says so and the
part stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - C3 at 1.5 pF was 0.75 of C1, so below 26 MHz it added to C1 and pulled that pole to
       5.4 MHz. The exact network with the sampling delay gave 54 degrees at nominal gain and
       47 degrees with 4.5 MHz of bandwidth at fc = 2.4 MHz.
     - Blocks phase_margin and bandwidth_high.
     - C3 of 0.4 pF including the ring's vctrl input, R3 15 kohm, Icp 70 uA. That gives
       60 degrees and 2.2 MHz at tt, and 57 degrees and 1.3 to 3.4 MHz over gains of 0.6 to
       1.45 times nominal.
     - The model's test sweeps the gain with the plan's nominal parts: 59.6 degrees and
       2.17 MHz at nominal, 57.9 degrees at 0.6 times and 57.2 degrees with 3.36 MHz at 1.45
       times; C3 at 1.5 pF gives 49.5 degrees. The model bench's rows at tt, ss and ff use the
       filter solved from labon_lpf's own admittances.
   * - 2
     - A beta multiplier's current goes as 1/(mu R^2). At ss Icp rises about 1.15 and R2
       about 1.21, so Icp R2 rises about 1.35 and the margin falls to 46 degrees.
     - Blocks phase_margin at ss.
     - ib_cp is a fraction of vdd across a res_high_po drawn like R2, so Icp R2 holds over
       temperature and resistor corner.
     - The pump bench prints Icp R2 (the pump's code 3 current from labon_bias times R2 drawn
       as in labon_lpf) at every corner and both temperature ends against 10 % around tt
       (row ``pump_icp_r2``: 0.283 to 0.327 V). The model's phase margin at ss is 59.5
       degrees.
   * - 3
     - The binary search kept a bit on a count above 32 and ended up to a whole step above
       the target, never counting its final band. At tt, N = 14, it ended in band 3 with
       cal_fail while band 4 held 700 MHz at 0.90 V.
     - Blocks lock_time, the lock rows and logic_bench.
     - A fourth count on the neighbour across the target keeps the band whose count is
       nearer 32. cal_fail only for code 0 below 32, code 7 above 32, or 300 cycles without
       lock. Bands are at most 13 % apart and overlap by 40 %.
     - The osc bench prints the band spacing and overlap. The logic bench around the model,
       with each corner's measured tables, passes the target in every band gap (21 cases), the
       impossible search at both ends of each corner (6 cases, flagged and never locked) and
       the acquire time-out.
   * - 4
     - Band 0 reached 900 MHz at ss on the schematic, but an extracted ring runs at 0.45 to
       0.8 of its schematic, so range_high at ss fails once the ring is drawn. A plain binary
       bank gives a total ratio of only 1.9 for a 13 % first step.
     - Blocks range_high at ss after extraction.
     - Band 0 aims at 1.0 GHz at ss on the wire-loaded schematic until the ring is drawn;
       bank weights and fixed capacitance are chosen for the first step and the total ratio.
     - The osc bench on the schematic at tt, ss and ff prints the cover figures. The rows on
       the extracted ring belong to the layout, which is not drawn yet (pending).
   * - 5
     - At loop closure fb was held low while ref kept setting UP, so releasing hold together
       with div_rst let the pump run about 21 ns at full current and the loop started 0.9 %
       fast.
     - Degrades lock-time margin.
     - Tie back at vmid first, release div_rst on a ref edge, and release hold one cycle
       later once the first fb edge has cleared the PFD.
     - The logic releases div_rst on a ref edge and hold one cycle later. labon_presc45 stops
       in div_rst once the counters have had a pout edge in reset, and restarts at the head of
       a prescaler period, so the first fb edge, less the steady divider delay, comes 0.28 to
       0.79 ck periods before N after release at tt, ss and ff (div bench rows
       ``div_first_edge`` and ``div_first_edge_early``, schematic). Before, it came 2 to 4 ck
       periods early. The logic bench's ``close_step`` cases still miss 1 ns at some N
       (1.0 to 1.6 ns, and 4.3 ns at ss for N = 16), because the loop closes from the vmid tie,
       where the kept band runs off its target by up to the search's residual, so the first fb
       period is N over that frequency (pending under ``logic_bench``).
   * - 6
     - labon_bias had one ib_buf output shared by three buffers and none for the tap load.
     - Blocks duty_after_trim and the lock rows as written.
     - One bias output for each consumer; labon_tapload has its own ib port.
     - The bias bench feeds every output into its real consumer at every corner and both
       temperature ends. The quad bench loads taps 0 and 2 with labon_outbuf into 100 fF, tap
       1 with labon_outbuf into labon_presc45, and tap 3 with labon_tapload, each on its own
       bias output, 10 samples at tt, ss and ff.
   * - 7
     - With the reference stopped, DN stayed high, vctrl fell to the band floor and the clocks
       ran 10 % slow while locked stayed 1.
     - Degrades margin and gives a false lock report.
     - A watchdog clocked by fb clears locked and ready, sets lol and ref_lost, and holds
       vctrl at vmid after 4 fb edges with no toggle from the ref domain.
     - The logic bench's ``reference_stop_tt`` case (the model's reference stopped for 2 us
       and restored) passes.
   * - 8
     - The count was read while the fb side could still be counting, and at the 31 to 32 step
       six bits change at once. In lock the fb edge sits on the gate edge, so a check for
       exactly 32 can set lol while locked.
     - Degrades margin; false cal_fail and false lol.
     - The fb side freezes its count and toggles done, read after a two-flop synchroniser;
       the window opens and closes on falling ref edges; the lock check accepts 32 +- 1.
     - The logic bench sweeps the fb phase across the gate edges at the slowest fb (ss) and the
       fastest (ff): every count matches the fb edges in its gate, and both starts lock.

Second review of the plan
-------------------------

Three more cases were found by reading the plan and the specification. Each was checked with
the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 9
     - The band is frozen after the search with only about 3 % of tuning left when the
       target lands half a step plus one count from vmid. Calibrate cold, then let the die
       warm to 125 C or the supply move 5 %, and the ring can drift past that, so vctrl
       leaves the window and auto_relock interrupts the clock. Every corner row still
       passes, because each corner calibrates at its own temperature and supply.
     - Loses lock in the field while every row passes.
     - A code chosen at any allowed temperature and supply must hold the target at all the
       others, and that drift is budgeted in each band's span.
     - The drift bench (row ``band_drift``) chooses the band at each end of the temperature
       and supply ranges, freezes it, and measures the reach left at all the others for
       targets from 600 to 800 MHz. With the compensated ring current (finding 12) and the
       present buffers it gives 5.44, -1.87 and 6.21 % at tt, ss and ff (CI run of 4ffeed4,
       schematic); ss stands in ``signoff/pending``.
   * - 10
     - The end-code rule sets cal_fail on targets the end band can reach. At ff band 7 runs
       near 614 MHz at vmid, so N = 12 counts 32.7 and reads 33 in most starts; code 7
       "still counts above 32" and the search fails though the band covers 600 MHz.
     - A healthy part can report cal_fail, depending on the start phase.
     - At an end code, cal_fail is set only when the count is more than 2 away from 32;
       otherwise that code is kept and the loop is closed. An end band that counts more than
       2 away at vmid is counted again with the tie at the window side of the target (vhi
       for band 0, vlo for band 7), and fails only if it is still more than 2 away there.
       Both ends are tested over several start phases.
     - The logic bench's ``end_code`` cases pass at tt, ss and ff over 8 start phases, and
       the unit bench keeps and refuses each end band at its second count. The model bench's
       cold starts lock at every N and start phase at tt, ss and ff (row ``lock_time``;
       failure note on the end band).
   * - 11
     - The search starts 640 ns after reset, but nothing bounds the bias settling. A bias
       that needs 2 us leaves the ring 25 % slow during the first count, the search moves
       the wrong way and a healthy part times out with cal_fail.
     - A healthy part can report cal_fail.
     - labon_bias has a settling limit of 500 ns from en to every output within 1 %, under
       the sequencer's 32-cycle (640 ns) start wait.
     - Bias bench row ``bias_settling`` at tt, ss and ff, each at -40 C and 125 C, and the
       settling rows in the consumers (findings 14 and 27). The logic bench's ``bias_late``
       cases pass at tt and ss.

Review of the first loop
------------------------

The first transistor loop was reviewed by reading every netlist, bench and measurement, by
short runs of single blocks at single corners and crossings, and by reading the loop's
waveforms from a whole CI run. The plan was revised where a finding touched it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 12
     - The ring's fixed tail current mirrored the beta multiplier (14.1 to 30.1 uA over the
       crossings), so a band chosen at one end of -40 to 125 C and 1.71 to 1.89 V missed its
       target at the other by 15.4 % of the target (drift bench, tt).
     - Loses lock in the field while every corner row passes.
     - ``ib_ring`` is 8 uA from the beta multiplier plus 12 uA from a threshold-referenced
       source (an NMOS Vgs across res_high_po), which falls with temperature. The sum moves 3 %
       or less over temperature at each corner. The ring's fixed tail is 12 times ib and its
       vctrl branch W 3 um with 0.9 kohm of degeneration.
     - ``band_drift`` at tt, ss and ff: 5.44, -1.87 and 6.21 % of reach left (CI run of
       4ffeed4, schematic; the bench now times settled periods, see the failure note on the
       drift bench's bias kick). It was 6.05, 1.21 and 1.31 % before the output buffers' input
       stage grew; ss now stands in ``signoff/pending``. The project row ``ring_drift`` (at
       most 6 % at a fixed band and vctrl) is 5.68 and 3.38 % at tt and ff and 8.63 % at ss
       (band 7, which serves no target there); it stands in ``signoff/pending`` with three
       recorded attempts.
   * - 13
     - The ring measured 0.55 of f per volt, not 0.3, so the first loop ran at the pump's
       lowest code (40 uA) at 1.1 times nominal gain with no code below it.
     - Blocks phase_margin and bandwidth_high at some band.
     - The pump is re-centred: Icp,nom is 35.8 uA at code 3 at tt, with codes at 0.550 and
       1.599 of it. The loop bench runs the code that the logic's table gives for each
       preset's band and count.
     - Rows ``pump_current``, ``pump_code_low`` and ``pump_code_high`` at every corner and
       both temperature ends. The model's rows over every N and band: bandwidth and phase
       margin are met at tt, ss and ff at the code the generated table gives (see finding 24).
   * - 14
     - Bias settling was judged at the bias output into a small diode. With the pump on ib_cp
       at ss and 125 C its UP current settled in 682 ns at code 0 and 1566 ns at code 7,
       against a 640 ns start wait.
     - A healthy part can mis-search (finding 11).
     - The pump's reference nodes are light (2.5 uA units), its banks sit on their own
       diodes fed at 20 uA, and a two-stage hold driver, on only in hold, ties vcp.
     - Rows ``pump_settle_tie`` (at most 1066 ns) and ``pump_settle_up7`` (at most 4130 ns),
       measured in the pump fed by labon_bias, at tt, ss and ff and both temperature ends:
       worst 385 and 381 ns at ss and -40 C. Rows ``bias_ring_settling`` and
       ``bias_div_settling`` measure the ring's tail and ib_div in their consumers (worst 364
       and 418 ns).
   * - 15
     - PFD reset overlap was 306 ps at ss and -40 C against 150 to 300 ps. CI ran ss only at
       125 C (267 ps), so the miss was never seen.
     - Fails a row at an allowed crossing.
     - The reset NOR's pull-up is 1.84 um instead of 1.47 um, which centres the overlap:
       199 ps at tt, 156 to 287 ps over tt, ss and ff at -40 and 125 C (schematic).
     - Rows ``pfd_reset``, ``pfd_window_lead`` and ``pfd_window_quiet`` run at -40 and
       125 C at every corner. The reference buffer's duty moved to its own short bench
       (``refbuf``), so the temperature runs stay cheap.
   * - 16
     - Over mismatch the output buffer's untrimmed duty spread about 7 % sigma (minimum-length
       mirrors) against about +-7.8 % of trim.
     - Blocks duty_after_trim.
     - Faster mirrors with source degeneration at twice the tail current (160 uA), an lvt
       pair at L 0.35 um, and the kit's ``mult`` on every multi-finger device, because the kit
       scales mismatch by ``mult`` and not by ``m``.
     - Row ``duty_untrimmed`` (sigma over 10 samples, at most 2 %) in the duty bench, 10
       samples at every corner: 2.26, 2.45 and 2.09 % at tt, ss and ff (CI run of 4ffeed4),
       so it stands in ``signoff/pending``. Every CI run since these mirrors went in has read
       2.1 to 2.5 %; the 0.78 to 0.91 % of the block's own design runs did not carry over.
   * - 17
     - The buffer bench drove a fixed 1.3 V common mode, above the ring's own. Driven by the
       ring at ss and -40 C the buffer sat at 53.9 % at mid code and code 0 reached only
       46.8 %.
     - Blocks duty_after_trim at a crossing.
     - The buf and duty benches drive the buffer from a table of the ring's own common
       mode, fundamental and third harmonic for the corner and temperature, measured by
       ``benches/ringdrive.sp`` on the present ring with its last stage driven by the fitted
       tones until tap 0 settles, and written into both benches by ``benches/drive_fit.py``.
       The buf rows run at -40 and 125 C.
     - buf rows at both temperature ends at every corner. The trim's reach rows, now set
       from four times the untrimmed sigma's 2 % limit plus the mid-code shift (code 0 at most
       38 %, code 63 at least 62 %), miss: code 0 reaches 40.6 to 47.9 % (worst at ss and
       -40 C) and code 63 54.1 to 59.1 % (worst at ff and 125 C) in the CI run of 4ffeed4.
       They stand in ``signoff/pending`` with three recorded attempts.
   * - 18
     - The detector rows only showed +-2 % decisions from mid-rail without mismatch, and the
       detector's RC settled in 0.86 us against the planned 320 ns a bit.
     - Blocks duty_after_trim.
     - The detector averages through two RC poles (14 kohm with 0.25 pF, then 14 kohm with
       1 pF) against a replica mid-rail reference, and decides in 61 to 101 ns after a trim
       step.
     - Rows ``detector_error`` (3 sigma over 10 samples, within +-0.8 % of duty) and
       ``detector_decision`` (at most 140 ns, both temperature ends).
   * - 19
     - On a second machine the loop bench's settling runs took 37 to 45 CPU-minutes a corner,
       and the tt bench with its 800 MHz power run passed its 60-minute time-out: SIGNOFF
       FAIL, CI red.
     - CI fails on another machine.
     - Every run of the loop bench is sized in reference cycles and prints its CPU time.
       The whole transistor loop from preset to a settled tail took 32 to 36 CPU-minutes a
       corner, past 30, so the bench uses the specification's two-run form. The settling run
       at N = 14 keeps the reference buffer, detector, pump, filter and bias on transistors
       and runs the ring and divider as a phase integrator on the corner's f(vctrl) from the
       bench's own ring sweep; it takes 3 ln(step / 0.5 ns) / wc for the step plus 40 locked
       cycles, at a largest step of 50 ps, whose phase errors lay within 12.5 ps of a 25 ps
       run over the whole step at tt (100 ps was 96 ps off). The transistor run closes the whole transistor loop at N = 16 for ten counted
       reference cycles, started in lock with fb 100 ps late. Each figure names its run.
     - The loop bench at tt, ss and ff in CI (run of 4ffeed4): rows ``lock_typical``,
       ``lock_corners``, ``model_agreement`` and ``ref_spur`` from the settling run,
       ``tran_lock``, ``tran_correction`` and ``power`` from the transistor run. The settling
       run took 227, 280 and 233 CPU-seconds at tt, ss and ff, the transistor run 451, 395
       and 483, and the whole bench 905, 909 and 1007, eight runs beside it on 8 cores.
   * - 20
     - ``static_phase_ps`` averaged the last 20 cycles of a tail still moving about 1 ps a
       cycle, so the stretch row's -47 ps at ss was an artefact of the run's length.
     - A figure that is untrue.
     - ``labon_measure lock`` prints the static phase only from a window of 20 locked cycles
       whose least-squares line moves less than 2 ps, or as the asymptote of an exponential
       fitted to the whole locked tail (``static_phase_fitted = 1``), kept only where the fit
       without the tail's last quarter lands within 2 ps of it. The loop bench prints the
       size of the error as ``static_phase_ps`` and its sign beside it.
     - Measurement tests with a quiet tail, exponential tails of both signs, a two-mode tail
       and a ramp. In the shortened transistor runs the tail still moves (the slow mode of
       R2 C2 after the step), so no static phase is printed and the stretch row stays open.
   * - 21
     - ``power_mw`` was averaged over 700 to 1000 ns of the N = 16 run with no check that the
       loop was locked there or at 800 MHz, and the run's start assumed the first fb edge
       comes 3.3 VCO periods early.
     - A figure that can pass while the loop is off frequency.
     - ``labon_measure locked-power`` takes the supply current only over the last whole
       reference cycles (eight in the transistor run), all locked, with ck at N fref within
       0.1 %, and fails otherwise. The deck holds div_rst for one reference cycle, so the
       prescaler stops, and a short run with the reference held off measures the first fb
       edge, from which the transistor run places its reference.
     - Measurement tests (the window's place and length, 0.08 % passing and 0.2 % either
       way refused, too short a lock, a lost lock, a missing column). ``power`` at tt from
       the transistor run in CI.
   * - 22
     - The loop's static offset implied about 0.1 uA of net error current, every pump row was
       measured at code 3 from a stand-in 10 uA source, and the transistor loop looked slower
       than its parts predicted (1.9 against 2.46 MHz at tt).
     - Static phase and model_agreement.
     - The offset comes from the pump's switch edges (+1.95 fC a cycle at tt on the first
       pump), not from the detector or DC mismatch; re-sizing the switches brought it to
       +0.04, +0.43 and -0.41 fC at tt, ss and ff, but +1.37 and +1.70 fC remain at the
       temperature crossings (pending ``pump_static_charge``). The model takes every code's
       measured UP and DN currents from labon_bias, and its step follows the transistor step
       within a few per cent, so the 1.9 MHz came from the second-order fit, not the loop.
     - The cp bench covers every code over 0.45 to 1.25 V fed from labon_bias (worst
       mismatch 1.82 %). ``model_agreement`` in the loop bench at every corner. The charge
       runs are in the failure note, not in a bench.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 23
     - The drift budget took 22 % of reach from the vmid slope times 0.4 V, but the measured
       f(vctrl) is S-shaped, so the bands serving 600 to 800 MHz reach only 14 % down at tt
       and 10.5 to 12.4 % at ss; after the search's 9.5 % residual, 1 to 3 % is left at ss.
     - band_drift fails at ss with no drift at all.
     - Less drift (finding 12) and more reach at the top of the window at ss and -40 C (the
       vctrl branch's headroom). The slow centering path is not built (pending
       ``ring_centering``).
     - ``band_drift`` at every corner, against the measured reach at the window ends.
   * - 24
     - A pump code chosen from N alone cannot hold the gain window: at code 3 near vmid the
       gain is 1.0 at tt, 0.69 at ss and 1.34 at ff, and 0.45 where a band holds its target
       only near the window top.
     - bandwidth_low and phase_margin at ss.
     - The logic's pump code table (``labon_icp_table``) is indexed by band and the search's
       final count, and generated from the model over the three corners' parameter files:
       each entry is the code whose worst gain over the corners and counts it serves lies
       nearest the middle of 0.6 to 1.45. One table serves every corner, so a few points
       stay outside that range (pending ``icp_table``).
     - The model bench at tt, ss and ff over every N and every band that holds N x 50 MHz
       in the window, at the code the table gives (rows ``bandwidth_low``,
       ``bandwidth_high``, ``phase_margin``).
   * - 25
     - With the detector waiting out its 0.86 us RC, one trim search costs 21 to 25
       CPU-minutes, and the row needs 30 searches.
     - duty_after_trim cannot run in CI.
     - The detector decides within about 100 ns, and the duty bench runs its 6-bit search in
       one transient (stop, set the code, resume), reading the detector 140 ns after each
       step.
     - The duty bench's CPU time in CI: about a CPU-minute a search.
   * - 26
     - The duty budget used 1.9 of its 2 %, and five bits of the first DAC reached only about
       6.8 % at ff against 8 % of offset plus 1.1 % of shift; the code is frozen while the
       die warms.
     - duty_after_trim, and duty drift in the field.
     - A 6-bit offset-binary trim in steps of 0.23 to 0.34 %, and a detector error within
       +-0.56 % at 3 sigma. The logic tracks one LSB toward the detector's side after two agreeing
       decisions while locked.
     - ``trim_step`` at both temperature ends at every corner; the duty bench. The reach at
       the crossings is short (finding 17). The logic's unit cases ``duty_tracks_while_locked`` and
       ``duty_step_needs_two_decisions`` (stand-in fb, not the model).
   * - 27
     - The start wait was to be the pump's settling at its largest code plus 20 %, 94 cycles,
       against its own cap of 64, and with 94 cycles the lock path took 14.94 us against 15.
     - lock_time.
     - The start wait (64 cycles, ``START_WAIT``) covers only what the search uses: the ring,
       the divider and the pump's vmid tie. The close never comes earlier than 248 cycles
       after release (``PUMP_WAIT``), when the pump's switching current must have settled.
     - ``pump_settle_tie`` and ``pump_settle_up7`` in the pump, ``bias_ring_settling`` and
       ``bias_div_settling`` in the ring and divider buffer, all well inside their limits. The
       model's lock time from cold start uses the logic's own START_WAIT and PUMP_WAIT: 6.9 us
       at tt.

Review of the logic, model and corners
--------------------------------------

The design with every binding row but jitter and the flow measured at tt, ss and ff was reviewed
by reading its netlists, benches and figures, by two short ring runs at tt, and by a whole CI run.
The plan revised after it was read once more against the measured design (findings 33 to 37).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 28
     - The ring's frequency follows its tail mirrors' gate line about five times harder than
       vctrl (2.47 GHz/V against 0.52 GHz/V at the 800 MHz lock point at tt), and that line
       was two bare mirrors with 32 fF. Its .noise from labon_bias, 59.5 nV/rtHz at 1 MHz,
       gave 147 Hz/rtHz of frequency noise there, 10 to 20 ps rms by hand against 12 ps.
     - Blocks jitter and the ripple stretch row.
     - The line is filtered inside labon_ring: 1.6 Mohm of res_high_po and 5 pF of MIM (pole
       about 20 kHz), bypassed by a transmission gate while the logic's ``bias_fast`` is high,
       from reset through the start wait, so the capacitor charges inside it. The line now
       carries 3.03 nV/rtHz at 1 MHz with the resistor's own noise (25.9 dB under the bare
       line), 7.5 Hz/rtHz of frequency noise. The estimate's bias term is 4.3 ps at tt.
     - The model bench's ``ring_bias_noise`` row (the ring's own device noise over the bias
       line's at 1 MHz, at least 10 dB) and the ``jitter_bias_ps`` term of the estimate, both
       at tt; ``bias_ring_settling`` at both temperature ends at every corner; the logic's
       unit case ``bias_fast_until_search``. In the CI run of 06305c7 the margin is 15.4 dB
       and the ring settles in 277 to 517 ns over the corners and both ends (15.9 dB and 277
       to 519 ns in that of 53ba425, before the band plates were held).
   * - 29
     - ``step_mismatch_pct`` compares the model with the settling run, whose ring and divider
       are the model's own f(vctrl), so it cannot fail on the ring or the divider.
     - model_agreement does not mean what it says.
     - The model also replays the ten-cycle transistor run from its preset with the preset's
       frequency offset measured in the transistor deck (finding 35). The largest edge-by-edge
       gap is a second agreement figure with the same 20 % limit.
     - The loop bench's ``tran_agreement`` row and its offset figure at tt, ss and ff:
       29.5, 36.8 and 30.0 % in the CI run of 06305c7 (19.8, 30.7 and 30.8 % in that of
       53ba425, before the band plates were held), so the row stands in
       ``signoff/pending``. Replaying on the transistor run's own reference edges also took
       model_agreement from 6.6 to 7.3 % down to 0.9 to 2.0 %.
   * - 30
     - Tracking moved the trim one LSB after two agreeing decisions, so at balance each code
       toggled every few decisions, about 2 ps of edge movement at a few hundred kHz, inside
       the jitter band.
     - Adds deterministic jitter and quadrature wander.
     - A tracking move that reverses the last one waits 50 000 reference cycles (1 ms) since
       that move; a move the same way is taken at once. At balance a code reverses at 500 Hz
       at most, below the integration band, so the estimate carries no dither term.
     - The logic bench's ``duty_steady_tt`` (2 ms at balance, at most one reversal of each
       code) and ``duty_moving_tt``; the unit case ``duty_reversal_waits_1_ms``.
   * - 31
     - With the buffers' larger input stage band 0 reaches only 830 MHz at ss on the
       wire-loaded schematic, against the 1.0 GHz aimed at before extraction. The off band
       plates are now held at their taps' mean, with the switches folded round their drains,
       so that band 0 at ss keeps its speed (a first hold cost it 1.1 % and was taken out).
     - Blocks range_high once the ring is drawn.
     - The bands are centred on the extracted ring's measured ratio when it is drawn (finding
       36). Not done yet (pending ``band_plan_margins``, ``layout_ring``).
     - osc and drift rows on the extracted ring at every corner and both temperature ends.
   * - 32
     - The loop closed from the vmid tie, so the first fb period carried the search's whole
       residual: first phase errors of 1.0 to 1.6 ns, and 4.3 ns at ss for N = 16.
     - Blocks logic_bench.
     - The tie has nine levels 50 mV apart (four hsel bits). As soon as the final count is
       known the tie moves one level a count toward the target and is counted again over 64
       cycles, one more level if that count calls for it. An early first fb edge, which only
       clears the UP that the reference set during div_rst and would slip the detector by a
       cycle, is moved later by a one-cycle dip of the tie.
     - The close_step cases at tt, ss and ff, judged on the first fb edge and the first three
       after hold release. This third attempt leaves 9 of 15 closes over 1 ns (worst 4.42 ns,
       ss, N = 16, where band 0 at the top level reaches only about 760 MHz); the row stays
       in ``signoff/pending`` with its three attempts.
   * - 33
     - A tie set at close does not survive hold release, because C2 behind R2 (0.51 us)
       follows it only 8 to 11 % in two or three cycles, and the first fb edge read by the
       close_step case falls while hold is still on.
     - The third attempt fails, or passes a case that no longer means what it says.
     - The tie is set when the final count is known and counted again 64 cycles there (about
       three R2 C2), so C2 has followed before close.
     - The close_step cases judge the edges after hold release; the model's lock time from
       cold start stays within 15 us (9.5 us at tt).
   * - 34
     - A dead band on a one-threshold detector whose noise lies far below a trim step still
       toggles with the period of the agreement rule.
     - The dither of finding 30 survives a counting fix.
     - The 1 ms wait on a reversing move (finding 30).
     - ``duty_steady_tt``; with the wait halved to 25 000 cycles it fails with three reversals
       of each code.
   * - 35
     - The transistor run's phase moves by the preset's frequency offset (+106 to -80 ps at tt,
       to -279 ps at ss), while a replay on the model's curve starts on frequency, so the gap
       would be 66 % of the step at tt and 250 % at ss for a reason no model row can see.
     - The second agreement figure fails for the wrong reason.
     - The preset's offset is measured in the transistor deck held open (reference off,
       div_rst high, the pump's hold low so that its tie leaves vcp at the preset) over the
       judged cycles' span and printed; the model replays with it.
     - The loop bench prints both agreement figures and the offset at tt, ss and ff.
   * - 36
     - Band 0 at 1.0 GHz at ss and band 7 at 540 MHz at ff need a span of 3.3 to 3.5 within a
       corner against 2.6 to 2.7, and the ring's current moves every band together, so raising
       it for band 0 at ss breaks range_low at ff.
     - The planned lever breaks a met row.
     - The aims are stated on the extracted ring (band 0 880 MHz at ss, band 7 at most
       600 MHz at ff, both temperature ends), from band steps, tuning and less process spread,
       never from current. Not done yet; the ring's current was left as it was.
     - osc rows on the extracted ring at both temperature ends with the span printed.
   * - 37
     - The Q trims, the estimate's transients at three corners, the ripple loop, the flow and
       the extraction would take CI to 200 to 240 CPU-minutes.
     - CI past its budget.
     - The estimate's transients run at tt in CI and at ss and ff by ``make jitter-corners``;
       I and Q are trimmed in one deck a sample.
     - CI's printed CPU time, bench by bench. The duty bench's walk, the jitter decks' ramps and
       closer kicks, KLU on the loop decks and a five-cycle open run took it from 277.4 to 223.4
       CPU-minutes; nodeset tables and bypass in the quad bench, the model's pump and hold decks
       on one pump each, the divider at 40 ps, the pump bench's sweeps as levels of one
       transient, and four benches at a time in place of eight took the CI run of fb4e69d to
       149.1 CPU-minutes and 46.6 minutes of wall time, with the ripple run, the flow and the
       extraction still to come.

The loop gain as the detector and pump deliver it
-------------------------------------------------

The gap behind ``tran_agreement`` was traced by reading the ten-cycle transistor run's waveforms
and by scratch decks of labon_pfd into labon_cp with its bias. The plan was then read again with
more copies of those decks, and every block bench's drive and load were compared with the whole
transistor loop's waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 47
     - The model took the pump's charge per cycle as its DC current times the UP-minus-DN
       width, where the detector and pump deliver 1.35 to 1.7 times that per ps near zero
       skew. With the gain scaled so on the CI run's files, bw_max became 4.56 to 6.94 MHz and
       pm_min 47.9 degrees. ``model_agreement`` divides its gap by a step of several ns, over
       which the pump runs at full current, so it could not see it.
     - bandwidth_high and phase_margin met in the model and missed by the transistors;
       ``tran_agreement`` misses.
     - The model bench measures the charge against skew at each corner and the model takes it
       as a table: the event model delivers the table's charge at each cycle's skew, and the
       linear analysis, the code table and the jitter estimate use its slope where the charge
       is zero. The cause is in both blocks (the pump's source nodes still recovering when a
       locked pulse ends, and the later flop's y node not yet settled at reset); removing it
       moved the zero-skew charge the wrong way at one corner or more, so the circuits stay as
       drawn (failure note on the extra charge near zero skew).
     - ``tran_agreement`` at every corner; the model rows at tt, ss and ff; the model's
       known-answer tests of the table (a tanh-shaped table's slope within 2 %, skews off the
       table within 3 %, one event-model cycle within 1 %).
   * - 48
     - ref reaches the detector from labon_refbuf with 100 ps edges and fb from labon_pcount
       with 160 ps, which alone adds about +1.06 fC a cycle, some 20 ps of static phase, and no
       bench drove the detector that way.
     - 20 to 30 ps of static phase against the 50 ps stretch row, hidden from every bench.
     - labon_pcount's output is one inverter with its reset gated a stage earlier: fb's rise
       at the detector now lies within 3 ps of ref's at tt, ss and ff and both temperature ends.
       The detector-and-pump deck drives ref through labon_refbuf and fb through labon_pcount's
       own last stages.
     - ``edge_charge`` (the charge at zero skew with the loop's edges less that with identical
       edges, within 0.2 fC) at tt, ss and ff; ``pfd_edge_match`` at both temperature ends; the
       loop bench prints both edges in both runs.
   * - 49
     - The charge against skew is curved, not two slopes, so two slopes fitted over +-300 ps
       would show bw_max near 3.9 MHz where the transistors run near 5.5.
     - The repair itself would keep bandwidth_high falsely met.
     - A table with 10 ps steps within +-60 ps, continuous into the DC slope past its ends;
       the linear analysis takes the slope where the charge is zero.
     - ``detector_heldout`` (the model against the deck within 3 % at +-13, +-45 and
       +-200 ps) at tt, ss and ff; the model's tanh-table tests.
   * - 50
     - The pump's own charge at zero skew with identical edges (+0.44 fC at ss, -0.28 fC at
       ff, up to +0.85 fC at 1.2 V) would make a 0.2 fC row on the total charge unmeetable.
     - A row the design could not close.
     - The edge term alone is judged within 0.2 fC; the pump's own offset goes into the table
       through the zero-skew cycles at 0.6, 0.9 and 1.2 V and is printed as static phase at
       each lock point.
     - ``edge_charge``; ``static_phase`` lines of ``labon_model analyse`` in the model bench.
   * - 51
     - Eight codes, five vcp points, thirteen skews and three corners would cost about 150
       CPU-minutes, and taking the edges from the loop bench is circular.
     - CI past its budget.
     - One code a corner in one transient, codes 0 and 7 as an 8 % check, the zero-skew charge
       at three vcp; fb through the counter's own last stages without clocking the counter;
       one cycle a skew past 60 ps; the checks in the model bench only.
     - ``detector_code0`` and ``detector_code7``; ``inloop_slope`` (the ten-cycle run's
       in-loop slope within 10 % of the table's); CI's CPU time bench by bench.
   * - 52
     - The pump code table and the logic bench read files holding only the DC pump table, and
       the detector's ratio differs by corner (1.78 at ss, 1.72 at tt, 1.55 at ff).
     - The table stays centred on the DC gain; bandwidth_high at ff.
     - The four files regenerated by their recorded command and the table regenerated from
       them. Its end bins had been judged on counts that no N gives at a corner (band 1 at
       ss wanted code 5 for counts of 35 and more, which no N produces there), which held tt
       at 4.11 MHz; the generator now judges each entry on the counts the search can end on.
       The codes were not re-centred, because the table holds bandwidth and margin at every
       corner, but most entries now take code 0.
     - The logic bench on the new files; the model rows at tt, ss and ff; a model test in
       which a count no N gives at one corner does not choose the entry's code.
   * - 53
     - The loop bench's settling run made fb from a tanh source with a 58 ps edge, which moves
       the skew of zero net charge by 42 ps at tt and 73 ps at ss.
     - The static phase and the model's agreement carried an offset that the loop has not.
     - fb comes from labon_pcount and labon_scount clocked by a pout made from the
       behavioural ring's phase.
     - The loop bench prints fb's and ref's edges at the detector in both runs.
   * - 54
     - The PFD bench drove both inputs from 60 ps pulses into a stand-in pump and read the UP
       width as the overlap (316.7 ps where the overlap is 274.5 ps at ss and -40 C).
     - The reset-overlap row measured on the wrong inputs as the wrong quantity.
     - ref through labon_refbuf, fb through labon_pcount and labon_scount, labon_cp on its own
       bias as the load; the overlap read as the time both UP and DN are above vdd/2.
     - ``pfd_reset``, ``pfd_window_lead``, ``pfd_window_quiet`` and ``pfd_edge_match`` at both
       temperature ends at tt, ss and ff.
