Design review of the plan
=========================

The plan was read against the specification before any circuit was drawn, by reviewers who worked
concrete cases by hand and reported only faults they could show. A second reading added two more
cases (S1 and S2). Each finding below was fixed in the plan or in the design. The last column names
the test or run that covers it, and says where that test belongs to a part that is not built yet;
those items stay on the pending list (signoff/pending) until they are. The same reading of the first
loop on transistors gave R11 to R17, in the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Sixteen equal-Hz bands with an 8-bit fine DAC span at most 2.44 : 1, while the slow and fast
       corners together need about 2.9 : 1. The low bands step 8 to 10 % against a 9.7 % fine range,
       so band 0 and band 1 leave a hole and overlap stays under 20 % up to band 4.
     - high
     - 32 bands, each band step at most half the fine range (overlap of 50 % or more), FINE widened to
       9 bits with a range of at least 12 % of f. The span is re-derived from the measured ss/ff
       speed ratio.
     - DCO bench (``dco`` in the sign-off configuration): overlap of every adjacent pair and the span
       at every corner. The corner crossings are a recorded make target, pending.
   * - R2
     - One fixed fine unit can't give a 1 % step at the lowest trimmed current and a 1.5-window sweep
       at the highest. At ss, N = 17 split 7 + 10, the i = 7 window is 0.62 I_min wide against a
       0.31 I_min sweep, and a linear 4-bit coarse part leaves gaps below code 9.
     - high
     - The fine part is a multiplying DAC of the selected coarse current (32 steps of 1 %), and the
       coarse levels are chosen by the logic from a linear 8-bit DAC so that they lie at most 6 %
       apart over at least 6 : 1.
     - Unit test of the code map over every window, corner, trip level at 3 sigma and IREF at 0.97
       and 1.03 (tests/test_fdcc_dac.py, ``pytest -k dac_code_map``). The divider bench
       (``divider`` in the sign-off) trims and counts the four extreme splits with both seeds at
       every corner. The DAC bench (``fdcc_dac``) prints the fine steps, coarse gaps, reach and range
       of both DACs with the seeds.
   * - R3
     - With two devices setting each trip level, sigma is about 28 mV, 19 % of a 0.15 V hysteresis.
       A second trigger 60 mV outside the first is only 2.1 sigma, and at 0.70 V both windows don't
       fit between VTn and VDD - VTp.
     - high
     - One over-charging Schmitt trigger whose output the DFF samples on the next CK edge, so the
       over-charge always precedes the output change. Threshold devices are four repeated instances
       (about 14 mV sigma). The DAC range covers the trip levels at 3 sigma.
     - FDCC bench (hysteresis and trip levels at each corner). ``make divider-offsets`` trims and
       counts 7 + 10 and 10 + 7 at ss and ff with both trip levels moved 3 sigma up and then down
       (doc/divider.md).
   * - R4
     - At ff, 32 stages span 176 ps against a 286 ps period at N = 14, so no snapshot holds a whole
       high run and a whole low run, and after the FLL the sampling phase walks only 0.36 period in
       64 snapshots.
     - high
     - 48 stages (264 ps at ff). Snapshots are taken 8 FINE codes away from the FLL code so the phase
       walks about three periods, only whole runs are averaged, and fewer than 8 of either polarity
       is a FAIL.
     - TDC bench (span at every corner). Logic bench case ``zero_residual_ff_14`` (the DCO exactly
       at 14 x REF at the FLL code at ff, G within 5 % and T_dco / t_inv within 2 % of the plant's).
       The transistor snapshot test at ff for N = 14 and 20 is pending.
   * - R5
     - A binary band search at mid FINE keeps the band whose middle lies below the target, up to 0.75
       of a fine range away, so a third of targets rail FINE and restart forever. Even the nearer
       band can leave the locked code 1.3 % from a rail, which about 9 mV of supply drift undoes.
     - high
     - Count the neighbouring band too and keep the nearer. With 50 % overlap the locked code sits in
       the middle half of FINE. The datasheet states the drift that lock survives, and beyond it the
       loop re-acquires with the output gated.
     - Logic bench cases ``band_gap_1`` to ``band_gap_16`` (the nearer band kept to 15.6 MHz, FINE in
       the middle half at every step). The model run with supply and temperature drift after lock is
       pending.
   * - R6
     - A 0.3 T_dco step with a damping near 1.2 needs about 40 cycles to settle, and a 64-cycle lock
       count asserts near cycle 70, so the 40-cycle transistor loop could never report lock and left
       no settled stretch for the spur.
     - high
     - LOCK_COUNT is a register (default 64, 16 in the loop deck), the step is 0.15 T_dco, lock means
       the RTL lock output high by cycle 40 and held, N cycles in every FB period and the last error
       within 2 codes. The spur is taken from cycles 24 to 40.
     - Loop bench at tt, ss and ff (rows ``lock_typical`` and ``lock_corners``). Logic bench cases
       ``lock_after_step_*`` (LOCKED within 24 REF cycles of a 0.15 T_dco step, both directions,
       every corner). The model bench (``model``) runs the settling start at each corner with the
       logic's G and with G set for 5.6 and 10.4 MHz, both start signs, and prints the lock cycle of
       each (doc/model.md).
   * - R7
     - Kit flip-flops as TDC samplers bring their extracted parasitics (about 7,000 nodes) and cost
       40 to 55 CPU minutes a corner. Replaying the trim search on transistors in CI would need about
       28 CPU hours.
     - high
     - Hand-written samplers and lean hand-written logic inside every block. Each bench logs its CPU
       time. The divider margin comes from one staircase run a modulus, and the 20 seeds and the trim
       replay are recorded make targets.
     - Loop bench prints ``cpu_s`` and milliseconds per step for each deck. The divider bench trims
       from one probe staircase and one or two checks a split, and prints its CPU.
       ``make divider-splits`` runs all sixteen splits outside CI.
   * - R8
     - Trimming against N = i + k alone can't tell which DAC to move (at ss, 17 wanted as 7 + 10 passes
       as 8 + 9), and 36 readings with a retry per DAC push the cold start to 11.6 us.
     - medium
     - The FDCC's gated step counter reports the length of each phase, so ICHG and IDIS are trimmed
       against their own targets at the same time, in about 14 readings.
     - FDCC bench reads I_COUNT and K_COUNT. Logic bench case ``wrong_window`` (locked at 8 + 9 at ss,
       then 7 + 10 written: every phase 7 and 10 after re-lock) and the cold-start cases at every split.
       The model's cold start is pending.
   * - R9
     - No count had a timeout (with IREF absent FB never toggles and TRIM hangs), the window retry had
       no limit, a one-period count jump needs a counter that is off after start-up, and writing
       N = 14 over a stale i = 10 gives k = 4.
     - medium
     - Every count has a timeout and every retry a limit, ending in FAIL with a cause. Loss of lock
       on a TDC jump of over half a DCO period. N and its split are written together and refused
       unless 7 <= i, k <= 10 and i + k = N.
     - Logic bench cases ``iref_absent`` (FAIL 5), ``window_beyond_dac_*`` (FAIL 6),
       ``refused_n_alone`` and ``refused_split_6_8``, ``tdc_jump`` and ``fdcc_miscount`` (output gated,
       re-acquired). Every FAIL cause is reached in the RTL testbench of the whole logic.
   * - R10
     - Small budget errors (fine-DAC jitter 0.9 ps, TDC 1.0 ps, total 1.8 ps; a +-1-code cycle is
       -40 dBc; the spine takes about 4.1 mW), and RST emptying C1 into an undefined phase made the
       first FB period differ from the rest.
     - low
     - Budgets corrected. RST leaves the FDCC at the start of a charge phase, so the first period is
       a normal one.
     - FDCC bench prints the first period after RST, and the loop bench's transistor run counts CK
       cycles from the RST release. The logic bench checks the first TDC word in TRACK (within 2 codes
       of the set point) and the first phases after ALIGN. The model bench prints the jitter budget by
       source at every corner, with the fine DAC's term at the measured step of the lock code
       (``jitter`` row at ss).
   * - S1
     - Counting CKL/4 over 128 REF cycles resolves 7.8 MHz, so the FLL code can be nearly 7.8 MHz off.
       At N = 14 an 8-code offset is only 6.6 MHz, so the DCO can sit exactly at 14 x REF during the
       snapshots. At ff one period is 52 stages, longer than the chain, so one polarity gets no run and
       the sequencer fails, depending on the starting phase.
     - high
     - The band search must place the TDCNORM offset from the measured K_dco at 20 MHz or more, so at
       least 12 MHz (three periods over the snapshots) remains after the worst FLL error, and the logic
       bench needs a case with that error.
     - The TDCNORM offset is 21 MHz from the measured K_dco (RTL testbench of the calibration), and
       logic bench case ``zero_residual_ff_14`` covers the worst residual.
   * - S2
     - With a 6 : 1 DAC, trim meets phases far longer than 15 cycles. A wrapping 4-bit count reads a
       23-cycle phase as 7, its neighbours as 8 and 6, so trim finds believable edges and centres on
       the wrong window.
     - high
     - Both phase counters in the FDCC saturate at 15 until the phase ends. The model and the trim
       logic must assume the same.
     - FDCC bench prints ``saturated_count`` at the lowest useful ICHG code, held to 15 at every
       corner by the row ``fdcc_count_saturates``. The plant model saturates both counts
       (tests/test_plant.py), and the trim testbench runs against a count that saturates at 15.

