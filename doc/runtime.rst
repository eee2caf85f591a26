Run times
=========

CI must end within 60 minutes on a two-core machine. Every bench runs on the extracted netlist at the three
corners, kgain and pwm also over 30 mismatch samples at tt, and the faults rebuild the layout and run kgain
again, so the bench run time sets the CI time. This note gives the measured times and the choices that keep CI
inside its budget.

Simulator settings
------------------

The decks give ``tran`` no largest step, so ngspice limits its step to the print step, or to a fiftieth of the
run where that is shorter. The print step is a hundredth of the sample period, so no step is longer than 1 us at
10 kHz or 0.2 us in kgain50. There is no finer cap. Breakpoints come from the clock edges of the PWL sources,
and widths from interpolated VDD/2 crossings. The options in signoff/palmo_cell.toml are
``method=gear reltol=1e-4 bypass=1 klu``:

- In scratch runs on an earlier, uncommitted version of the cell, trapezoidal integration and Gear at the default
  reltol (1e-3) both gave K several percent away from Gear at reltol 1e-4, and a run at reltol 2e-4 of the
  injection deck (``python3 -m bloom_ladder.inject`` on commit 9538865, with the option changed in a copy of the
  deck) reached a state with a node at 2.9 V on a 1.8 V supply. Gear at reltol 1e-4 showed neither.
- Device bypass cut the analysis time of one kgain run on the schematic from 39.6 s to 31.0 s. The printed widths
  moved by 2.4 ns at most (n25 and mix outputs), and the pwm figures by 0.006% FS at most (two copies of the
  signoff run folder of ``signoff sim signoff/palmo_cell.toml kgain --corner tt --samples 0 --schematic`` on
  commit 9538865, run again with and without ``bypass=1``, and the same for pwm).
- Long steps and bistable logic do not mix. A static latch in the output logic (a version on top of commit
  caf9688, not committed) fell from one state to the other in a single 0.6 us step with bypass, and came to rest
  on its balance point for 1.7 us without bypass, because Gear damps an unstable point at steps far longer than
  the latch's own time constant. The cell therefore holds ARM on a dynamic node (doc/palmo_cell.rst), and new
  logic must not rely on a latch resolving in the simulator.
- KLU factors the matrix of the extracted netlist in less time. On the cell of commit caf9688, with the decks of
  commit ff1e5f5, KLU alone moved K by 0.040% at most, INL by 0.019% FS (pwm at ss_hot) and the zero offset by
  0.005% FS at most, and saved about 6% of a run. On revision B (commit e1301fd) the INL of pwm at ss_hot is
  less steady: with one unconnected PWL source added, which changes nothing but the time steps (one edge at
  12.345 us or at 37.89 us), it read 0.594%, 0.629% and 0.598% FS without KLU and 0.598%, 0.594% and 0.592%
  FS with it. KLU against no KLU moved it by +0.003% FS with the present decks and by -0.045% FS with the decks
  of commit b1ca8fc. The move is inside the bench's own scatter of 0.035% FS there, but that scatter is itself
  over the 0.02% FS that a setting may move INL, so INL at ss_hot cannot tell settings apart that finely. Runs
  by copying the pwm run folder of the signoff run on commit e1301fd and running ngspice on it with the
  changes, one core each.

Revision B part 3: the sink copy
--------------------------------

- gmin. ngspice puts gmin across every junction, 1e-12 S by default, which is about 0.5 pA at the level of C_M for
  each junction on it. In the kit's own model each n diffusion then on C_M leaked about 1 fA at tt and 27 C, half of
  it the remaining gmin of 1e-15 S, and 0.29 to 0.57 pA at ss and 85 C (an operating point of each device on C_M in
  a scratch deck, on the sizes of commit ade24cf). With the default, C_M drooped by about 2 uV/us in kgain at tt, a
  drift of about 0.6% of the sink current per sample; with ``gmin=1e-15`` it held within 1 uV over 50 us, and the
  run took as long (scratch copies of a schematic kgain run folder of an uncommitted version of the cell, 50 s
  both). The option is now ``method=gear reltol=1e-4 bypass=1 klu gmin=1e-15``. At ss and 85 C C_M still drooped by
  about 1.1 uV/us, with bypass off and at reltol 1e-5 too: that is the kit's junction leakage, and it decided that
  only p diffusions in an n-well on LN touch C_M (doc/palmo_cell.rst).
- Resistor pieces. The layout cuts each resistor into pieces, and each piece is a device of the extracted netlist
  whose voltage coefficient ngspice evaluates as a behavioural expression. With 5 um pieces (74 in all) the
  extracted kgain at tt took 2.2 times as long as the extracted kgain of commit 8e8eeb7 run beside it on the same
  load (247 s against 111 s of transient analysis, 34043 against 28705 iterations, 5.5 against 2.9 ms of device
  loading per iteration, both run folders copied and run again with ``rusage all``). The same deck with the voltage
  coefficient of res_xhigh_po taken out of a scratch copy of the model file took 160 s against 240 s beside it. The
  pieces are now 25 um long, 22 in all.
