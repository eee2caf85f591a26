Design review findings
======================

This is the project's table of the findings R1 to R20 of the shared document "Design review of the
architecture plan", and of the cases of the second review of the plan. Each entry gives the failing case as we
understand it, its severity, what the design does about it, and the test or run that covers it. An entry whose
fix is not built says so and names the step or issue that builds it. Figures name the run that made them, and
doc/palmo_cell.rst holds the cell's full table.

R12 to R20 came out of the first cell's measurements and of the review of the revised plan. Revision B of
palmo_cell builds them in four issues: 6 (part 1), 7 (part 2), 8 (part 3) and 9 (part 4).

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
     - Project rows dead_zone (kgain.dead_zone_pct_fs) and turn_on_loss_p, turn_on_loss_n (the charge bench
       at 5% FS), all at every corner. The charge bench also prints the loss at 25% and 75% FS. In the signoff
       run on commit e1301fd (the run of doc/palmo_cell.rst) the removal loss met its row (0.13% FS at most),
       while the dump loss (0.49%, 0.67% and 0.56% FS at tt, ss_hot and ff_cold) and the dead zone at ss_hot
       (0.32% FS) did not. Both are open in signoff/pending, for the buffered gate lines of R12.
   * - R2
     - A global 5 ns step cap makes every bench too slow for CI.
     - Blocking
     - No fine step cap. The only limit is the print step, which ngspice takes as its largest step when no
       tmax is given (1 us at 10 kHz, 0.2 us in kgain50). Breakpoints come from the clock edges of the PWL
       sources, widths from interpolated VDD/2 crossings. The simulator runs Gear integration at reltol 1e-4,
       because the default tolerance moved K by several percent in scratch runs on an uncommitted version of
       the cell (doc/runtime.rst). No recorded run gives how far the widths moved.
     - ``python3 -m bloom_ladder.stepcap`` (``make step-cap``) runs kgain with and without a 1 ns cap. Run
       outside CI on commit 9538865: the widths lie up to 5.44 ns apart, so the 1 ns hold is not met, while K
       moves by 0.07% (doc/runtime.rst). This miss is kept open in signoff/pending as
       palmo_cell-benches:step_cap. It has not been run again on revision B.
   * - R3
     - A ramp reset to VREF leaves CMP_ZERO on its own trip point, so its delay cancels in one half only.
     - Blocking
     - The ramp starts at VREF - VPRE in a positive half and VREF + VPRE in a negative half, from two
       resistor chains fed by bias copies (res_high_po from R14 on). kgain and kgain50 print VPRE, and
       project rows hold it to 30 to 50 mV: 33.4 to 45.8 mV at 10 kHz and 33.8 to 42.0 mV at 50 kHz over the
       three corners in the signoff run on commit e1301fd. The 0.9 mV offset sigma of each comparator is not
       met yet (R13, and zero_offset_mc in signoff/pending).
     - pwm prints the CMP_ZERO and CMP_MAIN edge times of every half it converts, over the 30 mismatch
       samples too. ``make inject`` converts VREF +- 1 mV in both halves with +3.6 mV and -3.6 mV in series
       with the CMP_ZERO reference input of a test copy of the netlist, and requires a CMP_ZERO edge in every
       half. It passed at tt on commit 9538865 (INJECTION PASS), and again on commit 433f9df, where it runs
       through signoff sim on a schematic variant of the cell (doc/crossings.rst). The offset sigma is far from
       0.9 mV, and zero_offset_mc is open in signoff/pending.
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
     - kgain50, which prints FS and every width, on the stretch row k_error_50k. The slow reset at 50 kHz
       is R14.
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
   in the CI run of commit 64b6e93 and from -57.7% to +35.4% in the signoff run on commit e1301fd, and it is
   listed in signoff/pending with its figure. Closing it by matching
   needs the source and sink devices and their mirrors in strong inversion with far larger gates, which the
   turn-on charge budget of R1 does not allow at this current. R12 replaces matching with a copy of the source
   current into the sink.
