Layout of the sawtooth core
===========================

The sawtooth core is drawn in Magic by ``layout/sawtooth.tcl``, a hand-written script that places the kit's device generators and wires them with explicit paths. ``make layout`` writes build/layout/sawtooth.gds. The core holds the integrator, the ramp capacitor, the reset switch with its dummy, the hold network and the switch drivers, the Schmitt trigger with R2, and R0 with the v0 decoupling. The vtoi cells, the bias bank, the error amplifier and the comparator are not drawn, and they are simulated from their schematics.

.. image:: sawtooth_layout.png

The plot is generated from the GDS by ``make layout-png`` (layout/render.py, with the kit's layer colours).

Floorplan
---------

The P devices hang from the vdd bar in one row and the N devices from the vss bar in another, with a channel between them that carries one metal-3 track for each net. The ramp capacitor and the v0 decoupling sit to the right of the rows, four MIM units each. The reset switch and its half-size dummy sit beside the ramp capacitor, so that the discharge loop stays short. OTA1's input pair and OTA2's steering pair share an n-well of their own in the P row, on quiet_well. Its filter, a 34 um res_high_po from the vdd bar and a 30 × 30 um MIM capacitor to vss, sits below the N row beside the hold network. vdd crosses the quiet segment of the P row on metal 3, in the gaps between the wells.

Matching
--------

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
   * - OTA1 input pair M3 (threshold) and M4 (ramp)
     - ABBAABBA between dummies
   * - OTA1 loads M5 and M6
     - mirrored between dummies
   * - OTA2 steering pair M13 and M14
     - common centroid between dummies
   * - OTA3 steering pair M6 (ramp) and M7 (v0)
     - between dummies
   * - R2
     - sixteen units in one row with a dummy at each end, tapped four units above v0
   * - ramp capacitor
     - four units in a 2 × 2 array, bottom plates merged on v0

Extracted capacitance against the budgets
-----------------------------------------

The figures below are sums of the capacitors on each net in the extracted netlist of the run of ``.ci/run`` on a fresh clone of 052abde (build/signoff/pwm_mod/netlists/sawtooth.spice, capacitance only).

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - budget
     - result
   * - ramp, wiring and devices
     - 24.4 fF, 0.49% of C
     - below 2% of C, 100 fF
     - met
   * - ramp, top plate to bottom plate at the array's edge
     - 232.5 fF to v0
     - none
     - part of C
   * - threshold
     - 20.9 fF, 0.21 ns with the 10 kohm of R2
     - R2 times the capacitance under 0.5 ns
     - met
   * - v0
     - 537.0 fF, mostly the decoupling's edge to vss and the ramp array's edge
     - none
     -

Of the 256.9 fF on ramp, 232.5 fF lies between ramp and v0. Nearly all of it is the fringe between the MIM units' top plates and their shared bottom plate, which the kit's MIM model, an area term only, leaves out. It sits across the capacitor and adds to C, so it is not counted as a parasitic. IB3 was raised to 13/32 of the setting current to bring the macro back to 1 MHz at tt with it, as noted in doc/design_notes.rst.

Checks
------

In the same run, signoff/sawtooth.toml found no DRC error, LVS matched the extracted core with its schematic (spice/sawtooth.spice with the Schmitt trigger and integrator netlists), and the area was 21,299 um². The planted layout fault, a crossed OTA1 input pair (tests/faults/sawtooth_crossed_pair.patch), was caught by LVS.