- Step size. A print step of 2 us instead of 1 us, which doubles the step cap, saved 2% of the iterations of kgain
  at tt on the schematic and moved the sign balance by 0.5%, so it was not taken.
- Copy slot. The copy adds an event to the boundary interval of every converting half, and the revision adds devices
  (257 to 324 on the schematic of the commit compared here, 320 in the final cell). Schematic kgain and pwm at tt
  together took 142 s against 91 s on commit 451535e, run side by side (signoff sim, one core each, on a commit of
  this issue before the layout).

Bench decks
-----------

The decks were changed to simulate less without changing what any figure means (commit ff1e5f5):

- kgain, kgain50 and charge run one transient analysis. It stops after the FS conversion, measures FS, sets the
  ends of the input pulses from it with ``alter`` and goes on, in place of a first run, ``alterparam``, ``reset``
  and a second run. The inputs are now exact fractions of the FS of the same run.
- RUN pulses only in halves that convert, and in kgain also in the four halves of the supply average.
- The V_C preset switch closes on the S edge, and pwm moves V_C from the S edge.
- Each deck saves only the vectors it writes or measures.

On the cell of commit caf9688 these moved K by 0.06% at most, except k_neg of kgain at ss_hot by -0.11%. An
unconnected PWL source, which changes only the time steps, moved that same figure by -0.067%, so the bench
scatters by about as much. INL and the zero offset moved by 0.008% FS at most, the turn-on losses by 0.003% FS,
the idle drift by 0.001% FS and the supply current by -0.05% to -0.51%. kgain50 at ss_hot could not be
compared there, because the first cell gave two pulses in one half (R14).

Step-cap check (R2)
-------------------

``python3 -m bloom_ladder.stepcap --bench kgain --corner tt`` runs kgain on the schematic netlist twice, once as
the benches run (the free run, with only the limit that the print step sets) and once with a 1 ns step cap, and
holds every width within 1 ns. It was run on commit 9538865 with ``method=gear reltol=1e-4``, before device bypass
was added. The free run took 53 s and the capped run 27 minutes.

.. list-table::
   :header-rows: 1

   * - Width
     - Free (us)
     - 1 ns cap (us)
     - Apart (ns)
   * - fs_us
     - 8.390700
     - 8.392970
     - 2.27
   * - w_out_p25_us
     - 1.680089
     - 1.680792
     - 0.70
   * - w_out_p75_us
     - 5.055001
     - 5.060443
     - 5.44
   * - w_out_n25_us
     - 1.680634
     - 1.683153
     - 2.52
   * - w_out_n75_us
     - 5.050466
     - 5.053605
     - 3.14
   * - w_out_mix_us
     - 1.683336
     - 1.684635
     - 1.30

The check fails: the worst width is 5.44 ns from the capped run, against 1 ns. The input widths differ too (up to
4.7 ns), because each run sets them from its own FS measurement. K moves by 0.07% between the runs, which is far
inside the K rows, but the 1 ns hold is not met.

It was run again on revision B (``make step-cap`` on commit ab68b58, whose cell and decks are those of
e1301fd, with ``method=gear reltol=1e-4 bypass=1 klu``). The widths now lie further apart: FS by 15.0 ns, the
outputs by up to 14.3 ns (n75) and the inputs, which each run sets from its own FS, by up to 11.3 ns. k_pos
moves by -0.06% and k_neg by +0.16% between the runs. The hold stays open in signoff/pending as
palmo_cell-benches:step_cap.

CI time with the sink copy
--------------------------

.ci/run was timed on a fresh clone of commit 21f9760, with an empty HOME and ``CI=true``, pinned to cores 0 and 1
(``taskset -c 0,1``), from 12:39:54, and stopped after 59 minutes, with 15 of its 33 pwm runs done, so that the
final run could have the whole machine. For most of that time other work used the remaining six cores: the kgain runs at the crossings and the startup runs (doc/crossings.rst) until about 12:50,
and from 12:51 a second .ci/run of commit 46ef5eb under ``taskset -c 2-7``, whose figures are those of
doc/palmo_cell.rst. The machine is a virtual one whose cores may share physical cores, so the pinned times below
are high by an unknown share.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Install (``make venv``)
     - 17 s
   * - Unit tests (758)
     - 150 s
   * - Netlists, bench decks and layout (``make cell``)
     - 156 s
   * - signoff: DRC, LVS and extraction, then kgain at three corners and 30 samples
     - from 324 s to 2351 s
   * - pwm, 15 of 33 runs done when it was stopped at 3549 s
     - 119 to 183 s each (median 157 s, the first 12)

