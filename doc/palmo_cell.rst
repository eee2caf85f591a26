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
   returns the current. A 0.8 pF MOS capacitor on the follower gate (BX) keeps the loop stable, because
   without it the loop oscillated near 3 MHz and the source current followed it. RATE shorts eight of the
   ten segments for 50 kHz sampling. The start-up branch pulls a sense node up through two long pfets
   while the bias gate is low, and a kick device then lifts the follower gate. The reference current is
   about 274 nA at tt.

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
   Two resistor chains from VREF, fed by bias copies, give VH and VL at VREF +- VPRE. Reset transmission
   gates hold the ramp at VL through the boundary interval of a positive half and at VH in a negative half.
   RATE shorts four of the five segments of each chain, so VPRE does not follow the fivefold current.

Comparators
   CMP_MAIN compares the ramp with V_C and CMP_ZERO compares it with VREF. Both are the same clamped
   comparator with complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs, diode loads with
   cross-coupled positive feedback, and a summing output stage, all low-threshold. Each input pair sits in
   its own closed tap guard ring. The output is high while the ramp is above the reference.

Output logic
   OUT is high from the CMP_ZERO edge to the CMP_MAIN edge in a positive half, and the same with both
   comparators inverted in a negative half. Once both comparators have tripped, the source or sink stops,
   so the ramp ends near the larger of V_C and VREF and the next reset moves it little. The logic is drawn at
   transistor level.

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

The benches are generated for the cell by ``bloom-ladder cell palmo_cell`` as xschem testbenches and
netlisted into plain ngspice decks under build/palmo_cell/benches. The figures are computed by
bloom_ladder/measure.py from the waveforms each deck writes.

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

The table is filled from the sign-off run named below it.
