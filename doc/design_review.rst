Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. A second set of cases came later from reading the
plan and the specification. Each case below is a failing case that was
worked through by hand. The last column names the run in this repository that
covers it, or says plainly that the covering part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RST ended on a fixed delay meant to trail the search lines. At ss_cold
       PREDICT came after SAE and a 16-bit match was read as a miss.
     - serious
     - RST only empties the lines (about 0.3 ns at tt) and precharge starts
       right after it. SAE is the later of CLK falling and the replica's
       predict strobe, so a slow corner costs delay and not a wrong answer.
     - slice bench at every corner with KEY 0.3 ns after CLK, eval_delay at
       0 and 100 C, ``match_minus_vref_mv``. The crossings outside CI have
       not been run yet.
   * - R2
     - A one-bit miss settles near 0.25 V against a trip point that falls to
       about 0.36 V at fast and hot, and a boosted wrong call gave a false
       hit.
     - serious
     - No boost. Sources give two thirds of a replica stack's current, and
       the trip inverter sits near 0.6 V (0.50 V at sf_hot).
     - slice bench prints ``predict_miss_margin_mv`` for the one-bit miss on
       column 15 at every corner.
   * - R3
     - The predict margin was a fixed gate delay, and trip and source
       mismatch could make a no-wildcard line never hit.
     - serious
     - Trip NMOS and each source unit are 1 um2. The replica carries about
       25% more load than the heaviest line, so the margin is in volts.
     - not built yet: the 30-sample predict-margin target at ss_cold and
       sf_hot, and the model's random run. Listed in signoff/pending.
   * - R4
     - An offset search that redraws mismatch at each step reads about 0.6
       of the true sigma.
     - serious
     - The offset bench searches by ``alter`` inside one run, so one draw is
       judged.
     - tests/offset.test: +10 mV and -10 mV in series read back with
       mismatch off, and one sample measured twice agrees within one step.
   * - R5
     - The search bench was estimated at 18 to 36 CPU minutes a corner.
     - serious
     - Writes in 2.5 ns slots with CLK held, a 100 ps print step and no
       small TMAX, faults aimed at the slice bench. Each deck prints its
       point count and ngspice's analysis time.
     - search and slice logs (``sim_points`` and ``rusage``). One search
       run still takes over 15 minutes with four runs sharing the machine,
       so the case stays open in signoff/pending.
   * - R6
     - Nothing cleared the predict latches, and a replica latch could hold
       PREDICT high from power-up.
     - moderate
     - RST clears every predict latch and forces PREDICT low. The replica
       slice's PREDICT pin is tied low. The predict strobe also needs the
       replica's trip output seen high after RST before it can fire.
     - slice bench (line W goes match, one-bit miss, match) and search bench
       from power-up.
   * - R7
     - PRE switching 17 sources at once kicked VBP by about 0.3 V.
     - moderate
     - 1.2 pF of MIM capacitance from VBP to VDD.
     - slice bench prints ``vbp_excursion_mv`` and ``miss_peak_v`` at every
       corner.
   * - R8
     - One of the two extracted-slice rows seemed judged on the schematic.
     - moderate
     - No change to the plan. The slice is not drawn yet, so both rows run
       on the schematic for now.
     - not built yet: layout of ml_slice. Listed in signoff/pending.
   * - R9
     - The offset budget rested on common centroid and left out the latch.
     - moderate
     - Input pair 4.0 um2 per side in ABBA, latch NMOS 0.51 um2 each.
     - offset bench, 30 samples on the schematic. The latch referral-gain
       run is not done yet.
   * - R10
     - MATCH drove only the digital bridge.
     - minor
     - Every MATCH carries 11.7 fF (a dfxtp_1 D pin and 10 fF of wire).
     - slice and search benches.
   * - R11
     - The energy table left out the SAE net and the 17th slice.
     - minor
     - timing_gen has its own supply pin (VDDT).
     - search bench prints ``power_mw`` and ``power_timing_mw``.
   * - S1
     - At fast corners a late key leaves a line that missed the last key on
       many bits near 0 V when precharge starts, and PREDICT could cut it
       although it matches.
     - serious
     - The replica carries about 25% more load than the heaviest line, and
       PREDICT follows the replica's trip by a delay that RST empties.
     - slice bench, line 15 goes from a 16-bit miss to a match in search 3.
       Row ``predict_match_margin`` of the project's configuration, at every
       corner and at 0 and 100 C.
   * - S2
     - The search bench wrote each row once from power-up, so a cell that
       cannot be flipped would pass.
     - serious
     - The search bench writes the complement of the table first, then the
       table, and compares all 512 storage nodes.
     - Row ``write_all_bits`` of the project's configuration
       (``search.bits_correct``) at every corner.