A kgain run took 89 to 140 s (median 122 s), against 44 to 74 s (median 51 s) in the run of commit 8e8eeb7, and a
pwm run 119 to 183 s, against 64 to 113 s. At these rates, with two runs at a time, the pwm runs take about 43 more
minutes after kgain, kgain50, charge and idle about 15 and the faults (four builds and six kgain runs) about 16, so
the whole run needs about two hours on two cores. The six-core run on commit 46ef5eb took 44.7 minutes (``time``:
2683 s of wall time, 12115 s of user time). The causes are the extracted cell's devices (343 MOS devices against
250, and 22 resistor pieces, each with a voltage coefficient that ngspice evaluates as an expression), the copy's
events in every converting half, and about 19% more Newton iterations. The 60-minute limit is not met; palmo_cell-
benches:cost in signoff/pending holds it open.

The run of commit 8e8eeb7, before this issue:

CI steps
--------

.ci/run was timed on a fresh clone of commit 8e8eeb7 (revision B with the steering follower, the longer boundary
interval, RUN in every half and the idle bench at three levels), with an empty HOME, ``CI=true`` and a copy of the
shared folder beside it, pinned to two cores of this machine (``taskset -c 0,1``). No other simulation ran on the
machine for most of the run. It ended SIGNOFF OPEN with every fault caught, after 53.9 minutes (``time`` gave
53 min 55 s of wall time and 102 min of user time). That is inside the 60 minutes, but over the 40-minute target
of revision B, which stays open in signoff/pending as palmo_cell-benches:cost. The run on commit e1301fd, before
this issue, took 57.2 minutes with other work on the remaining cores for part of the time.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Install (``make venv``: the environment and its pinned packages)
     - 17 s
   * - Unit tests (593)
     - 97 s
   * - Netlists, bench decks and layout (``make cell``)
     - 56 s
   * - Guard-ring check
     - 0 s
   * - signoff: DRC, LVS and extraction
     - 20 s
   * - signoff: every spec row (75 bench runs)
     - 2660 s
   * - signoff: the four faults, each with its own build
     - 404 s
   * - Whole run
     - 3235 s

Bench cost
----------

One run of each bench in that sign-off, from the run folder's deck to its post script, on the extracted netlist.
signoff ran two benches at a time on the two cores, so each is close to one core's time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget at tt
     - tt
     - ss_hot
     - ff_cold
     - Met
   * - kgain
     - 40 s
     - 44 s
     - 47 s
     - 53 s
     - no
   * - pwm
     - 40 s
     - 68 s
     - 65 s
     - 75 s
     - no
   * - kgain50
     - 30 s
     - 69 s
     - 78 s
     - 72 s
     - no
   * - charge
     - 30 s
     - 40 s
     - 33 s
     - 37 s
     - no
   * - idle
     - 30 s
     - 103 s
     - 95 s
     - 135 s
     - no

The 30 mismatch samples took 44 to 74 s each for kgain (median 51 s) and 64 to 113 s for pwm (median 84 s).
The idle bench now holds three levels for two samples each, six samples in all against three at VREF before,
and costs about twice as much. On commit e1301fd the same benches took 63, 71, 69, 32 and 44 s at tt.

These times move with the load on the machine, which is a virtual one: the same kgain50 deck took 70 s in one batch
and 41 s in another a few minutes later. The device loads of a run do not move with it, so the cut made by the deck
changes was measured that way too. Each bench of revision B (commit e1301fd) ran at tt once with the decks of
commit b1ca8fc and once with those of e1301fd, with ``rusage all`` added, and the cost is the transient analysis
time divided by the load time of one Newton iteration:

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations before / after
     - Device loads before / after
     - Ratio
   * - kgain
     - 32448 / 28705
     - 46464 / 39683
     - 0.85
   * - pwm
     - 38721 / 33590
     - 54859 / 46151
     - 0.84
   * - kgain50
     - 27285 / 24594
     - 39480 / 34267
     - 0.87
   * - charge
     - 14246 / 12303
     - 20951 / 17120
     - 0.82
   * - idle
     - 18349 / 17760
     - 26343 / 24176
     - 0.92

The decks before ran their first, short transient analysis before a ``reset``, which clears the counts, so the
counts before leave out about a tenth of kgain, kgain50 and charge. On the first cell (commit caf9688) the same
changes gave ratios of 0.74 (kgain), 0.82 (pwm), 0.75 (kgain50), 0.65 (charge) and 0.94 (idle).

Most of a run is the cell's own events. A half that converts or integrates costs 400 to 480 accepted time
points, at the S edge with the ramp reset, at RUN, at each comparator trip and at each input edge, and between
them the step reaches the 1 us cap. A quarter of the attempted points are rejected by the truncation error test,
and an attempted point takes 4.4 to 4.7 Newton iterations. Device evaluation is two thirds of the analysis. pwm
needs its 14 converting halves, kgain its 13 halves and idle its 12, so no half can be dropped. Looser tolerances
(``chgtol``, ``abstol``) changed INL by far more than the 0.02% FS allowed, and a larger print step saved little.
Two ways of forming the inputs inside one run were tried and dropped: XSPICE one-shots, because any XSPICE model in
the deck added about 45% to the iterations, and a behavioural source, because its pulse end has no breakpoint and
one dump was stepped over by 33 ns. The ladder bench plans XSPICE gates, so it should be timed with that in mind.