Review of the first loop
========================

The first closed loop on transistors was read from its netlists, benches and sign-off configuration,
again by hand calculation, and each finding was checked against the files.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The lock figure could not fail. The settling run started on the set point, and the 0.15 T_dco
       step (4.3 codes at tt, 3.2 at ss) stayed inside the lock tolerance of 4, so lock asserted at
       cycle 17 whatever the loop did. Only the 40th error was checked, the divider was an ideal /20
       with a fixed delay, and K_dco entered as its magnitude.
     - high
     - The settling run starts 15 TDC codes off the set point with FINE about 17 codes from the lock
       code, the sign alternating by corner. Lock must be earned, and ``locked`` needs the error within
       2 codes over the last 8 cycles. The divider takes N, its split and its CK-to-FB delays from the
       FDCC trim at the corner, and K_dco keeps its sign. With the tracking gains the loop cannot pull
       such a start in within 40 cycles, so the loop filter runs an acquisition gear until lock.
     - Loop bench at tt, ss and ff (``lock_corners``). Unit tests of the lock decision, the sign
       check and the count from the RST release (tests/test_loop.py, tests/test_measure.py). The
       tracking gains alone were run as the case that must fail (doc/notes/loop-acquisition.md).
       ``make loop-splits`` at N = 14, 17 (both splits) and 20 at every corner, all twelve locked
       (doc/loop-splits.md).
   * - R12
     - FDCC DAC devices in weak inversion as single binary instances: with 20 mV sigma a weight moves
       30 to 40 %, the fine step can reverse and a narrow window can hold no code near its centre.
     - high
     - DACs rebuilt from repeated 1-fin, 350 nm unit sinks at a gm/ID of about 8 /V, thermometer
       legs for the top coarse bits and the fine bits, and repeated mirror instances
       (doc/notes/fdcc-dac-matching.md). The seeds still give fine steps of 0.35 to 5.1 % and coarse
       gaps up to 17.6 %, because at 0.665 V the unit sinks can't run further above threshold.
     - DAC bench (``fdcc_dac``) at every corner with both seeds, and the divider bench (``divider``)
       at every corner with both seeds. The third design (R30, R32 to R38) takes every code-dependent
       ratio from resistors.
   * - R13
     - The FDCC trim was one probe and a straight-line step, the margin was extrapolated from one
       staircase, and the window drifts about 3 % for 12 mV of supply after trim.
     - high
     - The logic trims from the measured count edges (coarse code, both fine edges, centre). The
       divider bench trims the same way and counts at 0.97, 1.00 and 1.03 IREF, with a drift run.
     - The trim logic is covered by the RTL trim testbench and the logic bench. The divider bench
       runs the logic's own search (tests/test_trim_search.py checks it against the RTL) on measured
       windows and counts at 0.97, 1.00 and 1.03 IREF at every corner and seed. ``make divider-drift``
       at tt, 10 + 10: every period counted right over ±50 mV of supply and −40 to 125 °C after a trim
       at 0.70 V and 25 °C (doc/divider.md).
   * - R14
     - Fine DAC single steps at the carries reach 2.5 MHz (tt) and 3.1 MHz (ss) where the loop sits,
       about -36 dBc for a one-code limit cycle.
     - high
     - Single-code steps of at most 2 MHz with no reversal over the middle half, measured code by
       code, and the spur run on the worst carry.
     - DCO bench rows ``dco_fine_step`` and ``dco_fine_reversals``: every carry into a multiple of
       16 over FINE 128 to 384, code by code, with both seeds at every corner. The loop bench's spur
       run sits on the worst carry it measures at its corner (doc/notes/loop-spur.md), and its
       settling run reads a measured code table around the lock code.
   * - R15
     - The TDC's sampling window is delayed 388 to 679 ps after REF by four slow inverters, which is
       jitter and supply sensitivity in the reference path outside the budget.
     - medium
     - The TDC bench measures the window's jitter and supply sensitivity, and the model carries them.
     - TDC bench (``window_white_ps``, ``window_flicker_ps``, ``supply_ps_per_mv``, estimates from
       ``.noise`` along the window's edges and two supply runs) and the model bench's budget, which
       takes the same figures with a stated 1 mV rms supply allowance.
   * - R16
     - The prescaler bench was not in the sign-off, so the /4 and /8 counts the band search needs were
       never checked at a corner.
     - medium
     - The prescaler bench joined the sign-off, driven by the DCO at both ends of its range.
     - Rows ``prescaler_div4``, ``prescaler_div8``, ``prescaler_idle`` and
       ``prescaler_top_frequency`` at tt, ss and ff.
   * - R17
     - The transistor run counted DCO cycles from the first FB rising edge, so the first period after
       RST was never checked in the loop, and the step counter was off in the loop's power figure.
     - low
     - The transistor run counts from the RST release and checks every period's split. The step
       counter runs only in TRIM, so the locked loop's power is right with it off. Each loop figure
       names its run.
     - Loop bench figures ``first_period_cycles``, ``count_errors`` and ``split_errors``.

Review of the start-up logic and the FDCC margins
=================================================

The landing with the start-up logic, the acquiring loop, the rebuilt FDCC DACs and the divider bench
was read from the netlists, the benches, the RTL and the plant model. One finding came from a trial
synthesis with timing analysis, one from an added logic bench case and one from a noiseless copy of
the loop filter's arithmetic; the rest were worked by hand. A last reading of the changes to the plan
gave R28 to R31.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - The set point in the middle of a TDC code gives a dead zone of a whole code, and the loop idles
       in a cycle of about 32 REF cycles (9 to 12 ps peak to peak, −24 to −29 dBc near 8 MHz) that
       the 4-cycle spur run, forced onto a carry, cannot see.
     - high
     - Set point on a code edge with a dither of the whole P + I sum (R28), chosen on the model, and
       idle tones read from records of at least 2000 REF cycles.
     - Model bench row ``idle_tone`` (16 FINE fractions, 4096 REF cycles after 1024, noise on and off,
       every corner), with the dead-zone set point as tests/cases/model_dead_zone.patch in
       tests/test_loop_model.py, which must fail it. The loop bench's spur run starts from the
       model's steady state and reads 8 REF cycles (tones at multiples of f_REF / 8), and prints the
       model's slower tones beside it; ``make spur-dead-zone`` runs the same figure on a dead-zone
       copy of the filter (doc/notes/loop-spur.md).
   * - R19
     - Under mismatch the divider bench predicted the trim path with the nominal code map, so a
       seed's large fine step beside an edge or a reach under 1 was invisible to it.
     - high
     - One seeded FDCC netlist for each sample, shared by the DAC bench and the divider bench, and the
       trim path predicted from that sample's own measured DAC table with the logic's own search.
     - Divider bench (``divider`` in the sign-off) at tt, ss and ff with both seeds; unit tests on
       typed DAC tables in tests/test_divider.py.
   * - R20
     - The divider bench had left the sign-off for CI time, so ``divider_margin`` and
       ``divider_count`` were judged nowhere in CI.
     - high
     - The bench was made cheaper and put back: a probe staircase, a second probe at the codes the
       first gave, and one check transient a split and sample, with IREF stepped 1.00, 0.97 and 1.03;
       the DAC table is read along the searches' paths (doc/notes/ci-time.md).
     - Rows ``divider_margin`` and ``divider_count`` at tt, ss and ff; the bench prints the CPU of
       every run.
   * - R21
     - The DCO fine DAC's carries into multiples of 64 balance one cell against six binary cells with
       fins added for 0.15 fF, so with doubled wire loads the largest step goes from 1.68 to 5.51 MHz.
     - medium
     - Every weight from one unit cell, or plate loads in proportion to the weight.
     - Open. Plate wiring in proportion to each cell's codes held the carries at 1× and 2× in hand
       runs, but gave the small cells' plates less than the specification's wire load (R53), so it was
       withdrawn. A design with 0.15 fF a code on every plate and a band plan centred again is not
       built, and the step at 2× stays on the pending list (``wire_load_doubling``).
   * - R22
     - The drift record claimed the whole temperature range, but the 3 % allowance is gone between 50
       and 85 °C and near +40 mV, and the 85 °C margin is worse than the 125 °C one.
     - medium
     - State the drift that keeps 3 %, with both seeds, and explain or remove the outlier.
     - ``make divider-drift`` (doc/divider.md).
   * - R23
     - The loop filter's half-cycle path (ones count, G multiply, α and β multiplies, sum, clamp,
       integrator) misses timing at the slow corner by about 2 ns; phase_align has the same shape.
     - high
     - Register the products of G with α and β, and update the integrator a cycle later (as built,
       with the changes of R39 and R40).
     - Timing trial at SS and FF with the 5 % derate (doc/notes/logic-timing-trial.md): −2.357 ns
       before, +0.288 ns after at SS. The flow's timing is pending (``flow``).
   * - R24
     - The count of re-acquisitions clears only on reset, so four clean re-locks over a chip's life
       end in FAIL, and the limit compares with ==.
     - medium
     - Clear the count after a long stretch in LOCKED, and compare with ≥.
     - Pending: logic repairs with their logic bench cases.
   * - R25
     - ALIGN slews FB by 16 TDC stages a REF cycle, 2.2 % (ff) to 3.8 % (ss) of frequency, which eats
       most of a trimmed code's low-side margin during the slew.
     - medium
     - A smaller slew or a margin check of the trim against it.
     - Divider bench case with CK moved by the ALIGN offset from the trim frequency (doc/divider.md).
       The logic repair and its bench case are pending.
   * - R26
     - At ff with N = 14 or 15 half a DCO period is 26 stages, more than the 24 the TDC shows from its
       set point, so only four saturated samples catch an FDCC slip.
     - medium
     - A jump threshold of min(P/2, 24 − LOCK_TOL), or a step into saturation counted as a jump.
     - Pending: logic repairs with their logic bench cases.
   * - R27
     - The logic bench's plant is kinder than the blocks: old FDCC windows, a nominal DAC map, a
       linear DCO, and an out_en check that is true by construction.
     - medium
     - Refit the plant from the block benches with a seeded DAC table and the measured FINE table,
       and check the gate from the plant's own view of CLKOUT.
     - Pending: plant refit (``plant_fdcc_windows`` on the pending list).
   * - R28
     - The set point on a code edge and a FINE dither are not alternatives: either alone leaves idle
       tones of −25 to −31 dBc; only both together clear −35 dBc (−37.7 dBc at ss).
     - high
     - Code-edge set point and a dither of the whole P + I sum, checked at the worst FINE fraction on
       records of at least 2000 REF cycles.
     - Model bench row ``idle_tone``; tests/cases/model_edge_only.patch and model_dither_only.patch
       in tests/test_loop_model.py must fail it where the model shows the miss (doc/model.md).
   * - R29
     - Near lock the TDC is a quantiser whose gain depends on the noise at its input, so bandwidth
       depends on noise as well as on G (9.9 to 11.7 MHz with a code-edge set point, 5.4 to 6.5 MHz
       mid-code).
     - high
     - The model carries the quantiser and the estimated noise and measures bandwidth and peaking at
       a stated small amplitude.
     - Model bench rows ``bandwidth`` and ``peaking`` at every corner, with noise on, at 1 and 3 TDC
       stages of REF modulation. No per-corner scale of α and β was needed (7.6 to 8.8 MHz).
   * - R30
     - Resistor-defined fine units lose their degeneration at the bottom of the 6 : 1 range, so at ss,
       −40 °C, low C1 a 1 % unit moves 22 to 32 % a sigma and 1 % steps reverse.
     - high
     - No fine unit carries a share of the coarse current: the fine code is a resistor tap voltage
       and the coarse code a resistor conductance, so no transistor sets a code-dependent ratio
       (doc/notes/fdcc-dac-matching.md). Every drop is IREF times one resistor kind.
     - DAC bench at the bottom and top codes at ss, −40 °C and 0.665 V with both seeds.
   * - R31
     - The FDCC's packets follow CK's duty, and CK comes through the DCO's CKL tap, whose single-fin
       first inverter moves the duty about 1.3 % a sigma and whose second stage drives 33 fins
       against the 12 it was sized for. The divider bench clocked the FDCC from a bench source.
     - high
     - CKL tap sized for its real load with a first stage of repeated instances; the divider bench
       clocks the FDCC through the seeded tap at its real load.
     - Tap bench (``make tap``): duty shift 0.28 % a sigma against 1.19 % at ss. The divider bench
       clocks the FDCC through the seeded tap. The loop at N = 19, ss failed on the old tap and
       locked on the new one (doc/loop-splits.md); the rest of ``make loop-splits`` was not run.

