Crossings outside CI
====================

CI signs palmo_cell off at three corners. Before the corners count as closed, we run the cell once at the
crossings of process, supply, temperature and R and C that CI does not reach. These runs are made outside CI, and
their results are kept here.

Runner
------

The crossings run through signoff itself. signoff/palmo_cell_crossings.toml includes the locked limits and the
project's rows (signoff/palmo_cell.rows.toml, which signoff/palmo_cell.toml includes too), names each crossing
below as a ``[[corner]]``, and runs the benches of CI with the same decks, the same cell and the same ``[spice]``
options, plus the dead_band, top_band and injection variants. CI never runs this file whole.
``make crossings BENCH=pwm CORNERS="ss_cold ss_rc_low"`` runs ``signoff sim`` on it with ``--samples 0`` into
build/crossings/BENCH, and ``python3 -m bloom_ladder.crossings figures`` then prints every figure from the run logs,
because ``signoff sim`` shows 30 figures of a run. ``make inject`` runs the injection pair the same way, on a
schematic variant of the cell with a source at the CMP_ZERO reference gates. The project no longer writes its own
model header or runs ngspice itself for these.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - process
     - VDD
     - temperature
     - R and C
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_rc_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_cold_1v62
     - ff
     - 1.62 V
     - -40 C
     - typical

Revision B, part 3
------------------

The cell with the sink copy (commit 21f9760, whose cell the later commits of this issue do not change) ran kgain at
the five crossings on the extracted netlist, five runs at a time on six cores of this machine, and the startup
bench at ss and ff at -40 C on the schematic, beside tt for the verdict's nominal::

    make crossings BENCH=kgain CORNERS="ss_cold ff_hot_low ss_rc_low ff_rc_high ff_cold_1v62" JOBS=5
    signoff sim signoff/palmo_cell_crossings.toml startup --corner tt,ss_cold,ff_cold --schematic --samples 0 -j 3 \
        --out build/crossings/startup
    python3 -m bloom_ladder.crossings figures build/crossings/BENCH BENCH

The startup figures were read from commit f0006ab, whose cell is that of 21f9760. signoff held the kgain runs to
the locked rows and the project's rows, and exited 1 because rows missed.

.. list-table:: kgain at the crossings, extracted netlist
   :header-rows: 1

   * - name
     - k_pos, k_neg
     - K error (%)
     - sign balance (%)
     - copy ratio (%)
     - copy settling (%)
     - copy drift (%)
     - dead zone (% FS)
     - FS (us)
     - supply (uA)
   * - ss_cold
     - 0.828, 0.814
     - 1.24
     - +0.28
     - -0.12
     - **+4.58**
     - -0.004
     - **+0.37**
     - 9.29
     - 5.97
   * - ff_hot_low
     - 0.816, 0.815
     - **2.22**
     - **-2.22**
     - **+1.00**
     - **-0.67**
     - +0.005
     - **-0.38**
     - 9.90
     - 6.76
   * - ss_rc_low
     - 0.824, 0.818
     - 1.34
     - -1.34
     - **+0.59**
     - **+0.25**
     - +0.047
     - +0.25
     - 7.28
     - 6.33
   * - ff_rc_high
     - 0.816, 0.810
     - 1.04
     - -1.04
     - +0.19
     - **-0.44**
     - +0.003
     - -0.21
     - 11.41
     - 7.66
   * - ff_cold_1v62
     - 0.823, 0.813
     - 0.92
     - -0.92
     - +0.22
     - **-0.20**
     - -0.003
     - +0.15
     - 9.34
     - 7.17

Bold figures miss their rows: K error 2% (locked), copy ratio +-0.5%, copy settling +-0.1%, dead zone
+-0.3% FS. No output pulse ended with RUN. The copy ratio misses at ff_hot_low (ff, 1.62 V, 85 C) and ss_rc_low,
where the sign balance follows it, and K error at ff_hot_low is that sign balance. The settling misses everywhere,
worst at ss_cold, where C_M is still moving at the end of the 5 us slot. These are open in signoff/pending under
bloom:crossings.

