Primitive library
=================

Every cell of the converter is drawn from a small set of primitives. Each primitive builds a circuit description first (devices, sizes and nets), the SPICE writer turns that description into a subcircuit, and the layout generator draws from the same description. LVS therefore compares the drawing with an intent that the drawing did not produce.

Calls
-----

All sizes are in um. Each call returns a primitive whose ``circuit`` is written by ``nyatile.cells.spice.subcircuit`` and whose ``layout()`` gives the drawn cell.

.. list-table::
   :header-rows: 1

   * - Call
     - Ports
     - Parameters
   * - ``mos_array(kit, kind, w, l, fingers, dummies=1, tie="strip")``
     - d g s b
     - ``kind`` nmos or pmos, ``w`` per finger, an even number of fingers, ``tie`` strip or ring
   * - ``cc_pair(kit, kind, w, l, units=2, dummies=1, rows=1)``
     - da db ga gb s b
     - an even number of units per device, each unit two fingers about its drain, one row (ABBA) or two (AB over BA with dummy rows)
   * - ``mirror(kit, kind, w, l, ratio=(1, 2), units=1, dummies=1)``
     - ref out s b
     - ``ratio`` as reference to output units, ``units`` per ratio step
   * - ``res_strip(kit, w=5.73, l=0.51, segments=4, dummies=1)``
     - t0 to tN, b
     - series segments of the kit resistor, each tap a port

The body port b is the tie: a tap strip below a mos_array, or the guard ring around every other primitive. ``guard_ring(canvas, body, x1, y1, x2, y2)`` draws a substrate ring (p+ tap) or a well ring (n+ tap) around any box and records it for the guard-ring check.

Drawing
-------

- Fingers share one diffusion with a contacted region between gates. Source and drain regions carry met1 columns to met2 straps, one strap a net, and the gates of one net meet in a contacted poly bar. A second gate net (the B device of cc_pair) has its bar on the other side.
- End dummies have their gate, source and drain on the outer region's net, so LVS drops them and they load only that net. Their gates are contacted through a poly bar above the array that joins the outer column.
- In two rows, the second row is the complement of the first, so both devices have the same centroid in x and y. A dummy row above and below and the end dummies of each row ring the array. Each net leaves its rows on met2 and meets the other rows on a met1 track beside the array.
- The mirror spreads its reference units symmetrically through the output units wherever the counts allow (1:2, 1:4, 2:2 and others), and otherwise within half a unit of the centre (1:1, 3:3). Its reference drain columns join the gate bar.
- Resistor segments stand side by side 0.48 um apart, joined alternately at the top and the bottom. Each end is a 2.08 um head with 0.19 um by 2.0 um slot contacts, and the marked body between the slots is the netlisted length.
- Every shape lies on the 5 nm grid. A size under the kit minimum, a finger or unit count that the drawing cannot serve, or a coordinate off the grid is refused with an error naming the value and the limit.

The unit ladder segment is res_high_po at 5.73 um by 0.51 um. The head and body terms of the kit's model at typical values add up to 100.7 ohm, and ngspice gives 101.6 ohm at tt and 27 C. Both figures come from the test of the unit segment.

Cells on sky130A
----------------

The sign-off configuration lists fourteen cells. Each passes the kit's DRC in KLayout and in Magic's full rules, LVS and extraction. Areas and wiring capacitance are the figures of ``signoff run signoff/flash_sky130.toml`` at commit 7db92e1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Area (um2)
     - Wiring (fF)
   * - mos_array_nmos
     - nfet_01v8, 4 fingers of 1 um by 0.15 um, tap strip
     - 12.4
     - 3.4
   * - mos_array_pmos
     - pfet_01v8, 4 fingers of 1 um by 0.15 um, tap strip
     - 13.0
     - 4.6
   * - mos_array_nmos_min
     - nfet_01v8, 2 fingers of 0.42 um by 0.15 um
     - 7.7
     - 2.0
   * - mos_array_nmos_long
     - nfet_01v8, 6 fingers of 5 um by 2 um, two dummies a side
     - 184.6
     - 19.0
   * - ring_sub_nmos
     - as mos_array_nmos in a substrate ring
     - 19.9
     - 3.8
   * - ring_well_pmos
     - as mos_array_pmos in an n-well ring
     - 20.9
     - 7.4
   * - cc_pair_nmos
     - two nfet_01v8 of 4 fingers, 1 um by 0.5 um, ABBA
     - 52.4
     - 9.4
   * - cc_pair_2d_nmos
     - the same in two rows with a dummy ring
     - 130.1
     - 21.3
   * - cc_pair_2d_pmos
     - two pfet_01v8 of 8 fingers, 1.5 um by 0.5 um, two rows
     - 204.0
     - 62.9
   * - mirror_nmos
     - nfet_01v8 1:2, 1 um by 1 um
     - 60.4
     - 9.3
   * - mirror_nmos_1to4
     - nfet_01v8 2:8, 1 um by 1 um
     - 150.7
     - 26.0
   * - mirror_pmos
     - pfet_01v8 1:1, 2 um by 0.5 um
     - 40.3
     - 12.4
   * - res_strip_unit
     - four res_high_po of 5.73 um by 0.51 um
     - 297.8
     - 12.6
   * - res_strip_wide
     - eight res_high_po of 2.85 um by 2 um, two dummies a side
     - 381.2
     - 14.1

Checks
------

- ``python -m nyatile.cells.ring_check build/KIT`` reads each ring that a generator recorded and requires every one of its layers (tap, implant, li1 and met1) to close on its own, so a gap bridged only by another layer still fails. A missing or unreadable file, a missing layer or an empty folder fails.
- The fault spacing_cut draws the resistor segments 0.15 um apart, below the kit's 0.21 um poly spacing, and must fail DRC. The fault guard_ring_gap stops the bottom side of each ring short, and the guard-ring check must report the gap.
