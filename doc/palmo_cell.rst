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
   One gate-switched pfet_01v8 source and one nfet_01v8 sink (2/1 um each), each with an always-on cascode whose
   gate comes from a wide-swing bias stack. The source's gate line LP is the master: a cascoded line diode (four
   copies of the source) is fed from the bias reference, and its loop is closed through the line buffer, so the
   buffer's offset moves the diode's drain and not the current. A MOS capacitor on the diode's drain (LPX) makes
   that node the loop's dominant pole. The sink's gate line LN is the buffered voltage of the memory capacitor
   C_M. Both buffers are the same five-transistor amplifier in unity gain, with a pfet_01v8_lvt input pair, so
   its tail stays in saturation from the source's line at ss, 1.62 V and -40 C (about 0.55 V) to the same line
   at ff and 1.98 V (about 1.3 V). Each tail is about twice the reference current. An nfet input buffer on LP left
   its tail with 25 mV at ss, 1.62 V and -40 C and slowed the dump's turn-on there. The gate of each output device
   is switched between its line and its rail by a pass device and a rail device, with break-before-make logic, and
   the drains never switch. The source's pass device is a transmission gate, because a p pass device alone barely
   conducts at LP's level at ss, 1.62 V and -40 C.

Sink copy
   In the boundary interval of every half in which CONV is high, the steering is open to C_INT, C_R and the
   follower, the source and the sink are both on into COM, and the copy switch joins COM to C_M (30 x 30 um of
   cap_mim_m3_1, about 1.9 pF, over the device rows). The loop settles where the sink carries the source's
   current at COM's level, whatever the buffer's offset, and C_M holds the sink's line until the next copy. The
   copy switch has two halves. The n half (SCP) joins COM to a middle node CMID, and the p half (SCM,
   pfet_01v8_lvt) joins CMID to C_M. Between copies a hold switch keeps CMID on LN. Only p diffusions in an
   n-well tied to LN touch C_M, and LN follows C_M within the buffer's offset, so their junctions leak next to
   nothing. An n diffusion on C_M drains it by about 0.3 pA at ss and 85 C in the kit's junction model, which
   would move the sink by up to 0.05% per sample for each such diffusion. The p half conducts weakly near the
   sink's V_GS, which the loop allows, because it carries only the error current.

   The copy logic is drawn at transistor level from CONV and RUN. COPY is high while CONV is high and RUN is low.
   C_M joins (JOIN) only after a delay set by a weak pull-down (0.42/8 um) on a MOS capacitor, so that the charge
   COM brings from V_C or the ramp goes into the line buffer through the hold switch and not into C_M, and so that
   the few nanoseconds of COPY between RUN falling and CONV falling with S at the start of an integrating half do
   not reach C_M. At the end of the slot the p half opens first and the n half follows through a weak pull-down, so
   the n half's channel charge goes to LN. A dummy pfet_01v8_lvt (the least width the kit draws) on C_M takes up
   part of the p half's injection (Checks below). The steering joins COM to the ramp only once RUN has risen, so the
   ramp takes a step of C_COM (V_CM - V_start) / C_R as it starts, a few millivolts (not measured). Both comparators
   see that step before either trips, so the output width does not move with it.

   At power-up a replica of the sink, fed by a copy of the source, sets C_M through the p half until the first copy,
   or until a delay timed by the bias current has run after the bias has started (not measured). A copy of the bias
   current pulls a detector node low once the bias has started, and a small copy of it then times the end of the
   precharge. The p half conducts weakly at ss and -40 C, so C_M needs that long to reach the replica's level (R20).

