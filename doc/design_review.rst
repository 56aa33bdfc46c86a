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
       0 and 100 C, ``match_minus_vref_mv``. The crossings outside CI are in
       doc/crossings.md (``make crossings``).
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
     - ``make predict-margin``, 30 samples at ss_cold, sf_hot and ff_hot
       (doc/predict_margin.md). The model's random run is not built yet and
       is listed in signoff/pending.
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
     - every bench prints ``sim_points`` and ``cpu_s``. The search bench
       took 10.6 CPU minutes at tt with KLU.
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
     - No change to the plan. Both rows still run on the schematic slice,
       because the drawn slice does not yet work in the macro.
     - ml_slice is drawn and signs off alone (signoff/ml_slice.toml). The
       macro configuration still runs the schematic slice, which is listed
       in signoff/pending.
   * - R9
     - The offset budget rested on common centroid and left out the latch.
     - moderate
     - Input pair in ABBA, now 2.0 um2 per side after the power trim (F3), latch NMOS 0.51 um2 each.
     - offset bench, 30 samples on the schematic. ``make latch-referral``
       moved the offset by 1.76 mV for 10 mV on one latch gate.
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

The review of the first cut added the cases F1 to F6. Figures in this part
come from the schematic slice bench (``signoff sim`` of the slice bench at
the corner named) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - While RST is high every TRIP is high, and PREDICT was still high from
       the last search, so every predict latch was set and cleared only if
       PREDICT fell before RST. At ss_cold and 0 C PREDICT reached 10% of VDD
       42 ps after RST fell, and 60 fF more on PREDICT gave 46 of 64
       decisions.
     - serious
     - The predict latch is cleared by PREDICT low, so set and clear never
       meet. timing_gen clears PREDICT from the reset pulse, one stage ahead
       of RST.
     - Row ``predict_clear`` (``slice.predict_clear_ps``, at least 100 ps)
       at every corner and at 0 and 100 C. Recorded run: ss_cold, 0 C, with
       100 fF added on PREDICT, 64 of 64 decisions and PREDICT low 250 ps
       before RST falls.
   * - F2
     - At ss_cold SAE waits for PREDICT, which came 0.9 to 1.0 ns after CLK
       fell. 45% CLK duty gave 2.004 ns, and a replica source 3 sigma weak
       added about 0.19 ns.
     - moderate
     - Precharge starts two stages sooner (PRE from the reset pulse), the
       strobe path was resized and the replica's extra load reduced from
       10 to 7 fF. The sense amplifier's input load on ML fell with its
       smaller input pair.
     - Row ``eval_delay`` at every corner. Recorded run: ss_cold, 0 C, 45%
       duty, with the replica's source gates 11 mV weak and its trip
       inverter 10 mV (NMOS) and 33 mV (PMOS) late, 1.89 ns and 64 of 64
       decisions, on the schematic slice. The drawn slice first gave
       2.035 ns at 45% duty. A wider PRE driver and SAE from the strobe in
       two stages then gave 1.782 ns at 45% duty
       (``make crossings-drawn``) and 1.958 ns with the same weak replica,
       on the drawn slice at ss_cold and 0 C, 64 of 64 decisions each
       (doc/notes/eval_delay_duty.md). The duty range is 45% to 55%.
   * - F3
     - Power had 30 uW of margin and the search keys toggled 7.3 bits a
       search.
     - moderate
     - The search keys toggle 8.6 bits a search. The input pair is 2.0 um2
       a side, the compensation devices and the local SAE buffer were
       scaled with it, the line reset device is 2.5 um, and ml_bias runs at
       about two thirds of its former current. With the drawn slice the
       power rose to 3.06 mW; the sense amplifier's reset devices M7 to M10
       went to the minimum width and its SAE buffer was shrunk with them,
       which brought it back under 3 mW (doc/notes/power_drawn.md). The
       revised timing_gen of G4 and G9 added 37 uW (2.993 mW). Not
       solved to the 2.5 mW asked for on the schematic: the margin under
       the 3 mW row is that of the drawn slice.
     - Row ``power`` at tt (``search.power_mw``, ``search.key_toggles_avg``).
   * - F4
     - Lines started charging 0.9 ns after CLK rose at tt and 100 C and a
       cut line cost about 93% of a matched line.
     - moderate
     - Precharge starts at 0.74 ns (tt, 27 C) and PREDICT follows the
       replica's trip by 0.25 ns instead of 0.5 ns. The cut line still
       costs 99% of a matched line, because a matched line holds about two
       thirds of its charge at PREDICT and the predict margin under
       mismatch (five sigma, 275 mV at ss_cold) leaves no room to strobe
       earlier. Not solved.
     - ``make energy`` (doc/energy.md), on the schematic.
   * - F5
     - ``decisions_correct`` sampled MATCH 4 ns after CLK fell, after the
       encoder had registered it. The predict-margin limit rested on an
       assumed 20 mV, and the logs held no CPU time.
     - moderate
     - Each decision is judged at the next rising CLK edge less the
       dfxtp_1 setup (0.36 ns). The limit is five sigma of the matched
       margin's spread from ``make predict-margin`` (280 mV). Every bench
       prints ``cpu_s`` from the run's own process times.
     - Rows ``slice_decisions`` and ``predict_match_margin``,
       doc/predict_margin.md.
   * - F6
     - A clean-clone CI run took 41 to 46 minutes on 8 cores.
     - moderate
     - KLU in every deck. The time steps stay, because coarser steps moved
       the slice figures by up to 2.8 mV. The layout fault is caught by LVS
       in the slice's own configuration. The array fault is aimed at the
       miss_peak row (five slice runs, one a corner) instead of
       slice_decisions (ten), and the model bench is split so that the model
       fault reruns only the block runs and the random tables. The model
       bench now runs its transistor search beside its block runs, and the
       array fault is aimed at slice_decisions_typical, one slice run at
       tt. The clean-clone CI run of commit d7caa4f took 28 minutes, and
       its ngspice runs used 85 minutes of CPU by their ``cpu_s``. With
       the slice bench's eight searches the run of commit 87561ee took
       37 minutes and 107 minutes of ngspice CPU, back over 35 minutes of
       wall time.
     - The CI time and the summed ngspice CPU time in the README, from the
       clean-clone run.

