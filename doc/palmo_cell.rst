palmo_cell
==========

palmo_cell is the Palmo integrator of the ladder, with one input structure and K programmed by unit counts
to 9/11 (0.818), the nearest ratio to K1 = 0.821 of the worked example with C_INT at most 16 units. It holds
its state as V_C on C_INT (11 units of 10 x 10 um cap_mim_m3_1) and reads it out with a ramp on C_R
(9 units of the same). One gate-switched pfet_01v8 source and one gate-switched nfet_01v8 sink charge C_INT
while the cell integrates and the ramp while it converts, so K is the capacitor ratio alone. Every device size
and unit count is set in bloom_ladder/cells/palmo_cell.toml, and bloom_ladder/palmo.py builds the circuit
from it.

Blocks
------

Bias
   A V_GS over R reference: the gate of an nfet_01v8 (REF) sits across a chain of ten res_xhigh_po_0p35
   segments (25 um each), a follower keeps the drain at the gate, and a low-threshold pfet mirror (BY)
   returns the current. A 0.8 pF MOS capacitor on the follower gate (BX) compensates the loop. Without it the
   loop oscillates with a period of 0.435 us (2.3 MHz), BX swinging from 0.005 V to 1.69 V, and the post
   script voided the run because VL left the supply (kgain at tt on the schematic, commit 659a472 with BXC left
   out of a scratch copy of bloom_ladder/palmo.py). RATE
   shorts eight of the ten segments for 50 kHz sampling. The start-up branch pulls a sense node up through
   two long pfets while the bias gate is low, and a kick device then lifts the follower gate. The reference
   current was 274 nA at tt in the startup run of doc/crossings.rst (commit 9538865, schematic netlist).

Source and sink
   The sink's gate line LN is a cascoded diode fed from the bias mirror, and the source's gate line LP is a
   cascoded diode fed from a copy of LN. Every copy sits at the drain voltage of the device it copies, so the
   source and sink differ only by mismatch. Each output device (2/1 um) has an always-on cascode whose gate
   comes from a wide-swing bias stack. The gate of each is switched between its line and its rail by an
   nfet pass device and a rail device, with break-before-make logic, and the drains never switch.

Steering
   Two transmission gates connect the common node of the source and sink to V_C while CONV is low and to
   the ramp while CONV is high. CONV moves in the middle of the boundary interval, after the ramp and the
   common node have been reset to the ramp start level.

Ramp start
   Two res_high_po_0p35 chains from VREF (six segments of 8.5 um each), fed by bias copies at 2.5 times the
   reference current, give VH and VL at VREF +- VPRE. They replace the res_xhigh_po chains of the first
   layout, whose model turns negative near 100 V. RATE shorts five of the six segments through a
   low-threshold nfet, because the switch sits near VREF, where a regular device barely conducts at 1.62 V.
   Reset transmission gates with low-threshold n sides hold the ramp at VL through the boundary interval of
   a positive half and at VH in a negative half, and bring it within a few percent of VPRE in the 0.4 us
   boundary interval at 50 kHz.

Comparators
   CMP_MAIN compares the ramp with V_C and CMP_ZERO compares it with VREF. Both are the same clamped
   comparator with complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs, diode loads with
   cross-coupled positive feedback, and a summing output stage, all low-threshold. Each input pair sits in
   its own closed tap guard ring. The output is high while the ramp is above the reference.

Output logic
   OUT is high from the CMP_ZERO edge to the CMP_MAIN edge in a positive half, and the same with both comparators
   inverted in a negative half. OUT is also gated by ARM, a dynamic node that charges while RUN is high and
   CMP_ZERO still reads the start side of VREF, and is cleared when RUN falls. OUT can therefore start only on a
   CMP_ZERO edge after RUN, and a ramp still settling at RUN gives no pulse rather than two. ARM is not a latch
   because a latch here rested on its balance point in the simulator: with device bypass, ARM fell from 1.8 V to
   9 mV in one time step in kgain at tt on the schematic, and without bypass it sat at 0.86 V for 1.7 us and lost
   the mix output (a latch version, not committed, on top of commit caf9688). Once both comparators have tripped,
   the source or sink stops, so the ramp ends near the larger of V_C and VREF. The logic is drawn at transistor
   level.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VREF
     - analog in
     - mid-supply reference
   * - VC
     - analog inout
     - integrating node
   * - XIP, XIN
     - digital in
     - dump and remove
   * - S
     - digital in
     - sign clock
   * - CONV
     - digital in
     - high in the convert phase
   * - RUN
     - digital in
     - ramp runs while high
   * - RATE
     - digital in
     - high for 50 kHz sampling
   * - OUT
     - digital out
     - signed PWM output

LOSS is left out of this unterminated cell.

Layout
------

The layout is drawn by Magic from Tcl that bloom_ladder/layout writes, with the kit's device generators and
the generator's own routing. C_INT and C_R share one interleaved 4 x 5 array of MIM units over the device
rows, and a small MIM unit (TRIM) on V_C balances the wiring and gate capacitance that the ramp node carries,
so the extracted K stays on the drawn ratio. The floorplan is bloom_ladder/layout/palmo_cell.toml.

Benches
-------