Steering
   Three transmission gates join the common node COM of the source and sink to the ramp (STR), to V_C (STI) or
   to FOL, the output of a follower whose input gates stay on V_C (STF). While CONV is high COM is on the ramp.
   While CONV is low COM is on V_C only while RUN is high, and on FOL while RUN is low, so the node comes back
   from the ramp's reset level already at V_C before it is joined to C_INT (R17). The enables of STI and STF
   are cross-coupled NOR gates with CONV and RUN as their other inputs, so one opens before the other closes
   and FOL is never joined to V_C. The steering therefore needs RUN high in the conversion window of every half,
   as a filter drives it, and not only in the convert phase.

   The follower is an n-input and a p-input five-transistor amplifier that share the output, each in unity
   gain with its tail at an eighth of the reference current: nfet_01v8_lvt 1/2 um and pfet_01v8 2/2 um input
   pairs with loads 4 um long. The n half works above about 0.5 V and the p half below about 0.9 V at tt, so
   one of them follows V_C anywhere in VREF +- 0.5 V. A DC sweep of V_C over 0.3 V to VDD - 0.3 V with COM on
   FOL gave a follower error of -2.0 to +7.8 mV at tt, -1.1 to +7.0 mV at ss, 1.62 V, 85 C, -2.4 to +7.9 mV at
   ff, 1.98 V, -40 C, -5.8 to +4.6 mV at ss, 1.62 V, -40 C and +2.1 to +9.2 mV at ff, 1.62 V, 85 C, inside the
   17 mV that the plan allows (scratch decks on the schematic netlist of commit 0eba86d with the FET sections
   of sky130.lib.spice and typical R and C, not committed). Loads 1 um long gave up to 17.6 mV at tt, from the
   drain voltage difference between each load and its copy.

Ramp start
   Two res_high_po_0p35 chains from VREF (six segments of 8.5 um each), fed by bias copies at 2.5 times the
   reference current, give VH and VL at VREF +- VPRE. They replace the res_xhigh_po chains of the first
   layout, whose model turns negative near 100 V. RATE shorts five of the six segments through a
   low-threshold nfet, because the switch sits near VREF, where a regular device barely conducts at 1.62 V.
   Reset transmission gates with low-threshold n sides hold the ramp at VL through the boundary interval of
   a positive half and at VH in a negative half. With RATE high they bring it within a few percent of VPRE in
   0.4 us at the three sign-off corners (0.4% at most), well inside the 1 us boundary interval at 50 kHz. At
   ss, 1.62 V and -40 C the reset is slower and can take most of that interval. After a conversion near full
   scale the ramp was still 3% of VPRE from its start level 0.4 us into the interval with typical R and C, 9%
   with high R and C, and 32% and 44% with VREF fed through 5 kOhm. It came within about 1% after 0.5 us, or
   after 0.7 us through 5 kOhm (kgain50 on the extracted netlist of commit b77f7a2 by signoff sim, the
   crossings and the VREF resistor in scratch copies of the configuration and the deck).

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
     - high in the convert phase. At the start of an integrating half it must fall no later than 5 ns after
       RUN. C_M joins COM 10 ns (ff_cold) to 24 ns (ss_hot) after COPY rises, so a later CONV lets the copy
       reach C_M, and K error then fails on removals. It read 3.4% with CONV 20 ns late at tt and 5.4% at
       ff_cold, against 0.64% and 1.02% with 10 ns (kgain on the extracted netlist of commit b77f7a2 by signoff
       sim, CONV delayed in scratch copies of the deck).
   * - RUN
     - digital in
     - ramp runs while high; high in the conversion window of every half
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

C_M is a MIM array of its own, one 30 x 30 um unit, over the device rows and away from the C_INT and C_R
array. The copy switch's p half and dummy sit in an n-well of their own tied to LN, closed by an n-tap ring, and
the sink line's buffer sits beside them under C_M's landing, so CM's own wiring is about 10 um. The router keeps
every other signal net off the tracks beside a CM wire and off its crossings (shielded_nets), and ground met3
lies under CM's met4 and 8 um beyond the array, with a ground met4 fence between CM's trunk and the RAMP trunk.
On the extracted netlist of the first version of this layout (the 1.9 pF C_M, commit f949409, with its coupling
capacitors summed by a scratch script that is not committed) the coupling onto CM from nets other
than the supplies, CM's own, LN, CMID, the buffer's own nodes and the join enables summed to 0.97 fF, against
5.24 fF before the shield, and the largest net that switches every sample was RAMP at 0.11 fF.

