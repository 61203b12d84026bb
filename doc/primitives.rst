Primitive library
=================

Every cell of the converter is drawn from a small set of primitives. Each primitive builds a circuit description first (devices, sizes and nets), the SPICE writer turns that description into a subcircuit, and the layout generator draws from the same description. LVS therefore compares the drawing with an intent that the drawing did not produce.

The same code draws on sky130A and on ihp-sg13g2. Everything that differs between the kits is in the kit description under ``nyatile/kits``: layer numbers, rule values with the kit file and rule name each comes from, device models, the implant layers, the marks around a resistor, whether a local interconnect (li1 on sky130A) sits between the contacts and met1, and the sizes of the unit resistor segment.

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
   * - ``cc_pair(kit, kind, w, l, units=2, dummies=1, rows=1, tie="ring")``
     - da db ga gb s b
     - an even number of units per device, each unit two fingers about its drain, one row (ABBA) or two (AB over BA with dummy rows, ring only)
   * - ``mirror(kit, kind, w, l, ratio=(1, 2), units=1, dummies=1, tie="ring")``
     - ref out s b
     - ``ratio`` as reference to output units, ``units`` per ratio step
   * - ``res_strip(kit, w, l, segments=4, dummies=1)``
     - t0 to tN, b
     - series segments of the kit resistor, each tap a port, by default the unit segment of the kit description

Every call also takes ``name``, the cell name, which must begin with a letter and hold only letters, digits and underscores. Without it the name is made from the parameters.

The body port b is the tie: a tap strip below a mos_array, or the guard ring around every other primitive. ``guard_ring(canvas, body, x1, y1, x2, y2)`` draws a substrate ring (p+ tap) or a well ring (n+ tap) around any box and records it for the guard-ring check.

Refusals
--------