.. list-table:: startup, schematic netlist: FS, then a dump of 75% FS, a removal of 50% FS after one copy, and a
   dump of 25% FS
   :header-rows: 1

   * - name
     - reference settles (us)
     - FS (us)
     - sign balance (%)
     - verdict
   * - tt
     - 1.76
     - 8.16
     - -1.08
     - (nominal)
   * - ss_cold
     - 3.69
     - 8.35
     - -0.23
     - start-up PASS
   * - ff_cold
     - 1.23
     - 5.78
     - -1.58
     - start-up PASS

The first removal after power-up comes after a single copy, so these sign balances show that the precharge and
that copy set the sink within the +-2% that kgain's row allows. On an earlier version without a working precharge
(the detector released it before the replica had settled, commit d82f034), the same bench read +7.8% at tt.

Revision B, part 2
------------------

The cell of revision B with the steering follower and the longer boundary interval ran pwm and idle at the five
crossings on the extracted netlist, each with two runs at a time on two cores of this machine. The pwm runs were
made on commit ``be225d9``, whose cell and pwm deck are those of ``8e8eeb7``, and the idle runs on ``8e8eeb7``::

    python3 -m bloom_ladder.crossings decks
    taskset -c 6,7 signoff sim signoff/palmo_cell_crossings.toml pwm \
        --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,ff_cold_1v62 --samples 0 -j 2 --out build/crossings/pwm
    taskset -c 4,5 signoff sim signoff/palmo_cell_crossings.toml idle \
        --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,ff_cold_1v62 --samples 0 -j 2 --out build/crossings/idle
    python3 -m bloom_ladder.crossings figures build/crossings/BENCH BENCH

The pwm runs were made before the project's rows were shared with this file, so signoff held them to the locked
rows alone. We compare the idle and window figures with the project's rows here. The times are those of the run
folders, deck written to post script done.

.. list-table:: pwm, with the terms of t_on + FS (1 + VPRE / 0.5 V) + t_d <= 0.9 (0.8 T/4) = 18 us (R18)
   :header-rows: 1

   * - name
     - FS (us)
     - t_on (us)
     - VPRE (mV)
     - t_d (us)
     - sum (us)
     - share of 18 us
     - INL (% FS)
     - zero offset (% FS)
     - time (s)
   * - ss_cold
     - 8.453
     - 0.084
     - 35.0
     - 0.321
     - 9.449
     - 0.525
     - **0.573**
     - 0.176
     - 76
   * - ff_hot_low
     - 10.781
     - 0.082
     - 35.8
     - 0.402
     - 12.037
     - 0.669
     - 0.378
     - 0.194
     - 73
   * - ss_rc_low
     - 7.812
     - 0.094
     - 34.7
     - 0.447
     - 8.894
     - 0.494
     - **0.792**
     - 0.221
     - 67
   * - ff_rc_high
     - 10.788
     - 0.083
     - 40.7
     - 0.381
     - 12.130
     - 0.674
     - 0.308
     - 0.138
     - 104
   * - ff_cold_1v62
     - 8.751
     - 0.070
     - 37.7
     - 0.336
     - 9.816
     - 0.545
     - 0.462
     - 0.154
     - 83

Every level converts and no output pulse is cut by RUN at any crossing. The full-scale conversion takes at most
0.674 of the 18 us that the plan allows at these crossings, so the slowest case of the cell stays ss_hot of CI (0.847
of 18 us in the CI run of commit 8e8eeb7, doc/palmo_cell.rst). The sum of the terms reads 0.03 to 0.15 us more than the time from RUN
to the CMP_MAIN edge read directly (``fs_total_us``), because FS already holds the delay difference of the two
comparators and t_d counts CMP_MAIN's delay again, so the sum errs on the safe side. INL misses its row at ss_cold
and ss_rc_low, as on the first cell (0.608% and 0.672% FS there); it is comparator work (R13, issue 9).