Each resistor piece is a device of the extracted netlist, and the kit evaluates its voltage coefficient as a
behavioural expression, so the pieces are as long as a bias segment (25 um). That gives 22 pieces, against 74 at 5
um, and costs about 1800 um2: the cell is 9832.0 um2 (the CI run of commit 46ef5eb on six cores), inside the 15000
um2 row and over the 8000 um2 stretch row, which it met at 7909.1 um2 with 5 um pieces on commit f949409.
doc/runtime.rst gives the simulator cost behind the choice. The steering enables (RUNB, INTN, INTP, PCHN, PCHP,
RAMPN, RAMPP) are not routed as digital nets, because with them on that list the router left nets unconnected in
part 2. In the extracted netlist of commit f6b58b8, RAMPN couples 2.5 fF and PCHP 1.0 fF onto V_C.

Benches
-------

The benches are generated for the cell by ``make cell`` as xschem testbenches and netlisted into plain ngspice decks
under build/palmo_cell/benches. Every bench runs with the boundary interval of the plan, 0.2 of a half (5 us at 10
kHz, 1 us at 50 kHz), with CONV moving with S at its start, so that the copy has the whole interval, and RUN high in
the conversion window of every half. The figures are computed by bloom_ladder/measure.py from the waveforms each
deck writes.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - kgain
     - measures FS, integrates 25% and 75% FS of each sign and a mixed case, each converted in the next
       half, and averages the supply current; prints the copy ratio I_n / I_p from the V_C steps of the equal
       dump and removal widths, how C_M settles in each copy slot and its drift over the idle half
   * - kgain50
     - kgain at 50 kHz timing with RATE high
   * - pwm
     - drives V_C over 11 levels in VREF +- 0.5 V and at VREF +- 1 mV, fits a line through the signed
       widths, prints the comparator edge times of each half and, for the full-scale half, the terms of
       t_on + FS (1 + VPRE / 0.5 V) + t_d against 0.9 of the conversion window (R18)
   * - charge
     - integrates 5%, 25% and 75% FS pulses of each sign and prints the turn-on loss
   * - idle
     - presets V_C to VREF + 0.4 V, VREF - 0.4 V and VREF in turn and leaves it undriven for two samples at
       each, with every housekeeping step and a conversion in each sample, and prints the drift per sample in
       % FS and the state loss per sample in % of V_C - VREF (R17)
   * - startup
     - ramps VDD from 0 V in 10 us and converts once (outside CI, doc/crossings.rst)

Measured figures
----------------