The benches are generated for the cell by ``make cell`` as xschem testbenches and netlisted into plain
ngspice decks under build/palmo_cell/benches. The figures are computed by bloom_ladder/measure.py from the
waveforms each deck writes.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - kgain
     - measures FS, integrates 25% and 75% FS of each sign and a mixed case, each converted in the next
       half, and averages the supply current
   * - kgain50
     - kgain at 50 kHz timing with RATE high
   * - pwm
     - drives V_C over 11 levels in VREF +- 0.5 V and at VREF +- 1 mV, fits a line through the signed
       widths and prints the comparator edge times of each half
   * - charge
     - integrates 5%, 25% and 75% FS pulses of each sign and prints the turn-on loss
   * - idle
     - leaves V_C undriven over several samples with a conversion in each and prints the drift per sample
   * - startup
     - ramps VDD from 0 V in 10 us and converts once (outside CI, doc/crossings.rst)

Measured figures
----------------

Every figure in the table comes from one run: ``.ci/run`` on a fresh clone of commit 64b6e93, which ran
``signoff run signoff/palmo_cell.toml`` on the extracted netlist of the generated layout and ended SIGNOFF OPEN.
The figures were read from build/signoff/palmo_cell/spec/values.csv and the post logs of that run, record by
record. An earlier version of this table credited the same kgain, charge and idle figures to the CI run of
commit b05942f. That run's pwm figures differ, because commit 4826952 changed the pwm bench, and they are not
used here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Status
   * - K error (%)
     - 2 at most
     - 1.42
     - 1.60
     - 1.66
     - met
   * - k_pos, k_neg
     - (against 9/11 = 0.818)
     - 0.818, 0.814
     - 0.817, 0.811
     - 0.820, 0.817
     -
   * - Sign balance (%)
     - (part of K error)
     - 1.42
     - 1.60
     - 1.66
     -
   * - K sigma/mean, positive inputs
     - 0.01 at most
     - 0.0035
     -
     -
     - met
   * - K sigma/mean, negative inputs
     - 0.01 at most
     - 0.042
     -
     -
     - missed
   * - INL (% FS)
     - 0.5 at most
     - 0.38
     - 0.56
     - 0.37
     - missed at ss_hot
   * - Zero offset (% FS)
     - 1 at most
     - 0.12
     - 0.16
     - 0.11
     - met
   * - Zero offset, 30 mismatch samples (% FS)
     - 1 at most
     - -7.9 to +5.8, 2 samples without a figure
     -
     -
     - missed
   * - Supply current (uA)
     - 20 at most
     - 3.12
     - 2.37
     - 4.22
     - met
   * - Area (um2)
     - 15000 at most, 8000 stretch
     - 5836
     -
     -
     - met
   * - Sign balance, 30 mismatch samples (%)
     - +-2 (project row)
     - -100 to +40.6, 29 outside
     -
     -
     - missed
   * - Dead zone (% FS)
     - +-0.3 (project row)
     - 0.20
     - 0.60
     - 0.19
     - missed at ss_hot
   * - Turn-on loss, 5% FS dump (% FS)
     - +-0.3 (project row)
     - 0.45
     - 0.70
     -
     - missed
   * - Turn-on loss, 5% FS removal (% FS)
     - +-0.3 (project row)
     - 0.15
     - 0.09
     -
     - met
   * - Idle drift per sample (% FS)
     - 1 at most (project row)
     - 0.099
     - 0.086
     - 0.091
     - met
   * - K error at 50 kHz (%)
     - 2 at most (stretch)
     - 2.84
     - no figure
     - 2.42
     - missed
   * - FS (us)
     -
     - 9.34
     - 13.55
     - 6.28
     -
   * - FS at 50 kHz (us)
     -
     - 1.72
     - no figure
     - 1.20
     -

The three faults of the specification were all caught in the same run's faults group (4 of 4 items). Every row
that is missed is listed in signoff/pending with its figure and reason, and the crossings are in doc/crossings.rst.

Open problems
-------------

Every item below comes from the same run unless it names another.

- The comparator offset is far from its budget. Across the 30 mismatch samples the zero offset spreads over
  several percent of FS, so the offset sigma of a comparator is many times its 0.9 mV budget. Offset nulling is
  the fix (R13 in doc/design_review.rst).
- Mismatch sample 4 gives a low k_neg and no mix output in kgain, and samples 20 and 29 give no full-scale pulse
  in pwm. The design review traced these to the res_xhigh_po start chains, which the simulator takes to hundreds
  of volts in one step, so they are solver faults and not circuit failures (R14).
- The turn-on loss of a 5% FS dump misses its row at tt and ss_hot, and the extra charge of the extracted source
  gate is not traced. signoff/pending quotes 0.17% FS on the schematic without naming a run. The only recorded
  schematic figure at tt is 0.174% FS, from the charge bench on commit 9983af7
  (``python3 -m bloom_ladder.crossings charge tt ss_hot ff_cold``, doc/crossings.rst of commit c113f52). That
  cell had regular-Vt comparator loads and no trim capacitor, so the two figures do not come from one cell.
- At 50 kHz, case n25 at ss_hot gives two output pulses, and K error is over 2% at tt and ff_cold (R14).