.. list-table:: idle, drift of the undriven V_C per sample (% FS; project rows +-0.05)
   :header-rows: 1

   * - name
     - VREF + 0.4 V
     - VREF - 0.4 V
     - VREF
     - loss at +0.4 V (% of V_C - VREF)
     - loss at -0.4 V (% of V_C - VREF)
     - time (s)
   * - ss_cold
     - -0.0410
     - 0.0261
     - 0.0057
     - 0.051
     - 0.033
     - 78
   * - ff_hot_low
     - -0.0345
     - 0.0207
     - -0.0051
     - 0.043
     - 0.025
     - 72
   * - ss_rc_low
     - -0.0431
     - 0.0257
     - -0.0044
     - 0.054
     - 0.032
     - 63
   * - ff_rc_high
     - -0.0203
     - 0.0240
     - 0.0088
     - 0.025
     - 0.030
     - 71
   * - ff_cold_1v62
     - -0.0360
     - 0.0273
     - 0.0131
     - 0.045
     - 0.034
     - 62

Each drift is the larger of the level's two samples. Every crossing holds the idle rows. The first cell lost about
0.75% of V_C - VREF per sample at tt (R17), and this cell loses 0.025% to 0.054% at the crossings. The largest
figure, -0.043% FS at ss_rc_low, leaves 0.007% FS of margin to the row.

kgain, kgain50, charge and startup were not run at the crossings on revision B. Issue 8 runs kgain and startup
there with the sink copy, and issue 9 runs pwm again with the R6 dead-band run.

First cell
----------

The runs below were made on the first cell, before revision B, with the project's own runner of that time
(``python3 -m bloom_ladder.crossings`` on commit ``9538865``), which wrote the model header that signoff writes
and ran ngspice itself. That runner is retired.

Cell and runner of the first cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run below was made on commit ``9538865``, on the schematic netlist that
``bloom_ladder.palmo.build_circuit(load_sizing())`` writes. That cell has the low-threshold loads, feedback devices
and output mirrors in both comparators, the trim capacitor on V_C, and the shorter kgain, pwm and idle benches.
``bloom_ladder/palmo.py``, ``bloom_ladder/cells`` and ``bloom_ladder/benches.py`` were the same as in
``9538865`` before and after the runs. ``bloom_ladder/crossings.py`` was that of ``9538865``, except that
``level_figures`` gained checks of the schedule fields while the runs went on. The checks change no figure. None of
these runs was made on the extracted netlist.

The runner builds each deck from the bench decks of ``bloom_ladder/benches.py`` and the model header that
signoff writes: the kit's continuous parameters for the FET corner and for R and C, the model files,
``corners/<process>.spice`` with its specialized cells, the ``rescap`` pair for R and C, and ``.option seed=1``
with the ``[spice] options`` of ``signoff/palmo_cell.toml``, which were ``method=gear reltol=1e-4``. Each ngspice run
uses one thread, and no more than three ran at once. A run fails when ngspice exits non-zero or logs an error,
when a measure fails, or when an output pulse is still high as RUN falls at the end of its window.

The runner does not hold the charge and pwm figures against limits. We compare them below with the rows of
``signoff/palmo_cell.limits.toml`` and ``signoff/palmo_cell.toml``: INL at most 0.5% FS, zero offset at most
1% FS, turn-on loss within 0.3% FS.

Results
~~~~~~~

The commands were run from the repository root, each prefixed with ``taskset -c 2-6``::

    python3 -m bloom_ladder.crossings dead_band ss_cold --folder /tmp/bl/rerun/runs
    python3 -m bloom_ladder.crossings top_band ss_cold --folder /tmp/bl/rerun/runs
    python3 -m bloom_ladder.crossings pwm ss_cold --folder /tmp/bl/rerun/runs
    python3 -m bloom_ladder.crossings pwm ss_rc_low ff_hot_low ff_rc_high --jobs 3 --folder /tmp/bl/rerun/runs
    python3 -m bloom_ladder.crossings charge ss_cold ff_hot_low ss_rc_low ff_rc_high --jobs 3 --folder /tmp/bl/rerun/runs
    python3 -m bloom_ladder.crossings startup ss_cold ff_cold_1v62 --jobs 3 --folder /tmp/bl/rerun/runs
    python3 -m bloom_ladder.crossings dead_band tt ff_hot_low ss_rc_low --jobs 3 --folder /tmp/bl/rerun/runs

The first command exits 1, and every other exits 0. The last one was added to see whether the dead-band failure
at ss_cold shows up at other crossings.