Every figure in the table comes from one run: .ci/run on a fresh clone of commit 46ef5eb with an empty HOME, under
``taskset -c 2-7`` (six cores of this machine, while the timing run of doc/runtime.rst used the other two), on the
extracted netlist of the generated layout. Its cell is that of commit 21f9760. The figures were read from
build/signoff/palmo_cell/spec/values.csv and the post logs of that run. The run ended SIGNOFF FAIL, because
copy_ratio_mc was not yet in signoff/pending; every other row that missed was there.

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
     - 0.67
     - 0.83
     - 0.85
     - met
   * - k_pos, k_neg
     - (against 9/11 = 0.818)
     - 0.821, 0.813
     - 0.818, 0.812
     - 0.822, 0.814
     -
   * - Sign balance (%)
     - (part of K error)
     - -0.64
     - -0.83
     - -0.85
     -
   * - K sigma/mean, positive inputs
     - 0.01 at most
     - 0.0019
     -
     -
     - met
   * - K sigma/mean, negative inputs
     - 0.01 at most
     - 0.0019
     -
     -
     - met
   * - INL (% FS)
     - 0.5 at most
     - 0.524
     - 0.860
     - 0.459
     - missed
   * - Zero offset (% FS)
     - 1 at most
     - 0.140
     - 0.215
     - 0.114
     - met
   * - Zero offset, 30 mismatch samples (% FS)
     - 1 at most, every sample
     - 0.03 to 5.28, 17 outside
     -
     -
     - missed
   * - Supply current (uA)
     - 20 at most
     - 6.71
     - 4.82
     - 9.55
     - met
   * - Area (um2)
     - 15000 at most (8000 stretch)
     - 9832.0
     -
     -
     - met (stretch missed)
   * - Sign balance, 30 mismatch samples (%)
     - +-2, every sample
     - -1.62 to -0.52
     -
     -
     - met
   * - Copy ratio I_n / I_p - 1 (%)
     - +-0.5
     - 0.30
     - 0.34
     - 0.42
     - met
   * - Copy ratio, 30 mismatch samples (%)
     - +-0.5, every sample
     - 0.20 to 0.62, 6 outside
     -
     -
     - missed
   * - Copy drift per sample (%)
     - +-0.05
     - 0.019
     - 0.033
     - -0.007
     - met
   * - Copy settling, last quarter of the slot (%)
     - +-0.1
     - 0.20
     - -0.72
     - 0.17
     - missed
   * - Copy settling at 50 kHz (%)
     - +-0.1
     - -0.48
     - 21.68
     - 0.38
     - missed
   * - Dead zone (% FS)
     - +-0.3
     - -0.183
     - -0.135
     - -0.341
     - missed
   * - Turn-on loss, 5% FS dump (% FS)
     - +-0.3
     - -0.257
     - -0.163
     - -0.036
     - met
   * - Turn-on loss, 5% FS removal (% FS)
     - +-0.3
     - 0.045
     - 0.054
     - 0.027
     - met
   * - Idle drift per sample at VREF + 0.4 V (% FS)
     - +-0.05
     - -0.204
     - -0.168
     - -0.225
     - missed
   * - Idle drift per sample at VREF - 0.4 V (% FS)
     - +-0.05
     - -0.207
     - -0.155
     - -0.246
     - missed
   * - Idle drift per sample at VREF (% FS)
     - +-0.05
     - -0.224
     - -0.180
     - -0.246
     - missed
   * - State loss per sample at VREF +- 0.4 V (% of V_C - VREF)
     - (none)
     - 0.249, -0.251
     - 0.204, -0.189
     - 0.268, -0.306
     -
   * - Full-scale conversion, share of 0.9 (0.8 T/4)
     - 1 at most
     - 0.568
     - 0.787
     - 0.411
     - met
   * - Ramp reset at RUN, share of VPRE, 10 kHz
     - 0.9 at least
     - 1.000
     - 0.999
     - 0.996
     - met
   * - Ramp reset at RUN, share of VPRE, 50 kHz
     - 0.9 at least
     - 0.983
     - 0.998
     - 0.996
     - met
   * - VPRE, 10 kHz (mV)
     - 30 to 50
     - 37.5 to 40.6
     - 33.4 to 36.0
     - 41.7 to 45.8
     - met
   * - VPRE, 50 kHz (mV)
     - 30 to 50
     - 35.6 to 39.2
     - 33.8 to 38.2
     - 38.1 to 41.9
     - met
   * - K error at 50 kHz (%)
     - 2 at most (stretch)
     - 0.85
     - 1.14
     - 1.00
     - met
   * - FS (us)
     - (none)
     - 9.14
     - 12.71
     - 6.58
     -
   * - FS at 50 kHz (us)
     - (none)
     - 1.57
     - 2.18
     - 1.14
     -

Every row that is missed is listed in signoff/pending with its figure and reason.

Checks of the new figures
-------------------------

- The reset share was read a second time by ngspice itself: the kgain50 deck of the ss_hot run folder was run
  again with ``meas tran ... find v(xdut.ramp) at=...`` at each RUN rise and ``find v(xdut.vl)`` or
  ``v(xdut.vh)`` at each settled reading. The six shares agree with the post script to five digits (1.0043,
  1.0023, 1.0008, 1.0004, 1.0002 and 1.0008), and so do the start levels (33.85 and 38.24 mV).
- VPRE calculated from the chain: each chain is six segments of 590 ohm plus 1112 ohm/um times 8.5 um, 60.3 kOhm
  in all, fed with 2.5 times the reference current. With the 274 nA reference of the startup run in
  doc/crossings.rst (commit 9538865) that gives 41.3 mV, against 40.7 mV (VH) and 37.5 mV (VL) at tt in the
  table. An operating point of the schematic at tt (commit d9c3c8c, ngspice on the cell netlist with the tt
  models) gives the bias diode 274 nA and the feeds 718 nA into VH and 663 nA out of VL, 2.62 and 2.38 times
  in place of 2.5, because the p feed sits at a larger source-drain voltage than the diode it copies and the n
  feed at a smaller drain voltage than REF. Each chain then reads 56.5 kOhm, 6% under the calculation, which
  is not traced.
