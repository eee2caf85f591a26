Crossings outside CI
====================

CI signs palmo_cell off at three corners. Before the corners count as closed, we run the cell once at the
crossings of process, supply, temperature and R and C that CI does not reach. These runs are made by hand with
``python3 -m bloom_ladder.crossings``, and their results are kept here.

Cell and runner
---------------

Every run below was made on commit ``9983af7`` of the cell, on the schematic netlist that
``bloom_ladder.palmo.build_circuit(load_sizing())`` writes. Two batches ran later, after the working tree had
gained an uncommitted trim capacitor on V_C (``trim_int`` in ``bloom_ladder/cells/palmo_cell.toml`` and the
matching lines in ``bloom_ladder/palmo.py``). These are marked as such below. V_C is driven by a source in the pwm
benches, so we expect the trim capacitor to change those figures very little. None of these runs was repeated on
the trimmed cell.

The runner builds each deck from the bench decks of ``bloom_ladder/benches.py`` and the same model header that
signoff writes. That header contains the kit's continuous parameters for the FET corner and for R and C, the model
files, ``corners/<process>.spice`` with its specialized cells, the ``rescap`` pair for R and C, and
``.option seed=1`` with the ``[spice] options`` of ``signoff/palmo_cell.toml`` (``method=gear reltol=1e-4`` at the
time of these runs). At tt we compared the header line by line with signoff's own deck of the kgain bench, and
the two are the same. Each ngspice run uses one thread (``set ngbehavior=hsa``, ``set num_threads=1``), and no
more than three run at once. A run fails when ngspice exits non-zero or logs an error, when a measure fails, or when
an output pulse is still high as RUN falls at the end of its window. In that last case the ramp never crossed, so
the width is the window and not a conversion.

.. list-table:: Corners and crossings
   :header-rows: 1

   * - name
     - process
     - VDD
     - temperature
     - R and C
     - run in CI
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - yes
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
     - yes
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - yes
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
     - no
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
     - no
   * - ss_rc_low
     - ss
     - 1.62 V
     - 85 C
     - low
     - no
   * - ff_rc_high
     - ff
     - 1.98 V
     - -40 C
     - high
     - no
   * - ff_cold_1v62
     - ff
     - 1.62 V
     - -40 C
     - typical
     - no (start-up only)

Shortest bench at each crossing
-------------------------------

We timed the two short benches at tt. Charge took 32 s of one core and idle took 77 s, so charge is the
shortest bench of the cell and is the one run at the crossings. Idle drift at tt was 0.019% FS. The command was::

    python3 -m bloom_ladder.crossings charge ss_cold ff_hot_low ss_rc_low ff_rc_high --jobs 2 --folder /tmp/bl/crossings/runs

The CI corners were run the same way (``charge tt ss_hot ff_cold``) for comparison. The turn-on loss rows allow
0.3% FS at most and are held in CI at tt and ss_hot only.

.. list-table:: Charge bench, turn-on loss of a 5% FS pulse
   :header-rows: 1

   * - name
     - FS (us)
     - dump p05 (% FS)
     - removal n05 (% FS)
     - ngspice CPU (s)
     - result
   * - tt
     - 8.362
     - 0.174
     - 0.084
     - 32.8
     - pass
   * - ss_hot
     - 12.325
     - 0.277
     - 0.066
     - 29.5
     - pass
   * - ff_cold
     - 5.541
     - 0.198
     - 0.094
     - 36.0
     - pass
   * - ss_cold
     - 22.245 (clipped)
     - -0.874
     - -0.951
     - 28.7
     - **fail**, FS conversion has no CMP_MAIN edge
   * - ff_hot_low
     - 9.659
     - 0.166
     - 0.067
     - 25.8
     - pass
   * - ss_rc_low
     - 6.929
     - **0.343**
     - 0.098
     - 33.4
     - **fail**, dump loss above 0.3% FS
   * - ff_rc_high
     - 9.747
     - 0.150
     - 0.066
     - 34.8
     - pass

At ss_cold the FS conversion (V_C = VREF + 0.5 V) never ends on a CMP_MAIN edge. OUT stays high until RUN falls,
so the bench reads the window (22.245 us) as FS. Every charge figure at ss_cold is scaled from that false FS and
means nothing. A separate deck that saves the ramp shows it passing 1.31 V near 11 us and running on to VDD, while
CMP_MAIN stays low. At ss_rc_low the loss of a 5% FS dump is 23.7 ns, which is 0.343% FS against the 0.3% FS of
the row. FS is small at that crossing (6.93 us), because low R and C raise every current.

R6, conversion below VREF at ss, 1.62 V, -40 C
----------------------------------------------

The pwm bench ran at ss_cold over VREF - 0.45 V to VREF - 0.1 V in 50 mV steps. A level at +0.5 V is added, as the
pwm measure needs it for FS. The command was::

    python3 -m bloom_ladder.crossings dead_band ss_cold --folder /tmp/bl/crossings/runs

A level converts when its pulse lies in the negative half alone, both comparators give an edge there, and the pulse
ends before RUN falls. The INL is the largest residual of a least-squares line through those eight levels alone.

.. list-table:: Widths below VREF at ss_cold
   :header-rows: 1

   * - V_C - VREF (V)
     - width (us)
     - residual (ns)
     - converts
   * - -0.45
     - 6.7133
     - 4.1
     - yes
   * - -0.40
     - 5.9645
     - 11.6
     - yes
   * - -0.35
     - 5.2299
     - 4.9
     - yes
   * - -0.30
     - 4.5084
     - -15.0
     - yes
   * - -0.25
     - 3.7686
     - -16.5
     - yes
   * - -0.20
     - 3.0191
     - -8.3
     - yes
   * - -0.15
     - 2.2663
     - 3.1
     - yes
   * - -0.10
     - 1.5120
     - 16.0
     - yes