.. list-table:: Summary
   :header-rows: 1

   * - bench
     - crossing
     - figure
     - ngspice CPU (s)
     - result
   * - dead_band
     - ss_cold
     - no pulse at any level below VREF
     - 31.7
     - **fail**, passes at a 0.1 us step
   * - top_band
     - ss_cold
     - every level from +0.40 V to +0.50 V converts
     - 59.6
     - pass
   * - pwm
     - ss_cold
     - INL **0.608% FS**
     - 52.7
     - **fail**
   * - pwm
     - ss_rc_low
     - INL **0.672% FS**
     - 51.7
     - **fail**
   * - pwm
     - ff_hot_low
     - INL 0.219% FS
     - 56.6
     - pass
   * - pwm
     - ff_rc_high
     - INL 0.162% FS
     - 88.4
     - pass
   * - charge
     - ss_rc_low
     - dump loss **0.345% FS**
     - 26.9
     - **fail**
   * - charge
     - ss_cold, ff_hot_low, ff_rc_high
     - dump loss 0.201% FS at most
     - 33.7, 26.7, 34.7
     - pass
   * - startup
     - ss_cold, ff_cold_1v62
     - 1.159 and 1.095 of tt
     - 12.5, 14.6 (tt 13.5)
     - pass
   * - dead_band
     - tt, ff_hot_low, ss_rc_low
     - INL 0.008, 0.054, 0.068% FS
     - 65.4, 69.2, 60.4
     - pass

Shortest bench at each crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Charge is the bench run at every crossing. We did not time it against the shortened idle and kgain50 benches on this
commit.

.. list-table:: Charge bench, turn-on loss of a 5% FS pulse
   :header-rows: 1

   * - name
     - FS (us)
     - dump p05 (% FS)
     - removal n05 (% FS)
     - ngspice CPU (s)
     - result
   * - ss_cold
     - 7.604
     - 0.201
     - 0.067
     - 33.7
     - pass
   * - ff_hot_low
     - 9.667
     - 0.166
     - 0.068
     - 26.7
     - pass
   * - ss_rc_low
     - 6.875
     - **0.345**
     - 0.106
     - 26.9
     - **fail**, dump loss above 0.3% FS
   * - ff_rc_high
     - 9.791
     - 0.149
     - 0.066
     - 34.7
     - pass

At ss_rc_low a 5% FS dump loses 23.7 ns against an FS of 6.875 us, the same failure as on the previous cell
(0.343% FS). The 25% and 75% FS dumps lose 0.342% FS there. CI holds this row at tt and ss_hot only.

pwm
~~~

.. list-table:: pwm bench
   :header-rows: 1

   * - name
     - FS (us)
     - INL (% FS)
     - worst level
     - zero offset (% FS)
     - ngspice CPU (s)
     - result
   * - ss_cold
     - 7.603
     - **0.608**
     - +0.3 V, 46.2 ns
     - 0.176
     - 52.7
     - **fail**, INL above 0.5% FS
   * - ss_rc_low
     - 6.872
     - **0.672**
     - +0.5 V, 46.2 ns
     - 0.137
     - 51.7
     - **fail**, INL above 0.5% FS
   * - ff_hot_low
     - 9.664
     - 0.219
     - -0.5 V, 21.2 ns
     - 0.149
     - 56.6
     - pass
   * - ff_rc_high
     - 9.787
     - 0.162
     - +0.5 V, 15.8 ns
     - 0.067
     - 88.4
     - pass

Every level converts at all four crossings, and both comparators give an edge in every half. The worst level is
the largest residual of the least-squares line through all thirteen levels. At ss_cold the +0.3 V width is 4.624 us,
where the line gives 4.578 us. At ss_rc_low the +0.5 V width is 6.872 us, where the line gives 6.825 us.

We ran the two failing pwm decks and the failing charge deck again with a 0.1 us largest step (``tran`` with
``tmax`` set, the same options otherwise). INL came out 0.603% FS at ss_cold and 0.649% FS at ss_rc_low, and the
dump loss at ss_rc_low 0.346% FS, so these failures are not an artefact of the 1 us step.