Review of the resistor-referenced DACs
======================================

The third design of the FDCC's current DACs (the fine code a tap of a resistor string on IREF, the
coarse code a switched resistor conductance, an OTA holding the tap across it) was read before it was
built, with the specification and the plan, by a reviewer who had no part in it. The reviewer worked
the cases in small ngspice decks of single devices and sketched loops, with the SS, TT and FF cards.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R32
     - A five-transistor OTA with a PMOS pair at the tap voltage cannot reach the sink's gate at the
       top code (0.44 to 0.50 V at ss). In a sketch its open-loop gain fell to about 1.1, the source
       sat 41 mV off the tap at coarse 34, and the fine sweep shrank from 1.37 to 1.13 (reach 0.87).
     - high
     - A two-stage, Miller-compensated OTA (PMOS-input stage into an NMOS common-source stage).
     - Built: a two-stage amplifier (16 + 16 input pair, second stage at the load's density, 10 fF
       with 15 kΩ). DAC bench at every corner and the ss, −40 °C crossing (doc/notes/fdcc-dac-matching.md).
   * - R33
     - The offset budget fails on the plan's own numbers: steps stay under 1.5 % only for an offset
       above −22.5 mV and reach stays above 1 only below +26 mV, while 8 repeated input and load
       devices give about 12 mV a sigma (1.79 % and 0.98 at 3 sigma).
     - high
     - About 5 mV a sigma: many more repeated instances on the pair and the load, a long load.
     - Partly: 16 + 16 pair and load instances give about 9 mV a sigma, not 5 mV. Both seeds meet
       every DAC row at tt, ss and ff (DAC bench); more seeds are a make target.
   * - R34
     - Off switches leak. With Ron / R of 1 % the coarse switches take about 1000 fins a DAC, and at
       coarse 34 the 884 off fins leak 1.3 µA at ss, 125 °C (+8 % of the bottom current) and 2.9 µA
       at the fast, hot crossing with slow passives (+19 %).
     - high
     - Ron / R is a common gain, so small switches: one 42 nm fin on bit 0 and repeated 8-fin
       instances above it (0.15 to 0.35 µA of leakage).
     - Built: 42 nm switches, one fin a weight unit (255 fins a DAC), above the resistors. The fast,
       hot crossing with slow passives is not run.
   * - R35
     - The output mirrors are no common gain, because at the bottom code they sit in weak inversion.
       With +30 mV on the charge output at ss, −40 °C the mirror ratio is 2.18 at coarse 34, 2.00 at
       fine 31 and 1.25 at the top, so the sweep shrinks 8 % and the range falls to 6.0 : 1.
     - high
     - Mirror only constant currents: the sink's own drain current goes to C1 through the packet
       switch, and a VDD-referenced copy serves the charge side.
     - Partly: the output mirrors were widened to 16 + 16 instances in weak inversion, so an offset
       scales the transfer; the gain still moves up to 8 % end to end at the ss, −40 °C crossing.
       Steering the sink current into C1 is not built.
   * - R36
     - The headroom case is ss transistors with low resistors (rscale 0.85), where the top code is
       about 207 µA and the sink's drain-source voltage falls to 0.06 V.
     - medium
     - That crossing named as the headroom case; a sink in triode is acceptable inside the OTA's loop.
     - DAC bench at ss devices, −40 °C, 0.665 V with both seeds (``cross_*`` figures).
   * - R37
     - Settling is unspecified. A loop with a 3.5 µA tail crosses unity near 150 MHz at ss, so 3 to 4 %
       of a coarse step remains 4 ns later, when the trim's counted phase can begin.
     - medium
     - Loop bandwidth of 300 MHz or more at ss at every code, 2-fin mux gates, and a bench check of the
       current 4 ns after the trim's largest steps.
     - Partly: the FDCC bench at tt shows the DAC within about 1 % at the RST release. The check of the
       current 4 ns after the trim's largest steps, and settling at ss, are not built.
   * - R38
     - The plan's device count of 130 a DAC leaves out its own parts; with R33 mended it is 230 to 260,
       close to today's 270, so no CPU saving in the loop can be planned on.
     - low
     - The count is stated from the netlist.
     - The FDCC holds 761 FinFET instances (449 in the DACs) and 63 resistors, against 788
       instances before; one FDCC bench run at tt costs 666 CPU seconds against 358.

