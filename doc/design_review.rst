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
     - The filter values are in ``labon_lpf`` and the transistor loop at tt uses them. The
       model rows at every corner and the gain sweep against a hand value need the model,
       which is not built yet (pending).
   * - 2
     - A beta multiplier's current goes as 1/(mu R^2). At ss Icp rises about 1.15 and R2
       about 1.21, so Icp R2 rises about 1.35 and the margin falls to 46 degrees.
     - Blocks phase_margin at ss.
     - ib_cp is a fraction of vdd across a res_high_po drawn like R2, so Icp R2 holds over
       temperature and resistor corner.
     - The bias bench prints ``icp_r2_v`` at every corner against a 10 % band around tt
       (project row ``icp_r2``). The model's margin at ss is pending with the model.
   * - 3
     - The binary search kept a bit on a count above 32 and ended up to a whole step above
       the target, never counting its final band. At tt, N = 14, it ended in band 3 with
       cal_fail while band 4 held 700 MHz at 0.90 V.
     - Blocks lock_time, the lock rows and logic_bench.
     - A fourth count on the neighbour across the target keeps the band whose count is
       nearer 32. cal_fail only for code 0 below 32, code 7 above 32, or 300 cycles without
       lock. Bands are at most 13 % apart and overlap by 40 %.
     - The band spacing and overlap are printed by the osc bench. The logic-bench cases with
       each corner's tuning table belong to the logic, which is not built yet (pending).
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
     - The transistor loop bench releases div_rst with the reference still low and sends the
       first reference edge after the first fb edge, so no long UP pulse occurs. The close
       step as the logic drives it is pending with the logic.
   * - 6
     - labon_bias had one ib_buf output shared by three buffers and none for the tap load.
     - Blocks duty_after_trim and the lock rows as written.
     - One bias output for each consumer; labon_tapload has its own ib port.
     - The bias bench prints every output current at every corner. The quad bench with its
       four tap loads is not built yet (pending).
   * - 7
     - With the reference stopped, DN stayed high, vctrl fell to the band floor and the clocks
       ran 10 % slow while locked stayed 1.
     - Degrades margin and gives a false lock report.
     - A watchdog clocked by fb clears locked and ready, sets lol and ref_lost, and holds
       vctrl at vmid after 4 fb edges with no toggle from the ref domain.
     - Logic-bench case with the reference stopped for 2 us, pending with the logic.
   * - 8
     - The count was read while the fb side could still be counting, and at the 31 to 32 step
       six bits change at once. In lock the fb edge sits on the gate edge, so a check for
       exactly 32 can set lol while locked.
     - Degrades margin; false cal_fail and false lol.
     - The fb side freezes its count and toggles done, read after a two-flop synchroniser;
       the window opens and closes on falling ref edges; the lock check accepts 32 +- 1.
     - Logic-bench cases sweeping the fb phase across the gate edges, pending with the logic.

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
     - Still open. The drift bench (row ``band_drift``) chooses the band at each of the four
       ends of the temperature and supply ranges and at the corner's own point, freezes it,
       and measures the reach left at all the others for targets from 600 to 800 MHz. At tt
       the least margin is -15.4 % (schematic), so the case holds and the row stands in
       ``signoff/pending``.
   * - 10
     - The end-code rule sets cal_fail on targets the end band can reach. At ff band 7 runs
       near 614 MHz at vmid, so N = 12 counts 32.7 and reads 33 in most starts; code 7
       "still counts above 32" and the search fails though the band covers 600 MHz.
     - A healthy part can report cal_fail, depending on the start phase.
     - At an end code, cal_fail is set only when the count is more than 2 away from 32;
       otherwise that code is kept and the loop is closed. Both ends are tested over several
       start phases.
     - Not built yet. The rule is part of the logic's description in ``signoff/pending``
       and its logic-bench cases come with the logic.
   * - 11
     - The search starts 640 ns after reset, but nothing bounds the bias settling. A bias
       that needs 2 us leaves the ring 25 % slow during the first count, the search moves
       the wrong way and a healthy part times out with cal_fail.
     - A healthy part can report cal_fail.
     - labon_bias has a settling limit of 500 ns from en to every output within 1 %, under
       the sequencer's 32-cycle (640 ns) start wait.
     - Bias bench row ``bias_settling`` at tt, ss and ff, each at -40 C and 125 C (worst
       443 ns, schematic). The model's lock time with the start wait included comes with
       the model.