Each call checks its parameters against the kit description before it draws anything, and refuses a bad one with a ``CircuitError`` whose message names the parameter, the value and what is allowed (for example ``kind = 'xmos' is refused: the transistor kinds of sky130A are nmos, pmos``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Allowed
   * - ``kit``
     - a kit description from ``nyatile.kits.get_kit``, not a kit name
   * - ``kind``
     - the transistor kinds of the kit description (nmos and pmos on both kits)
   * - ``w``, ``l``
     - a finite number above zero, from the kit minimum of that device to the largest size below, on the kit grid of 5 nm
   * - ``w`` of ``res_strip``
     - on sky130A one of the widths that have their own res_high_po model (0.35, 0.69, 1.41, 2.85 and 5.73 um), on ihp-sg13g2 any width from 0.5 um
   * - ``fingers``
     - an even whole number from 2 to 256
   * - ``units`` of ``cc_pair``
     - an even whole number from 2 to 32
   * - ``units`` of ``mirror``
     - a whole number from 1 to 64, and at most 256 fingers in the row (two fingers a unit, ``units`` times the sum of the ratio)
   * - ``segments``
     - a whole number from 1 to 128
   * - ``dummies``
     - a whole number from 0 to 8
   * - ``ratio``
     - two whole numbers from 1 to 64
   * - ``rows``
     - the whole number 1 or 2
   * - ``tie``
     - strip or ring, and ring alone for a pair in two rows

A whole number may be of any integer type but bool (a numpy integer is taken), and a float such as 2.0 is refused for every count. A size may be any real number (a Fraction or a numpy float is taken), and it is converted once to a float, so the netlist is the same as for the float.

The least sizes are those of the kit description, and the largest are the same on both kits. The upper bounds follow from the converter with margin. Comparator devices reach 16 um a finger and 4 um long, the preamp loads 45 um of resistor, both ladder strings with five dummy taps an end 84 segments, and the mirrors about 1:32. The refusal tests draw the largest cell of each bound on both kits, as well as the refusal one step beyond it. A size above its bound is refused before the grid is checked.

.. list-table::
   :header-rows: 1

   * - Kit
     - nmos and pmos (w by l)
     - Resistor (w by l)
   * - sky130A
     - 0.42 by 0.15 um
     - 0.35 by 0.51 um
   * - ihp-sg13g2
     - 0.3 by 0.13 um
     - 0.5 by 0.5 um
   * - largest, both kits
     - 100 by 20 um
     - 20 by 100 um

A limit that follows from the drawing, such as the reach of a tap strip, is refused with a ``LayoutError`` when ``layout()`` is called. ``python -m nyatile.cells.build`` draws every cell of the library in memory before it writes any file. A refusal from either error, or an unknown kit name, is printed as one line on standard error, the command exits 2, and no file is written. The command also refuses an empty ``--out``, an ``--out`` that names a file (or /dev/null), a folder under which it cannot write, and a folder where one of the views or a stale ring manifest is something other than a file. Each of these is checked before any cell is drawn, except a folder that cannot be made (such as /proc/x), which is found when it is made, before any view is written.

Drawing
-------

- Fingers share one diffusion with a contacted region between gates. Source and drain regions carry met1 columns to met2 straps, one strap a net, and the gates of one net meet in a contacted poly bar. A second gate net (the B device of cc_pair) has its bar on the other side.
- End dummies have their gate, source and drain on the outer region's net, so LVS drops them and they load only that net. Their gates are contacted through a poly bar above the array that joins the outer column.
- In two rows, the second row is the complement of the first, so both devices have the same centroid in x and y. A dummy row above and below and the end dummies of each row ring the array. Each net leaves its rows on met2 and meets the other rows on a met1 track beside the array.
- The mirror spreads its reference units symmetrically through the output units wherever the counts allow (1:2, 1:4, 2:2 and others), and otherwise within half a unit of the centre (1:1, 3:3). Its reference drain columns join the gate bar.
- Resistor segments stand side by side 0.48 um apart, joined alternately at the top and the bottom, and the marked body between the heads is the netlisted length. On sky130A each end is a 2.08 um head with 0.19 um by 2.0 um slot contacts, and the strip lies in rpm, psdm and npc. On ihp-sg13g2 each end is a 0.43 um head with a row of square contacts exactly 0.2 um from the SalBlock edge (Rppd.c). pSD and EXTBlock cover the strip with 0.18 um to spare, SalBlock covers the bodies alone with 0.2 um to spare at the sides, and PolyRes marks each body.
- On ihp-sg13g2 there is no local interconnect and no n-type implant layer. Contacts land on Metal1 directly, N+ is Activ outside pSD, and pSD reaches 0.3 um past a PMOS gate (pSD.i). The rings stand 0.45 um off the device shapes instead of 0.3 um, so that a PMOS array's pSD keeps clear of the n-tap contacts (Cnt.g1).
- Every shape lies on the 5 nm grid, and a coordinate off it is refused.
- A tap strip ties only one side of an array, so an array whose far finger edge would lie beyond the kit's tie distance from the strip (15 um on sky130A, LU.2; 20 um on ihp-sg13g2, LU.b) is refused and must be tied with a ring. That happens above fingers of 14.18 um on sky130A and 19.05 um on ihp-sg13g2, the limits that the strip-reach test in tests/test_geometry.py works out from the drawing at commit 1c54525.
- Straps and resistor plates are lengthened where a short one would miss the kit's metal area rule, which a single contact on a 0.5 um rppd segment would.

The unit ladder segment is res_high_po at 5.73 um by 0.51 um on sky130A. The head and body terms of the kit's model at typical values add up to 100.7 ohm, and ngspice gives 101.6 ohm at tt and 27 C. On ihp-sg13g2 it is rppd at 2 um by 0.5 um. Its model's 260 ohm per square over the width plus 6 nm and its 35e-6 ohm m end term at each end give 99.8 ohm, and ngspice gives 99.7 ohm at res_typ. All four figures come from the tests of the unit segment.

Modules
-------

The generators live in the package ``nyatile.cells.primitives``, one module a family.

.. list-table::
   :header-rows: 1

   * - Module
     - Contains
   * - ``mos_array``
     - the MOS array
   * - ``cc_pair``
     - the common-centroid pair and the stacking and joining of its two rows
   * - ``mirror``
     - the mirror and the order of its units
   * - ``res_strip``
     - the resistor strip, its contacts, marks and tap plates
   * - ``rings``
     - tap bars, guard rings and the well around a PMOS array
   * - ``mos_row``
     - the finger row that the three transistor families share, and its strip tie
   * - ``drawing``
     - cuts, contacted poly bars and the metal over a contact row or column
   * - ``base``
     - the primitive itself and the parameter checks

The split from one module changed no netlist and no shape on either kit. Every cell's netlist and a digest of its shapes per layer were written to ``tests/cases/primitives`` by ``python -m nyatile.cells.digest`` before the split, and the tests hold every build to them.

Cells on sky130A
----------------

The sign-off configuration lists fourteen cells. Each passes the kit's DRC in KLayout and in Magic's full rules, LVS and extraction. Areas and wiring capacitance are the figures of ``signoff run signoff/flash_sky130.toml`` at commit 7db92e1, but for the two resistor strips, whose ring moved out by 0.105 um at commit af88873 and whose figures come from the run at commit e6b745d.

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
     - 298.6
     - 12.6
   * - res_strip_wide
     - eight res_high_po of 2.85 um by 2 um, two dummies a side
     - 382.2
     - 14.1

Cells on ihp-sg13g2
-------------------

The same fourteen cells, with sg13_lv_nmos, sg13_lv_pmos and rppd, are listed in ``signoff/flash_ihp.toml``. Each passes the kit's KLayout DRC (the main deck and the maximal rule set), LVS and extraction. Areas and wiring capacitance are the figures of ``signoff run signoff/flash_ihp.toml`` at commit e6b745d, run by ``.ci/run`` on a clean clone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Area (um2)
     - Wiring (fF)
   * - mos_array_nmos
     - sg13_lv_nmos, 4 fingers of 1 um by 0.15 um, tap strip
     - 14.4
     - 2.8
   * - mos_array_pmos
     - sg13_lv_pmos, 4 fingers of 1 um by 0.15 um, tap strip
     - 17.8
     - 3.0
   * - mos_array_nmos_min
     - sg13_lv_nmos, 2 fingers of 0.3 um by 0.15 um
     - 8.4
     - 1.7
   * - mos_array_nmos_long
     - sg13_lv_nmos, 6 fingers of 5 um by 2 um, two dummies a side
     - 193.2
     - 22.1
   * - ring_sub_nmos
     - as mos_array_nmos in a substrate ring
     - 24.3
     - 3.1
   * - ring_well_pmos
     - as mos_array_pmos in an n-well ring
     - 30.2
     - 3.7
   * - cc_pair_nmos
     - two sg13_lv_nmos of 4 fingers, 1 um by 0.5 um, ABBA
     - 61.8
     - 8.0
   * - cc_pair_2d_nmos
     - the same in two rows with a dummy ring
     - 143.6
     - 23.8
   * - cc_pair_2d_pmos
     - two sg13_lv_pmos of 8 fingers, 1.5 um by 0.5 um, two rows
     - 250.9
     - 38.3
   * - mirror_nmos
     - sg13_lv_nmos 1:2, 1 um by 1 um
     - 68.3
     - 7.9
   * - mirror_nmos_1to4
     - sg13_lv_nmos 2:8, 1 um by 1 um
     - 169.9
     - 24.0
   * - mirror_pmos
     - sg13_lv_pmos 1:1, 2 um by 0.5 um
     - 53.1
     - 5.7
   * - res_strip_unit
     - four rppd of 2 um by 0.5 um
     - 69.4
     - 4.0
   * - res_strip_wide
     - eight rppd of 1 um by 2 um, two dummies a side
     - 111.2
     - 7.6

Checks
------

- ``python -m nyatile.cells.ring_check build/KIT`` reads each ring that a generator recorded and requires every one of its layers (tap, implant where the kit has one, li1 where the kit has it, and met1) to close on its own, so a gap bridged only by another layer still fails. A missing or unreadable file, a missing layer or an empty folder fails.
- ``python -m nyatile.cells.rule_margins --kit ihp-sg13g2 build/ihp-sg13g2`` (``make margins``) measures two ihp-sg13g2 rules on every layout, taking layers and values from the kit description, and prints the worst margin of each per cell. For LU.b it is the largest distance from any point of N+ Activ outside NWell to the nearest substrate tie, found by bisection on a tie grown by a polygon just outside the circle, so the figure errs high by less than 5 nm. The wide-line rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are measured between edges of the wide parts of a line and any facing metal over the free parallel run, searched to 2 um beyond the rule space. A cell with no N+ outside a well or no wide line says so in words. A negative margin exits 1, and an unreadable input or a kit whose description lacks the rules exits 2. It is a measurement beside the kit's DRC, which stays the sign-off. The deck checks LU.b more loosely than this, flagging only N+ shapes that no grown tie touches at all.
- ``make draw-random``, outside CI, draws twelve cells a kit with parameters taken at random (seed 20261224) from the accepted ranges, every family at least once, with ``python -m nyatile.cells.random_draw``. It writes them to ``build/random/KIT`` with a sign-off configuration, runs the guard-ring check on them and then ``signoff run build/random/KIT/random.toml --only drc``. Sizes and counts are spread evenly on a log scale, so the small cells and those near the upper bounds both come up. At commit 858b060 the target took 177 s of wall time, 156 s of it the DRC on sky130A, and every cell was clean in the ring check and in DRC on both kits.
- The fault spacing_cut draws the resistor segments 0.15 um apart, below the poly spacing of either kit, and must fail DRC (poly.2 on sky130A, Gat.b on ihp-sg13g2). The fault guard_ring_gap stops the bottom side of each ring short, and the guard-ring check must report the gap. Both run on both kits.

At commit e6b745d every ihp-sg13g2 cell has its worst N+ within 6.0 um of a tie (mos_array_nmos_long, margin 14.0 um), and no cell has a line wide enough for the wide-line rules, so that figure reads "no wide line" on every cell. The widest lines are the 0.3 um met2 straps and the 0.26 um met1 columns.
