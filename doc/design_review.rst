Design review findings
======================

This is the project's table of the findings R1 to R11 of the plan's design review, and of the cases of the
second review of the plan. Each entry gives the failing case as we understand it, its severity, what the
design does about it, and the test or run that covers it. Findings that belong to a later step say which
step will cover them. Figures name the run that made them, and doc/palmo_cell.rst holds the cell's full
table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Separate integrating and ramp sources make K a current ratio, and a source large enough to match
       loses more turn-on charge than a short pulse carries.
     - Blocking
     - One gate-switched pfet_01v8 source and one nfet_01v8 sink serve both integration and ramp, so K is
       C_R / C_INT. The devices stay small (2/1 um) and their turn-on charge is budgeted at 0.3% FS.
     - Project rows dead_zone (kgain.dead_zone_pct_fs at every corner) and turn_on_loss_p, turn_on_loss_n
       (the charge bench at 5% FS, tt and ss_hot). The charge bench also prints the loss at 25% and 75% FS.
       In the CI run of commit b05942f the removal loss met its row (0.15% FS at most), while the dump loss
       (0.45% and 0.70% FS) and the dead zone at ss_hot (0.60% FS) did not; both are open in signoff/pending.
   * - R2
     - A global 5 ns step cap makes every bench too slow for CI.
     - Blocking
     - No step cap. Breakpoints come from the clock edges of the PWL sources, widths from interpolated
       VDD/2 crossings. The simulator runs Gear integration at reltol 1e-4, because the default tolerance
       moved widths by up to 0.5 us.
     - ``python3 -m bloom_ladder.stepcap`` (``make step-cap``) runs kgain with and without a 1 ns cap. Run
       outside CI on commit 9538865: the widths lie up to 5.44 ns apart, so the 1 ns hold is not met, while K
       moves by 0.07% (doc/runtime.rst). This miss is kept open.
   * - R3
     - A ramp reset to VREF leaves CMP_ZERO on its own trip point, so its delay cancels in one half only.
     - Blocking
     - The ramp starts at VREF - VPRE in a positive half and VREF + VPRE in a negative half, from two
       xhigh_po resistors fed by bias copies (VPRE about 33 mV at tt). The 0.9 mV offset sigma of each
       comparator is not met yet (see the second review, case 1, and signoff/pending).
     - pwm prints the CMP_ZERO and CMP_MAIN edge times of every half it converts, over the 30 mismatch
       samples too. ``python3 -m bloom_ladder.inject`` (``make inject``) converts VREF +- 1 mV in both halves
       with +3.6 mV and -3.6 mV in series with the CMP_ZERO reference input of a test copy of the netlist, and
       requires a CMP_ZERO edge in every half. It passed at tt on commit 9538865 (INJECTION PASS). The offset
       sigma is far from 0.9 mV, and zero_offset_mc is open in signoff/pending.
   * - R4
     - Terminated cells may drive V_C near the rails.
     - Blocking
     - Belongs to synthesis (swing scaling on the largest V_C) and to the ladder bench.
     - Not built. Synthesis and the ladder step will cover it.
   * - R5
     - A current-source termination brings back the comparator delay.
     - Serious
     - The termination will be a switched-capacitor loss. palmo_cell is the unterminated cell and has no
       LOSS port.
     - Not built. The terminated cell's kgain case will cover it.
   * - R6
     - Regular-Vt complementary pairs leave a dead band at ss, 1.62 V, -40 C.
     - Blocking at the crossing
     - nfet_01v8_lvt and pfet_01v8_lvt input pairs. The diode loads, feedback devices and output mirrors
       of the comparator are low-threshold too, because regular-Vt loads left the n pair without drain
       voltage near VREF + 0.5 V at that crossing.
     - The dead-band run at ss, 1.62 V, -40 C from VREF - 0.45 V to VREF - 0.1 V, recorded in
       doc/crossings.rst. On commit 9538865 it fails at the CI step, where both comparators stay high after a
       held full-scale level, and passes with every level converting at a 0.1 us step. The full pwm bench at
       that crossing converts every level (INL 0.61% FS). The miss is kept in the bloom:crossings row.
   * - R7
     - A V_GS over R reference can stay at zero current.
     - Serious
     - A start-up branch: two long pfets pull a sense node up while the bias gate is low, and a kick device
       lifts the follower gate until the sense device takes the node down.
     - The startup bench at ss and ff, -40 C, 1.62 V, recorded in doc/crossings.rst. On commit 9538865 the
       reference current reached 1.16 and 1.10 times its tt value (274 nA), so both pass.
   * - R8
     - A fixed-bias cell cannot be measured at 50 kHz.
     - Serious, on a stretch row
     - RATE shorts eight of the ten bias resistor segments, and four of the five segments of each ramp start
       resistor, so every current rises about five times and VPRE stays put.
     - kgain50, which prints FS and every width, on the stretch row k_error_50k.
   * - R9
     - Swing scaling changes the filter gain.
     - Minor
     - Belongs to synthesis.
     - Not built. The invariant test of the synthesis step will cover it.
   * - R10
     - A plain continued fraction of the Bessel polynomial is singly terminated.
     - Serious
     - Belongs to synthesis (Darlington synthesis of every prototype).
     - Not built. The prototype test of the synthesis step will cover it.
   * - R11
     - Some pfet_01v8 sizes stop ngspice at ss.
     - Minor
     - Every MOS size of the cell is probed at the three CI corners and two crossings.
     - tests/test_sizes.py, which also holds the failing case (pfet_01v8, W = 1 um, L = 10 um at ss) and a
       size with no model bin, both of which must be refused.