R6, conversion below VREF at ss, 1.62 V, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dead_band deck converts +0.5 V and then VREF - 0.45 V to VREF - 0.1 V in 50 mV steps, each level in both
halves. At ss_cold the +0.5 V level converts in its positive half (7.299 us). In the negative half that follows,
CMP_MAIN goes high next to CMP_ZERO, and both stay high to the end of the run. No level below VREF gives a pulse,
so the runner reports a dead band at every level, with ``line_fs_us`` 0 and ``dead_band_inl_pct_line_fs`` NaN.
The same deck at tt, ff_hot_low and ss_rc_low converts every level, with a dead-band INL of 0.008, 0.054 and
0.068% FS.

The lock-up does not survive a finer step. We ran the ss_cold deck to 151 us with ``reltol=1e-5``, and the whole
deck with a 0.1 us largest step (``tran`` with ``tmax`` set, 84 s of one core), and measured the data with the
runner's functions. In both runs the comparators fall back in the negative half. The +0.5 V width moves from
7.299 us to 7.601 us, which matches the 7.603 us FS of the pwm bench.

.. list-table:: Widths below VREF at ss_cold, 0.1 us largest step
   :header-rows: 1

   * - V_C - VREF (V)
     - width (us)
     - residual (% FS)
   * - -0.45
     - 6.831
     - -0.021
   * - -0.40
     - 6.086
     - -0.235
   * - -0.35
     - 5.299
     - 0.119
   * - -0.30
     - 4.535
     - 0.168
   * - -0.25
     - 3.781
     - 0.086
   * - -0.20
     - 3.024
     - 0.036
   * - -0.15
     - 2.269
     - -0.035
   * - -0.10
     - 1.515
     - -0.117

Every level converts, and the dead-band INL is 0.235% FS against both the measured FS and the FS of the line, so
this run passes R6. At ``reltol=1e-4`` with the 1 us step that the print step sets, the deck is not converged at
ss_cold, and the run at the project's options fails. R6 therefore passes only at a finer step than CI uses.

Conversion above VREF at ss, 1.62 V, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the previous cell (commit ``9983af7``), CMP_MAIN gave no edge at ss_cold for V_C at VREF + 0.48 V and above, so
FS could not be measured there. On ``9538865`` it gives one at every level.

.. list-table:: Widths above VREF at ss_cold
   :header-rows: 1

   * - V_C - VREF (V)
     - width (us)
     - converts
   * - +0.40
     - 6.092
     - yes
   * - +0.42
     - 6.399
     - yes
   * - +0.44
     - 6.699
     - yes
   * - +0.46
     - 7.001
     - yes
   * - +0.48
     - 7.305
     - yes
   * - +0.50
     - 7.607
     - yes

Each 20 mV step adds 0.301 us to 0.307 us, so the delay that grew from +0.40 V on the previous cell is gone. None
of the levels gives a pulse in the negative half. The only change to the comparators since ``9983af7`` is the
low-threshold loads, feedback devices and output mirrors, and V_C is driven by a source in this bench, so the trim
capacitor does not enter. We take the missing edge as fixed by the low-threshold devices. The previous cell was
not rerun with the finer step, though, so part of the old failure could also have been numerical.

R7, start-up at -40 C
~~~~~~~~~~~~~~~~~~~~~

The start-up bench ramps VDD from 0 V to the crossing's supply in 10 us. The nominal current is the tt figure at
1.8 V, and a crossing passes at half of it or more.

.. list-table:: Start-up
   :header-rows: 1

   * - name
     - iref (nA)
     - share of tt
     - settling (us)
     - VREF + 0.25 V after start-up (us)
     - ngspice CPU (s)
     - result
   * - tt
     - 274.18
     - 1
     - 0.88
     - 4.183
     - 13.5
     - nominal
   * - ss_cold
     - 317.80
     - 1.159
     - 3.20
     - 3.699
     - 12.5
     - pass
   * - ff_cold_1v62
     - 300.20
     - 1.095
     - 2.24
     - 3.925
     - 14.6
     - pass

Open items
----------

- pwm INL at ss_cold 0.573% FS and at ss_rc_low 0.792% FS on revision B, against 0.5% FS (issue 9).
- kgain, kgain50, charge and startup not yet run at the crossings on revision B, and the R6 dead-band run not
  repeated there.
- On the first cell: the turn-on loss of a 5% FS dump at ss_rc_low 0.345% FS, against 0.3% FS, and the R6 lock-up
  of the dead_band deck at ss_cold with the project's options (passing with a 0.1 us largest step).