Review of the retimed loop filter
=================================

The plan for R18, R23 and R28 (ones count, registered gain products, half-code error on the edge
between codes 24 and 25, a dither of the whole P + I sum, the integrator a cycle later) was read by a
reviewer with no part in it, who timed the half-cycle path alone with the trial synthesis, worked the
z-domain loop and ran a noiseless integer copy of the arithmetic on a quantising TDC. Its findings
R39 to R46 were fixed in the plan before the RTL was written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R39
     - The half-cycle path of the plan still fails at SS: −1.11 ns with RVT cells and −0.27 ns with
       LVT. The ones count alone takes 0.93 ns, and base + floor(S >> 21) is a second add.
     - high
     - The ones count moves before the falling-edge register, which captures the 6-bit count, and
       the base is folded into the registered A, leaving one product and one sum in the half cycle.
       The TDC's latest settling at ss then has about 1 ns before the capture.
     - Timing trial at SS and FF (doc/notes/logic-timing-trial.md).
   * - R40
     - Moving the integrator a cycle later raises the acquisition gear's peaking from 5.1 to 5.6 dB
       to 6.1 to 7.0 dB, and at 0.7 of the nominal gain the settling start locks at cycles 36 to 46,
       two of four start signs after the transistor deck's 40 cycles. The tracking bandwidth falls to
       5.54 MHz.
     - medium
     - The registered error times KI, formed from registers in the full cycle, is a third operand of
       the half-cycle sum, so FINE again holds the integral through the sample before the last one.
     - Model settling runs at every corner and at 5.6 and 10.4 MHz; loop bench settling run.
   * - R41
     - Folding ALIGN's two products into (rate + 8e)·G drops a term: the landing is 2·rate·G plus
       the error term, and the new centre needs rate·G on its own, so round 1 loses 8.8 FINE codes at
       G = 5.5.
     - medium
     - ALIGN lands with (2·rate + 8e)·G in the half cycle and takes the new centre from a registered
       rate the next cycle, with done and the preset one cycle later.
     - ALIGN unit testbench and the logic bench's ALIGN checks.
   * - R42
     - With the code-edge set point the TDC is a one-bit quantiser near lock, of gain about
       0.399·t_inv/σ, 1.31 at ss for σ = 2.9 ps, which gives 11.6 MHz against the bandwidth limit of
       10.4 MHz. The plan's own dither adds 0.8 to 1.0 ps rms of phase to σ.
     - high
     - The model carries the quantiser and every noise source, the dither among them, and gives the
       bandwidth with noise on at two amplitudes. α and β are scaled from the logic's own period
       count if the rows need it.
     - Model bench rows ``bandwidth`` and ``peaking`` at every corner, noise on; the quantiser's gain
       came out 1.02 at ss, so no scale was needed.
   * - R43
     - floor(x + d) with a uniform dither gives a two-level error of variance f(1 − f), up to
       1/4 code², not 1/12: 1.71 ps rms at 2 MHz a code against the plan's 0.9 ps.
     - low
     - The budget carries 1/4 code² at the fine DAC's step.
     - Model bench's jitter budget by source (``jitter_fine_dac_ps``).
   * - R44
     - The lock test on the integer error p − 24 is asymmetric about a set point at 24.5: −4.5 to
       +3.5 codes, and the loop bench's settled band of 2 codes becomes −2.5 to +1.5.
     - low
     - Lock is judged on the half-code error, ``|e| ≤ 2·LOCK_TOL + 1``, and the loop bench's settled
       band on ``|e| ≤ 5``.
     - RTL unit tests of the lock detector and the loop bench's lock figure.
   * - R45
     - The plan gave no width for the integrator, and 32 bits in Q.21 hold only ±1024 codes against
       the ±1330 that anti-windup allows.
     - low
     - I is 33 bits, A and the sum 34.
     - tests/test_filter_vectors.py, the RTL against a bit-exact reference over 264 seeded cycles.
   * - R46
     - The plan quoted G as 1 to 3; the logic's own formula gives about 5.5 at 5 GHz (4.2 to 5.9 over
       the corners), so a half-code error moves the proportional term by about 0.4 of a code.
     - low
     - The plan's figure corrected; the widths already take G up to 4095/256.
     - None needed beyond the filter vector test at G = 4095.