The review of the drawn-slice revision added the cases G1 to G9. Figures in
this part come from the slice bench with the drawn slice, extracted, unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The predict latch sees TRIP, which lags a rising line, so the margin
       that counts is the line level at which its own TRIP falls. At
       ss_cold that dynamic margin had a mean of 258 mV and a sigma of
       51 mV over 30 samples of the drawn slice, 4.7 mV at mean minus five
       sigma.
     - serious
     - The RST driver's PMOS went from 8 to 16 um (the fix of G3). The
       replica's TRIP then peaks higher during reset and falls later, and
       the dynamic margin is at least 332 mV at every corner and at 0 and
       100 C (ss_cold at 100 C), against 232 mV before. The mismatch run
       reads the margins at the strobe that follows the replica's trip, at
       ss 0 C, ss 100 C, sf_hot and ff_hot. Mean minus five sigma is 157,
       161, 231 and 297 mV there (doc/predict_margin.md, commit 14476a4). Four
       later strobes tried before met the row and lost the power row
       (doc/notes/strobe_margin.md).
     - Row ``dynamic_margin`` (``slice.dynamic_margin_mv``, at least
       288 mV, five sigma of the run's largest spread plus 50 mV) at every
       corner and at 0 and 100 C.
   * - G2
     - The sense amplifier compares a matched line with VREF, and the
       heaviest matched line stood only 265 mV above VREF at SAE at ss and
       100 C, while mismatch moves the strobe.
     - serious
     - The SAE NAND's pull-down went from 3 to 1 um, so SAE rises about
       0.1 ns later at the slow corner, where it follows the strobe. The
       matched line stands 298 mV above VREF at ss and 100 C (209 mV
       before), and power at tt fell by 8 uW (doc/notes/strobe_margin.md).
     - Row ``match_minus_vref`` (at least 263 mV, five sigma of the
       mismatch run's largest spread plus five sigma of the offset) at
       every corner and at 0 and 100 C.
   * - G3
     - MTR forces TRIP high during RST, so the strobe's arming could not see
       a replica line that RST left high.
     - serious
     - The RST driver's PMOS is 16 um instead of 8 um, so the replica line
       empties sooner. The margin is at least 171.7 ps (ff_hot at 0 C). It
       costs 0.17 ns of eval_delay at ss 0 C and 45% duty, which the sense
       amplifier held off on cut lines (G5) had freed, and 88 uW at tt.
       Two self-timed resets from the replica's TRIP lost eval_delay or
       power (doc/notes/replica_reset.md). The replica's TRIP carries its
       3 fF wire estimate.
     - Row ``replica_reset`` (``slice.replica_reset_ps``, at least 100 ps)
       at every corner and at 0 and 100 C.
   * - G4
     - The datasheet promised 47% to 55% duty while CI ran 50% only. With
       45% duty at ss_cold and 0 C eval_delay was 2.035 ns.
     - serious
     - The PRE driver was widened, which turns the sources on as RST lets
       go, and SAE comes from the strobe in two stages instead of four.
       The slice bench searches at 45% and 55% duty beside its 50%
       searches, and MATCH of the west stack carries 18 fF more for its
       run across the array. At ss_cold and 0 C the 45% case gave
       1.958 ns in the slice bench then (1.944 ns now). With the replica's
       devices three sigma weak and with wire resistance it went over
       2.0 ns on that circuit (recorded runs,
       doc/notes/eval_delay_duty.md). Metal joins on the sense path were
       drawn and measured slower than li (doc/notes/offset_mean.md).
     - Rows ``eval_delay_45`` and ``eval_delay_55`` (at most 2.0 ns) at
       every corner and at 0 and 100 C; every slice row is judged over the
       eight searches. ``make crossings`` holds both at the crossings.
   * - G5
     - The power row leaves out the encoder, about 0.18 to 0.26 mW.
     - serious
     - Not solved. A line that the predict latch has cut no longer fires
       its sense amplifier, and its MATCH is written low at SAE, which took
       0.45 mW off the search bench (2.986 to 2.540 mW at tt). The wider
       RST driver of G3 added 88 uW back. With the routed encoder
       (0.293 mW at tt with the search table's MATCH activity) the IP draws
       2.92 mW. A smaller bias reference and an encoder with one reset flag
       were tried and not kept (doc/notes/power_drawn.md). With every key
       the complement of the one before the IP draws 2.990 mW
       (``make search-complement``, recorded there).
     - Row ``ip_power`` (``flow.ip_power_mw``, the search deck's power
       plus the encoder's, at most 2.7 mW), in signoff/pending.
   * - G6
     - The input pair is routed asymmetrically and the drawn slice's mean
       offset is +9.7 mV.
     - moderate
     - Not solved. Most of the mean is kickback in the circuit (+8.9 mV on
       the schematic). Three mirrored drawings with larger compensation
       devices met the mean and raised the sigma to 7.7 to 7.9 mV, so none
       was kept (doc/notes/offset_mean.md).
     - Row ``offset_mean`` (mean of the 30 samples within 3 mV of zero),
       in signoff/pending: +8.14 mV on the redrawn slice.
   * - G7
     - The model is compared with the transistors at tt only, where SAE
       follows CLK, and its cut test leaves out the trip lag.
     - moderate
     - The model cuts a line against the level at which a rising line's
       TRIP falls, and writes a cut line's MATCH low as the circuit now
       does. ``make model-ss`` compares it with the transistors at ss_cold
       (6.21% delay error, 16 of 16 keys, schematic) and runs 10,000
       random searches there with the drawn slice's offset mean and sigma
       (0 missed and 0 false hits). The model's PREDICT comes about 80 ps
       late at both corners (doc/model.md).
     - Rows ``model_delay``, ``model_addresses``, ``model_missed_hits``
       and ``model_false_hits`` at tt; the ss_cold run is recorded, with no
       row.
   * - G8
     - A cut line costs 0.99 of a matched line, and nothing compares the
       technique with a conventional precharge.
     - moderate
     - Not solved. ``make energy-compare`` runs the same stimulus on the
       same array and sense amplifiers with a conventional precharge-high
       controller. A cut line costs 1.001 of a matched line in its
       controller and 1.008 with its own sense amplifier, against 0.75, and
       the conventional design drew 8.14 pJ a search against 9.44 pJ for
       the part of the macro that the bench covers (doc/energy.md).
     - Recorded run, with no row.
   * - G9
     - PREDICT rose again as a runt when the reset pulse ended, to 0.75 V at
       ss_cold and 0 C with 45% duty, while every line was empty with its
       TRIP high. A slightly larger runt sets every predict latch and every
       key misses.
     - serious
     - The pulse clears the arm latch and the strobe s1 directly inside
       timing_gen (doc/notes/predict_runt.md).
     - Row ``predict_runt`` (``slice.predict_runt_pct``, at most 10% of
       VDD) at every corner and at 0 and 100 C, and row ``predict_runt``
       of the mismatch run (``make predict-margin-drawn``), which reads
       the margins at the strobe that follows the replica's trip.
   * - G10
     - The documents said MATCH survives a write slot, gave the offset
       without its drive, and implied the 45% delay holds under mismatch.
     - moderate
     - Stated plainly in the README and datasheet, with the timing table
       refilled.
     - No row.