Second review
-------------

These cases were raised by reading the plan. Each was checked with the shortest run that shows it.

1. **Random mismatch between the p source and the n sink breaks mixed-sign integration.** The case holds.
   A mixed input dumps with the source and removes with the sink, so the sign balance carries their
   current ratio, and no locked row samples it under mismatch. The source's gate line is now fed from the
   sink's, and every copy is cascoded at the drain voltage of the device it copies, which brings the
   systematic ratio within 0.1% at all three corners. The random part remains: the project row
   sign_balance_mc (kgain.sign_balance_pct within +-2% over 30 mismatch samples) fails, from -100% to +40.6%
   in the CI run of commit b05942f, and it is listed in signoff/pending with its figure. Closing it needs the source and sink devices and their mirrors in strong
   inversion with far larger gates, which the turn-on charge budget of R1 does not allow at this current,
   or a trimmed or chopped current; that is work for the sizing step.
2. **The cut-off of the worked example falls near 594 Hz.** The case holds for the plan as written: a
   backward-difference map of an uncorrected prototype moves the -3 dB point. Synthesis is not built yet.
   The rule (solve the prototype's frequency scale so that the mapped filter meets the requested cut-off,
   use the same scale in the scipy target, and test the cut-off directly) is in the bloom:synthesis and
   bloom:invariant rows of signoff/pending.
3. **Charge that the cell's own switches put on C_INT is in no row.** The case holds for the plan's
   benches, which drive V_C from a source. The cell resets the ramp and the steering node before CONV
   moves, and CONV moves in the middle of the boundary interval. The idle bench leaves V_C undriven over
   three samples with a conversion in each, and the project row idle_drift holds the drift per sample to 1% FS
   at every corner (0.099% FS at most in the CI run of commit b05942f). The mismatch samples run outside CI to
   save CI time: ``signoff sim signoff/palmo_cell.toml idle --corner tt --samples 10`` on commit 64b6e93 gave
   0.129% FS at most.
4. **Bilinear feed-in branches need a second, matched current source.** The case holds for bilinear
   filters. palmo_cell has one input structure, which is all that backward-difference synthesis needs.
   A feed-in structure, its ports and its kgain case are listed in signoff/pending under bloom:synthesis.