Review of the resistor-referenced DACs, the retimed filter and the model
========================================================================

The landing with the resistor-referenced FDCC DACs, the resized CKL tap, the retimed loop filter and
the phase-domain model was read by a reviewer with no part in it, from the netlists, the RTL, the
benches and the model. R47 was measured with the project's own budget code and R48 with the
project's own model. R49 came from operating points of the FDCC's charge output as drawn, and R50
and R51 were worked by hand from the project's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R47
     - The jitter budget gave the TDC window a 1 mV rms supply allowance (0.24 ps at ss) and the DCO,
       on the same supply, none. The DCO moves 7.97 GHz/V at ss, 6.88 at tt and 5.20 at ff. The same
       1 mV rms white over the REF band on the DCO gives 13.5 ps at ss from that term alone, against
       the 5 ps limit.
     - high
     - One supply allowance, stated as a density of 8e-15 V²/Hz (89.4 nV/√Hz, white from 0 to
       f_ref / 2), feeds the supply terms of both blocks. The DCO's term comes from the pushing that
       the model bench's drift run measures. The ``jitter`` row keeps the simulated device noise with
       the quantisation and dither, and the two supply terms stand beside it as project figures, with
       the densities at which the total reaches 5 ps and 4 ps. The DCO's pushing misses the allowance
       by a wide margin (the note on DCO supply pushing), and no regulation is built.
     - tests/test_budget.py (``test_dco_supply_term_worked_by_hand``, 13 ± 1 ps at 8 GHz/V,
       ``test_both_blocks_share_the_one_density``, ``test_density_reaching_the_limit_and_the_goal``,
       the garbled and missing pushing cases), tests/test_model_fit.py (``noise_inputs``). The model
       bench prints ``dco_pushing_mhz_per_mv``, ``jitter_dco_supply_ps``, ``jitter_window_supply_ps``
       and the densities ``supply_density_at_limit_nv_rthz`` and ``supply_density_at_goal_nv_rthz`` at
       every corner.
   * - R48
     - A supply step of about 1 % of VDD drops lock. On the model at every corner a 4 mV step keeps
       lock and 6 mV loses it 7 to 14 REF cycles later, because the TDC saturates from about 8 mV at
       ss (6 mV at tt and ff) and the loss-of-lock rule restarts the band search (about 5.3 µs).
     - medium
     - Open, not built, and held in signoff/pending (``supply_step_lock``): model cases with supply
       steps at every corner that print the largest step keeping lock, and a loss-of-lock rule that
       rides through a saturated transient.
     - None yet.
   * - R49
     - The FDCC output mirrors (16 + 16 PMOS in weak inversion) are no common gain. One sigma of
       group offset moves the charge gain +16/−14 % at 15.5 µA at ss, 125 °C, and +28/−23 % at
       21 µA at ff, −40 °C. At about 2.7 sigma high on the discharge gain at ff, 7 + 10, no code is
       left and the trim ends in FAIL. No row bounds the DAC's absolute gain.
     - medium
     - Open, not built, and held in signoff/pending (``fdcc_mirror_gain_spread``): the sinks' own
       current steered into C1, or mirrors in strong inversion, with the gain spread carried in the
       range budget and the code-map test.
     - None yet.
   * - R50
     - The ``idle_tone`` row at ss read the largest line of a 4096-cycle record with noise on, which
       was the noise in one bin (−40.5 dBc) and fell as the record grew, so any added noise would have
       failed the row with no tone present.
     - low
     - A line counts as a tone when it stands 15 dB over the median of its neighbours, and reads as
       its power less the local noise. The row reads the larger of the worst tone and the worst floor
       (the least level that would stand out), over 65536-cycle records, so the floor sits at −44 to
       −48 dBc with noise on and the figure still bounds every tone that the record could hide.
     - tests/test_loop_model.py: ``test_tone_in_noise_reads_the_same_at_two_record_lengths``,
       ``test_noise_alone_reads_no_tone``, ``test_loud_noise_cannot_clear_the_limit``,
       ``test_tone_at_the_band_edges``, ``test_tone_garbled_record_raises``, and
       ``test_patched_filter_misses_spur_row`` (the dead-zone, code-edge-only and dither-only copies).
   * - R51
     - The divider bench's ±3 % IREF steps move the DAC current by less than 3 % on a sample whose
       level amplifier has an offset (3 % × V_tap / (V_tap + V_os), 2.8 to 2.9 % at ss, −40 °C,
       seed 11), so ``divider_count`` alone did not show ±3 %.
     - low
     - Each sample's IREF step is sized from its measured level-node offset so that the DAC current
       moves 3 %.
     - Divider bench: each check's level-node offsets and effective current steps printed beside
       ``count_errors``.

