Design review of the plan
=========================

The plan was read against the specification before any circuit was drawn, by reviewers who worked
concrete cases by hand and reported only faults they could show. A second reading added two more
cases (S1 and S2). Each finding below was fixed in the plan or in the design. The last column names
the test or run that covers it, and says where that test belongs to a part that is not built yet;
those items stay on the pending list (signoff/pending) until they are.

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
     - Unit test of the code map and the divider bench at ss (17 = 7 + 10) and ff (17 = 10 + 7) with
       mismatch seeds. Both belong to the divider bench and the trim logic, pending.
   * - R3
     - With two devices setting each trip level, sigma is about 28 mV, 19 % of a 0.15 V hysteresis.
       A second trigger 60 mV outside the first is only 2.1 sigma, and at 0.70 V both windows don't
       fit between VTn and VDD - VTp.
     - high
     - One over-charging Schmitt trigger whose output the DFF samples on the next CK edge, so the
       over-charge always precedes the output change. Threshold devices are four repeated instances
       (about 14 mV sigma). The DAC range covers the trip levels at 3 sigma.
     - FDCC bench (hysteresis and trip levels at each corner). The deterministic 3-sigma offsets at
       10 + 7 and 7 + 10 belong to the divider bench, pending.
   * - R4
     - At ff, 32 stages span 176 ps against a 286 ps period at N = 14, so no snapshot holds a whole
       high run and a whole low run, and after the FLL the sampling phase walks only 0.36 period in
       64 snapshots.
     - high
     - 48 stages (264 ps at ff). Snapshots are taken 8 FINE codes away from the FLL code so the phase
       walks about three periods, only whole runs are averaged, and fewer than 8 of either polarity
       is a FAIL.
     - TDC bench (span at every corner, snapshot with SEL = 1). The N = 14 and 20 snapshot test at ff
       and the logic case with zero FLL residual belong to the band search, pending.
   * - R5
     - A binary band search at mid FINE keeps the band whose middle lies below the target, up to 0.75
       of a fine range away, so a third of targets rail FINE and restart forever. Even the nearer
       band can leave the locked code 1.3 % from a rail, which about 9 mV of supply drift undoes.
     - high
     - Count the neighbouring band too and keep the nearer. With 50 % overlap the locked code sits in
       the middle half of FINE. The datasheet states the drift that lock survives, and beyond it the
       loop re-acquires with the output gated.
     - Logic bench sweep of the target across a band gap, and a model run with supply and temperature
       drift after lock. Both pending (band search and model not built).
   * - R6
     - A 0.3 T_dco step with a damping near 1.2 needs about 40 cycles to settle, and a 64-cycle lock
       count asserts near cycle 70, so the 40-cycle transistor loop could never report lock and left
       no settled stretch for the spur.
     - high
     - LOCK_COUNT is a register (default 64, 16 in the loop deck), the step is 0.15 T_dco, lock means
       the RTL lock output high by cycle 40 and held, N cycles in every FB period and the last error
       within 2 codes. The spur is taken from cycles 24 to 40.
     - Loop bench: prints the lock cycle with ``locked``. The model runs at 5.6 and 6.8 MHz bandwidth
       and the logic case requiring lock by cycle 24 are pending.
   * - R7
     - Kit flip-flops as TDC samplers bring their extracted parasitics (about 7,000 nodes) and cost
       40 to 55 CPU minutes a corner. Replaying the trim search on transistors in CI would need about
       28 CPU hours.
     - high
     - Hand-written samplers and lean hand-written logic inside every block. Each bench logs its CPU
       time. The divider margin comes from one staircase run a modulus, and the 20 seeds and the trim
       replay are recorded make targets.
     - Loop bench prints ``cpu_s`` and milliseconds per step for each deck. Divider bench pending.
   * - R8
     - Trimming against N = i + k alone can't tell which DAC to move (at ss, 17 wanted as 7 + 10 passes
       as 8 + 9), and 36 readings with a retry per DAC push the cold start to 11.6 us.
     - medium
     - The FDCC's gated step counter reports the length of each phase, so ICHG and IDIS are trimmed
       against their own targets at the same time, in about 14 readings.
     - FDCC bench reads I_COUNT and K_COUNT. The logic case with IDIS in the wrong window and the model
       cold start belong to the trim logic and the model, pending.
   * - R9
     - No count had a timeout (with IREF absent FB never toggles and TRIM hangs), the window retry had
       no limit, a one-period count jump needs a counter that is off after start-up, and writing
       N = 14 over a stale i = 10 gives k = 4.
     - medium
     - Every count has a timeout and every retry a limit, ending in FAIL with a cause. Loss of lock
       on a TDC jump of over half a DCO period. N and its split are written together and refused
       unless 7 <= i, k <= 10 and i + k = N.
     - The loop filter's lock detector has the TDC jump cause (RTL testbench). The sequencer and
       register cases are pending.
   * - R10
     - Small budget errors (fine-DAC jitter 0.9 ps, TDC 1.0 ps, total 1.8 ps; a +-1-code cycle is
       -40 dBc; the spine takes about 4.1 mW), and RST emptying C1 into an undefined phase made the
       first FB period differ from the rest.
     - low
     - Budgets corrected. RST leaves the FDCC at the start of a charge phase, so the first period is
       a normal one.
     - FDCC bench prints the first period after RST; the loop bench's transistor run counts it.
       The noise budget by source belongs to the model, pending.
   * - S1
     - Counting CKL/4 over 128 REF cycles resolves 7.8 MHz, so the FLL code can be nearly 7.8 MHz off.
       At N = 14 an 8-code offset is only 6.6 MHz, so the DCO can sit exactly at 14 x REF during the
       snapshots. At ff one period is 52 stages, longer than the chain, so one polarity gets no run and
       the sequencer fails, depending on the starting phase.
     - high
     - The band search must place the TDCNORM offset from the measured K_dco at 20 MHz or more, so at
       least 12 MHz (three periods over the snapshots) remains after the worst FLL error, and the logic
       bench needs a case with that error.
     - Band search not built yet, pending.
   * - S2
     - With a 6 : 1 DAC, trim meets phases far longer than 15 cycles. A wrapping 4-bit count reads a
       23-cycle phase as 7, its neighbours as 8 and 6, so trim finds believable edges and centres on
       the wrong window.
     - high
     - Both phase counters in the FDCC saturate at 15 until the phase ends. The model and the trim
       logic must assume the same.
     - FDCC bench prints ``saturated_count`` at the lowest useful ICHG code, held to 15 at every
       corner by the row ``fdcc_count_saturates``. The model and trim parts are pending.