2. **The cut-off of the worked example falls near 594 Hz.** The case holds for the plan as written: a
   backward-difference map of an uncorrected prototype moves the -3 dB point. Synthesis is not built yet.
   The rule (solve the prototype's frequency scale so that the mapped filter meets the requested cut-off,
   use the same scale in the scipy target, and test the cut-off directly) is in the bloom:synthesis and
   bloom:invariant rows of signoff/pending.
3. **Charge that the cell's own switches put on C_INT is in no row.** The case holds for the plan's
   benches, which drive V_C from a source. The cell resets the ramp and the steering node before CONV
   moves, and CONV moves in the middle of the boundary interval. The idle bench leaves V_C undriven over
   three samples with a conversion in each, and the project row idle_drift holds the drift per sample to 1% FS
   at every corner (0.099% FS at most in the CI run of commit 64b6e93, 0.159% FS at most in the signoff run on
   commit e1301fd). The mismatch samples run outside CI to
   save CI time: ``signoff sim signoff/palmo_cell.toml idle --corner tt --samples 10`` on commit 64b6e93 gave
   0.129% FS at most. That bench started V_C at VREF, so it missed a loss that grows with V_C - VREF, which R15
   and R17 take up. Since issue 7 the idle bench holds V_C at VREF + 0.4 V, VREF - 0.4 V and VREF, two samples
   each, and three project rows hold the drift to 0.05% FS per sample at each level (R17 below).
4. **Bilinear feed-in branches need a second, matched current source.** The case holds for bilinear
   filters. palmo_cell has one input structure, which is all that backward-difference synthesis needs.
   A feed-in structure, its ports and its kgain case are listed in signoff/pending under bloom:synthesis.

Findings from the first cell's measurements
-------------------------------------------

These findings came from tracing the misses of the first cell after extraction. The figures from our own runs
name the run. The others were measured in the review's own runs and are given in the shared document under the
same finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R12
     - The sign balance reads the ratio of the sink current to the source current, and the random mismatch
       of the 2/1 um devices and their mirrors is far larger than the row allows. It ran from -100% to +40.6%
       over 30 mismatch samples in the CI run of commit 64b6e93 (second review, case 1). Matching by area
       alone needs gates too large to turn on within the R1 budget at 1.62 V.
     - Blocking
     - The sink copies the source current once per sample through a memory capacitor and a line buffer, and
       both gate lines are buffered so that turn-on stays fast.
     - Built in issue 8 (part 3, doc/palmo_cell.rst). In the CI run of commit 46ef5eb on a fresh clone, on six cores
       (.ci/run under taskset -c 2-7), the sign balance ran from -1.62% to -0.52% over 30 mismatch samples
       (sign_balance_mc, +-2%), against -100% to +40.6% on the first cell. K sigma/mean read 0.0019 for both signs.
       The copy ratio I_n / I_p - 1 read +0.30%, +0.34% and +0.42% at tt, ss_hot and ff_cold (copy_ratio, +-0.5%),
       and +0.20% to +0.62% over the samples, 6 of 30 outside (copy_ratio_mc). The turn-on losses of a 5% FS dump
       and removal read -0.26%, -0.16% and -0.04% FS and +0.04%, +0.05% and +0.03% FS at tt, ss_hot and ff_cold
       (+-0.3% FS), against 0.44% to 0.63% FS for the dump before the buffered lines. copy_ratio_mc, the dead zone
       (-0.34% FS at ff_cold) and the copy's settling within the slot (-0.72% at ss_hot) miss their rows and are in
       signoff/pending with what is known of their causes.
   * - R13
     - The zero offset ran from -7.9% to +5.8% FS over 30 samples in the CI run of commit 64b6e93, against
       1% FS. A comparator's offset sigma is about ten times the 0.9 mV budget, because the p-pair half sits
       close to latching and its loads weigh as much as its input pair. Meeting the budget by area puts about
       C_R of gate on the ramp.
     - Blocking
     - Positive feedback below the latching margin, and offset nulling in the boundary interval at the level
       where each comparator trips.
     - Not built. Issue 9 (part 4) builds it. It will be covered by zero_offset_mc on every sample, and the
       offset and hysteresis after nulling at VREF and VREF +- 0.5 V, which pwm prints over its 30 samples
       (R19).
   * - R14
     - In the CI run of commit 64b6e93, kgain sample 4 (k_neg 0.628, no mix output) and pwm samples 20 and
       29 (no full-scale pulse) read as circuit failures. The review traced them to the res_xhigh_po chains
       that set VH and VL, which jump to hundreds of volts in one step where the model's voltage coefficient
       makes the resistance negative. Separately, at ss_hot with RATE high the ramp is far from its start level
       when RUN rises, and kgain50 case n25 gave two output pulses in the same CI run.
     - Serious
     - res_high_po start chains with VPRE in 30 to 50 mV at every corner. The post script of every bench
       voids a run in which V_C, the ramp, VH or VL leaves -0.3 V to VDD + 0.3 V, or whose data lacks one of
       them. Stronger reset and RATE switches bring the ramp to 90% of VPRE or more before RUN, and OUT starts
       only on a CMP_ZERO edge after RUN.
     - Built in issue 6 (part 1). The validity check runs in every bench's post script, with its tests in
       tests/test_measure.py. The project rows reset_settle (kgain50) and reset_settle_10k (kgain) hold the
       share at 0.9 or more, and vpre, vpre_top, vpre_50k and vpre_top_50k hold VPRE to 30 to 50 mV, all at
       every corner. In the signoff run on commit e1301fd the least share was 0.996 at 50 kHz and 0.997 at
       10 kHz. The three samples of the first cell now run normally: kgain sample 4 gives k_neg 0.824 and a
       mix output of 2.24 us (its sign balance of +35.4% is mismatch, R12), and pwm samples 20 and 29 convert
       full scale (FS 9.08 us and 10.56 us, zero offset 1.26% and 2.96% FS, R13). kgain50 at ss_hot gives
       one pulse in every half and K error 1.85%.
   * - R15
     - Nulling CMP_MAIN at its own level moves one of its input gates between V_C and a fixed level in every
       sample, and each move takes charge from C_INT in proportion to V_C - VREF. No row sees it, because the
       idle bench starts V_C at VREF.
     - Serious
     - Every switch or gate that touches V_C may move it by 0.02% FS per sample at most, and the idle bench
       measures the loss at VREF and VREF +- 0.4 V.
     - Not built. Issue 9 (part 4) builds it, with the nulling. The idle bench at the three levels and its
       rows exist since issue 7 (R17) and will hold the nulling too.