Review of the FDCC's reset
==========================

Holding C1 in reset with the over-charge pull-down, so that the first charge phase starts as every
later one does (doc/notes/fdcc-first-charge-phase.md), was read by a reviewer with no part in it. The
reviewer ran seven decks at ff, tt, ss and ss at −40 °C, each with RST raised again while the FDCC ran
at 7 + 10 and 4.25 GHz, and checked power-up, contention of the two over-charge devices, and the
over-charge timing in normal operation. Power-up, a reset raised in a charge phase, contention and
timing were clean. R52 was found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R52
     - With the pull-down gated as NOR2(trig, NOR2(FB, clear)), a reset raised while the trigger is
       high (from the upper trip to the end of the discharge phase, 58 to 61 % of a period at
       7 + 10) left C1 floating at 0.27 to 0.75 V through the whole reset, and FB rose on the CK edge
       that released it, seven cycles early, at ff, tt and ss. The start-up logic raises RST for two
       REF cycles at any point of a period before ALIGN.
     - high
     - The pull-down's gate is an OAI21 of trig, fb_n and a reset term, so it holds C1 in reset whatever
       state the trigger is in. The reset term is NAND2(clear, pull_up), because a plain clear_n leg
       overlapped the over-charge pull-up for 18 to 28 ps when RST rose mid over-charge at ff.
     - The divider bench's reset case (row ``divider_reset``) releases RST eight times a sample and
       corner, and the reviewer's decks rerun on the OAI21 (doc/notes/fdcc-first-charge-phase.md).