- The copy's held step on C_M, calculated from the device charges, at tt with the sizes of commit 21f9760 (p half
  2.5/0.35 um, dummy 0.42/0.35 um, C_M 30 x 30 um, 1.87 pF with its edges). At the copy's operating point (C_M 0.51
  V, LN 0.511 V, gate at 0 V) the kit's model gives the p half an inversion charge of 0.82 fC and the dummy 0.17 fC
  (minus the sum of gate and bulk charge, an operating point in a scratch deck), and the overlap capacitance is 0.02
  fF per um of width (cgdo of the model). As the p half opens, half of its channel goes to C_M, and its overlap
  moves C_M with the 1.8 V gate swing; as the dummy closes it takes its whole channel and both overlaps from C_M:
  0.41 + 0.09 - 0.17 - 0.03 = +0.30 fC, or +160 uV. A scratch simulation of the four copy switches alone, with the
  cell's gate edges (the n half opening about 1 ns after the p half), 1.85 pF on C_M and LN held by a source, gave
  +179 uV. The cell itself, in kgain at tt on the schematic of commit f0006ab, held C_M +221 to +224 uV from its
  level at the end of each copy (the mean over the last eighth of the slot against that over the eighth after the
  first eighth of the next window). The rest of the step comes from the kick the p half's gate gives its n-well,
  which is LN, as it opens. Taking gm / I_D of the sink as 1 / (1.3 U_T), +222 uV is +0.66% of the sink current,
  against a copy ratio of +0.72% printed by the same run.

Open problems
-------------

- The idle drift misses its three rows on the extracted netlist: V_C moves by about 1 mV per sample at every
  level, -0.16% to -0.25% FS in the run of the table and +0.2% to +0.4% FS on the layout of commit f6b58b8,
  against 0.05% FS, where the schematic stays within 0.012% FS. In a copy of the idle run at
  tt (signoff run on commit f6b58b8) V_C steps by +1.5 mV as STI closes at RUN and by -1.0 mV as it opens, in
  each integrating half, and by reversible steps in the converting halves (RAMPN couples 2.5 fF onto V_C and the
  ramp 15 fF). What leaves the net +0.5 mV at each pair of STI edges, whose sign changes from one routing to the
  next, is not traced. The layout of this issue
  moved the steering enables, which are not routed as digital nets (Layout above).
- The dead zone follows the same shift of V_C between an input and its conversion: a dump reads a turn-on gain
  and a removal a turn-on loss, while the charge bench, which reads V_C right after the pulse, gives losses
  within 0.25% FS.
- The copy's settling misses its rows: after the source turns on at the start of the slot, the source's gate
  line (LPX and LP) rings with a period of about 2 us at ss_hot on the extracted netlist, and the sink follows
  it, so C_M still moves over the last quarter of the 5 us slot. On the schematic the slot settles within 0.06%.
  The cause of the ringing on the extracted netlist (a slow pole on the line or the bias) is not traced.
- The copy ratio sits at +0.3% to +0.4% on the extracted netlist and +0.7% on the schematic at tt, and at the
  crossings it reaches +1.0% (ff_hot_low). On the schematic the held step of C_M explains it (Checks above). On
  the extracted netlist it read +0.49%, +0.41% and +0.30% at tt with p halves of 1.0, 1.5 and 2.5 um, each
  layout routed afresh (signoff sim on commits f36e376, 4bd259d and 21f9760), where the held step alone would
  move it the other way, so what couples onto C_M in each layout weighs as much as the switch size. A copy made
  with COM at VREF rather than at the sink's V_GS would also remove what the output resistance of source and sink
  adds between copy and use.
- INL misses at ss_hot, as before this issue. The ramp slope holds within 0.3% up to VREF + 0.5 V there, and
  CMP_MAIN trips late near the top of its input range (read from the pwm waveforms of the signoff run on commit
  148b95e). This is comparator work (R13), as is the zero offset under mismatch.