Review of the revision
----------------------

These findings came from the review of the revised plan, before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - The mirror_half_width fault halves the mirror that feeds the source's gate line. With the sink copy of
       R12 the sink follows the halved source within one sample, so k_pos, k_neg and the sign balance stay put
       and only FS doubles. The same holds for every mirror of the revised cell.
     - Blocking for the fault, not for the design
     - No current ratio is put back into K to catch the fault. The fault stays as the specification writes it
       and must fail k_error where the doubled FS no longer fits the conversion window, at the corners where
       FS is longest. The patch says so. If a run shows the row still passing, the fault's miss goes into
       signoff/pending with this analysis.
     - Built in issue 8. The patch now halves the feed of the source's line diode from the bias reference.
       kgain takes K as the slope between inputs of 25% and 75% of the FS it measures, so an FS conversion that
       RUN ends leaves no K (bloom_ladder/measure.py). In the CI run of commit 46ef5eb on six cores the fault's
       kgain measured no FS and so no K at tt and ss_hot, where the halved source doubles FS past the window,
       while at ff_cold FS read 13.3 us and K error 0.56%. spec:k_error failed, and the faults group caught 4 of
       4 items.
   * - R17
     - The common node of the source and sink is reset with the ramp and then joined to V_C, so V_C moves
       toward the reset level at every phase change. The loss grows with V_C - VREF and lowers the DC gain of
       a ladder. kgain does not see it, because it integrates from VREF.
     - Serious
     - Built in issue 7. While CONV is low, COM is joined to V_C only while RUN is high and held at V_C by a
       follower while RUN is low (doc/palmo_cell.rst, Steering). Without the follower, the join step agreed with
       C_com (V_node - V_C) / (C_INT + C_com) within 3% on the extracted netlist at tt: -3.00 against -2.92 mV
       at VREF + 0.4 V and +2.47 against +2.42 mV at VREF - 0.4 V, with C_com (17.1 to 17.6 fF) and C_INT
       (2.55 to 2.57 pF) measured by charging each node with 1 nA. With the follower that term falls to 3 to
       48 uV, and the join steps of 0.07 to 0.20 mV come from the channel charge of the STI gate. Over a whole
       sample V_C moves by -0.152 mV at VREF + 0.4 V and +0.153 mV at VREF - 0.4 V (tt, extracted), of which
       -0.12 mV at VREF + 0.4 V accrues while STI is closed, from leakage of the off source and sink into COM
       (scratch decks on the netlists of commit be225d9, not committed). That is over the 0.02% FS budget of
       housekeeping, but inside the project rows.
     - The idle rows idle_drift_vref, idle_drift_high and idle_drift_low (+-0.05% FS per sample) at every
       corner in CI: at most -0.036% FS (ss_hot, VREF + 0.4 V) in ``signoff sim signoff/palmo_cell.toml idle
       --corner tt,ss_hot,ff_cold --samples 0`` on commit 8e8eeb7, and at most -0.043% FS at the crossings
       (doc/crossings.rst). The first cell lost 0.75% of V_C - VREF per sample, this cell 0.033% to 0.045% at
       the CI corners. With the sink copy of part 3 the rows miss on the extracted netlist, -0.16% to -0.25% FS
       per sample in the CI run of commit 46ef5eb on six cores, and are open in signoff/pending.
   * - R18
     - A conversion at VREF + 0.5 V starts VPRE behind VREF, so it needs FS (1 + VPRE / 0.5 V) of ramp plus
       the comparator delay. With FS allowed up to 20 us, the ramp alone fills the 20 us window at ss_hot,
       RUN cuts the full-scale pulse, and INL has no figure.
     - Serious
     - Built in issue 7. The boundary interval is 0.2 T/4 (5 us at 10 kHz, 1 us at 50 kHz) in every bench, and
       pwm prints the terms t_on, FS, VPRE and t_d of its full-scale half with their sum and its share of
       0.9 (0.8 T/4). FS was not resized: the largest share is 0.847 at ss_hot (15.25 of 18 us, in the CI run
       of commit 8e8eeb7, doc/runtime.rst) and 0.674 at the crossings. The sum agrees with the time from RUN to
       the CMP_MAIN edge read directly within 0.21 us (ss_hot), and reads high, because FS already holds the
       delay difference of the two comparators and t_d counts CMP_MAIN's delay again.
     - The project row fs_window (share at most 1) at every corner in CI, and pwm at the crossings
       (doc/crossings.rst), where the full-scale level converts at every crossing.
   * - R19
     - A copy bench and a comparator bench over 30 samples each add more runs than the CI budget has room
       for. The CI run of commit 64b6e93 took 55.5 minutes on two cores against 60 (doc/runtime.rst).
     - Serious
     - kgain prints the copy ratio and pwm prints the offsets after nulling, so the existing 30-sample runs
       carry them. Issue 6 cuts the bench cost first.
     - The copy half is built in issue 8: kgain prints the copy ratio, its settling and its drift, and the 30
       samples of sign_balance_mc carry copy_ratio_mc. The CI time is not covered: every bench costs about twice
       what it did, and .ci/run pinned to two cores on commit 21f9760 did not end within 60 minutes
       (doc/runtime.rst, palmo_cell-benches:cost in signoff/pending). The offsets of issue 9 are not built.
   * - R20
     - After power-up the memory capacitor of the sink copy starts at 0 V, and the source takes longer than
       one interval to charge it to the sink's V_GS at ss_hot, at 10 kHz and at 50 kHz. The first removals
       are nearly lost, and the startup bench does not see it because it converts without a removal.
     - Minor
     - The memory capacitor is precharged from a replica sink diode until the bias start-up has finished, and
       the startup bench removes in its first two samples and prints the sign balance.
     - Built in issue 8. The startup bench converts FS, then dumps, removes after a single copy and converts,
       and prints the sign balance against a dump of 25% FS. On the schematic of commit f0006ab it read
       -1.08% at tt, -0.23% at ss, 1.62 V, -40 C and -1.58% at ff, 1.98 V, -40 C (doc/crossings.rst), against
       +7.8% at tt on a version whose precharge ended before the replica had settled.