Review of the DCO fine DAC's plate wiring
=========================================

The fine DAC with its plate wiring in proportion to each cell's codes (the R21 fix of revision
4f09259) was read by a reviewer with no part in it. The reviewer ran a charge test of the fine cells at
tt, ss and ff (each cell's charge per edge at 5 GHz, FINE on against off), one ring run at ss with seed
11 through the DCO bench's own reading, and compared the bench's straight-line edges with cubic ones on
every step waveform of the sign-off run of 4f09259.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R53
     - The specification puts 0.15 fF on every local net, and the plate of bit 0 carried 2.3 aF. With
       0.15 fF on every plate and that sizing, a carry into a multiple of 64 read 3.6 codes (5 to
       6 MHz) at every corner, so the balance rested on the lighter wiring.
     - high
     - Withdrawn: the fine cells went back to one wire load a plate (doc/notes/dco-fine-dac.md), which
       meets the rows at 1× and leaves R21 open.
     - Rows ``dco_fine_step`` and ``dco_fine_reversals`` at 1×; the 2× step on the pending list.
   * - R54
     - At ss the steps grow toward the bottom of the middle half, where the bench reads no plain step:
       seed 11 read 1.83 MHz on average from code 128 to 137, with two single steps at 2.20 and
       2.02 MHz (1.70 and 2.03 MHz with cubic edges), against 2 MHz.
     - medium
     - The bench reads every step from 128 to 137 as well, where the carries into 2, 4 and 8 lie.
     - Row ``dco_fine_step``; hand runs of the DCO bench (doc/notes/dco-fine-dac.md) put the largest
       step there at tt and ss (1.978 MHz at ss, seed 11, code 131).
   * - R55
     - The comments in the DCO netlist said that no carry depends on how many cells it swaps, and the
       note called the ss carries level with the LSB, while the pass gates' fixed share moves with
       the corner (plain step against the carry into 64: 1.11 to 1.21 at tt, 1.22 to 1.38 at ss).
     - low
     - The withdrawn sizing's comments went with it, and the 64-code comment now says the balance
       holds at one wire load only.
     - Reading of circuits/dco.sp.
   * - R56
     - The bench's straight-line edge crossings misread a step by 0.089 MHz rms where the DCO period is
       close to a whole number of 2.5 ps time steps (5.0 and 5.33 GHz among them), against 0.020 MHz
       elsewhere; one step read 1.733 MHz against 1.892 MHz with cubic edges.
     - medium
     - The DCO bench reads its frequencies from cubic edge crossings (``measure.cubic_crossings``).
     - tests/test_measure.py: a coarse sine read within a femtosecond where the straight line misses
       by about 10 fs, and garbled records refused.