Every level converts, so there is no dead band below VREF. The largest residual is 16.5 ns. FS at this crossing
cannot be measured (see below), so we state the INL against the FS of the line itself, 0.5 V times its slope,
which is 7.413 us. That gives 0.22% FS, within the 0.5% FS of the INL row. The runner also prints 0.074% FS
against the clipped 22.245 us, which flatters it. The R6 verdict below VREF is a pass. The run took 96 s of one
core, and it exits 1, because its +0.5 V level has the same failure as the charge bench.

Conversion above VREF at ss, 1.62 V, -40 C
-------------------------------------------

The top of the range fails at ss_cold. The full pwm bench (``python3 -m bloom_ladder.crossings pwm ss_cold``,
121 s) converts every level from -0.5 V to +0.4 V but gives no CMP_MAIN edge at +0.5 V. That run was made on
``9983af7`` with a version of the runner that did not yet print widths, so its widths were read afterwards from its
data file with ``crossings.level_figures``. The negative full scale is 7.468 us. The finer run below was made on the
trimmed working tree::

    python3 -m bloom_ladder.crossings top_band ss_cold --folder /tmp/bl/crossings/runs

.. list-table:: Widths above VREF at ss_cold
   :header-rows: 1

   * - V_C - VREF (V)
     - width (us)
     - on the line through +0.1 V to +0.3 V (us)
     - converts
   * - +0.40
     - 6.510
     - 6.098
     - yes, 0.41 us long
   * - +0.42
     - 7.053
     - 6.403
     - yes, 0.65 us long
   * - +0.44
     - 7.757
     - 6.708
     - yes, 1.05 us long
   * - +0.46
     - 9.161
     - 7.013
     - yes, 2.15 us long
   * - +0.48
     - no edge
     - 7.318
     - no
   * - +0.50
     - no edge
     - 7.623
     - no

The ramp is straight over this range, so the extra width is CMP_MAIN's delay. It grows from about +0.4 V and
the comparator stops tripping between +0.46 V and +0.48 V, that is V_C near 1.28 V on a 1.62 V supply. The
complementary lvt pairs therefore do not cover VREF + 0.5 V at ss, 1.62 V, -40 C. This is a failure of the cell at
the crossing, and it must be mended or listed in ``signoff/pending`` with these figures.

R7, start-up at -40 C
---------------------

The start-up bench ramps VDD from 0 V to 1.62 V in 10 us, and the nominal current is its tt figure at 1.8 V. The
command was::

    python3 -m bloom_ladder.crossings startup ss_cold ff_cold_1v62 --jobs 3 --folder /tmp/bl/crossings/runs

.. list-table:: Start-up
   :header-rows: 1

   * - name
     - iref (nA)
     - share of tt
     - settling (us)
     - ngspice CPU (s)
     - result
   * - tt
     - 274.18
     - 1
     - 0.88
     - 15.1
     - nominal
   * - ss_cold
     - 317.80
     - 1.159
     - 3.20
     - 19.1
     - pass
   * - ff_cold_1v62
     - 300.20
     - 1.095
     - 2.24
     - 17.2
     - pass

Both -40 C cases start and settle well above half of the nominal current, so R7 passes. Each also converted
VREF + 0.25 V after start-up (3.77 us at ss_cold and 3.92 us at ff_cold_1v62). Note that the start-up deck of
``bloom_ladder/benches.py`` probes the mirror diode as a ``pfet_01v8``, while the cell draws it as a
``pfet_01v8_lvt``. With the deck as written, ngspice logs ``no such vector`` and still exits 0. The runner therefore
names the probe from the device model in the circuit.

pwm at two more crossings
-------------------------

Because the top of the range failed at ss_cold, we also ran the full pwm bench at the two other 1.62 V crossings,
on the trimmed working tree::

    python3 -m bloom_ladder.crossings pwm ss_rc_low ff_hot_low --jobs 2 --folder /tmp/bl/crossings/runs

.. list-table:: pwm
   :header-rows: 1

   * - name
     - FS (us)
     - INL (% FS)
     - zero offset (% FS)
     - ngspice CPU (s)
     - result
   * - ss_rc_low
     - 6.917
     - **1.267**
     - 0.176
     - 120.6
     - **fail**, INL above 0.5% FS
   * - ff_hot_low
     - 9.647
     - 0.349
     - 0.066
     - 122.0
     - pass

Every level converts at both crossings. At ss_rc_low the +0.5 V width (6.917 us) is 0.108 us longer than
1.25 times the +0.4 V width, and the -0.5 V width is 6.753 us, which points again at CMP_MAIN slowing near the top
of the range at 1.62 V.

Open items
----------

- ss_cold: no CMP_MAIN edge for V_C at VREF + 0.48 V and above, and a delay that adds 0.41 us at +0.40 V. FS cannot
  be measured there.
- ss_rc_low: turn-on loss of a 5% FS dump 0.343% FS (limit 0.3% FS), and pwm INL 1.267% FS (limit 0.5% FS).
- pwm was not run at ff_rc_high, and kgain, kgain50 and idle were not run at any crossing.
- None of these runs was made on the extracted netlist.
