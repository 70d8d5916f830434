Control block layout
====================

Design
------

The control block ``basram_ctrl`` is drawn in Magic by ``layout/basram_ctrl.tcl``, which reads
the gates of the block from ``spice/basram_ctrl.spice`` itself and places and routes them with
the procedures of ``layout/basram_cells.tcl``. The devices come from the PDK's generators
(nfet_01v8 and pfet_01v8, no guard ring), and everything else is plain boxes drawn with the
procedures of ``layout/basram_lib.tcl``. ``make build/layout/basram_ctrl.gds`` writes the GDS.

=================  ==================  ==========
cell               size (um)           area (um2)
=================  ==================  ==========
``basram_ctrl``    61.40 x 56.96       3497
=================  ==================  ==========

The sign-off's area figure, taken from the drawn shapes, is 3474 um2.

The block is drawn in macro coordinates, with its top right corner at x = 0, y = 0, so that its
right edge faces the slice periphery and the iobit row and its top edge faces rowdec.

The schematic's hierarchy is flattened to 129 gates (inverters, NAND2, NAND3, NOR2, clocked
inverters and transmission gates), and the latch, the six registers and the input buffers are
drawn as their gates. The gates stand in four rows, and each row has a routing channel above it.

Gates
-----

Each gate is a strip of pfet fingers over a strip of nfet fingers, abutted on shared contacts as
in the slice. A gate whose pfet and nfet share an input has one poly line through both. Between
the strips lies a gap of 1.3 um that holds the gate contacts at two levels 0.6 um apart, so that
the pads of adjacent gates keep their poly spacing. The pfet and the nfet of a split gate (the
enables of the clocked inverter and the transmission gate) have contacts of their own, the nfet
one pitch to the side.

The supply contacts reach the rails in li, and a well or substrate tap sits under the rail at
every supply contact. Signal contacts are joined in metal1 just above the pfets and just below
the nfets, and the two sides meet on a metal1 vertical at the gate's edge. A single inverter
instead joins its two drains straight across the gap, with its gate contact moved to the other
side of the poly line.

Wide inverters are drawn as fingers of at most 2.4 um (pfet) and 1.2 um (nfet), so the 24/12 um
select drivers have ten fingers. The wide NAND2 and NOR2 gates stay single fingers, which sets
the height of row 2. LVS merges the parallel fingers.

Placement
---------

The rows alternate in direction, and the gates of each row are placed in the order listed in the
script, so every chain keeps its stages side by side.

=====  ===========  ===================================================================
row    direction    gates
=====  ===========  ===================================================================
0      rightward    clock phases, input buffers, ``ready`` latch, ``acc`` and ``we`` registers
1      leftward     read select decode, registers of ``a0`` to ``a3``
2      rightward    write selects, replica ``rp1`` to ``rp9`` with ``wen``, ``go``, ``wl_en``, ``sd1`` to ``sd6``
3      leftward     ``sd7``, sense enable, ``sd8`` to ``sd12``, stop latch, precharge pulse, ``dclk``
=====  ===========  ===================================================================

The loop from ``go_n`` through ``wl_en``, the sense chain and the stop latch back to ``go_n``
turns at the right end of rows 2 and 3, so ``stop_b`` returns to ``xgo`` in a short riser.

Routing
-------

A net of two pins that are neighbours in one row is joined in metal2 across the gap (58 nets,
most of the chain stages). Every other pin rises in metal2 to the channel above its row, where
each net has its own horizontal metal3 track, assigned by the left-edge rule at a pitch of
0.63 um. Metal4 verticals join the tracks of one net in different channels and carry the top and
bottom ports. Each row has a ``vddp`` and a ``vss`` rail in metal1, and metal2 straps at both
sides of the block join the rails of all rows.

Ports
-----

All ports are labelled in the top cell. Positions are in macro coordinates (um).

==========================================  =======  =============================================
port                                        layer    place
==========================================  =======  =============================================
``rsel_n1``, ``rsel_n0``                    metal3   right edge, y = -14.300, -15.560
``wsel0``, ``wsel1``, ``wen``               metal3   right edge, y = -26.180, -28.070, -28.700
``dclk``, ``pre_n``, ``sae``                metal3   right edge, y = -44.780, -46.040, -47.930
``ra1``, ``ra2``, ``ra3``, ``wl_en``        metal4   top edge, x = -31.2, -41.7, -51.5, -25.6
``clk``, ``ce``, ``we``                     metal4   bottom edge, x = -54.3, -52.2, -49.4
``a0``, ``a1``, ``a2``, ``a3``, ``ready``   metal4   bottom edge, x = -47.3, -44.5, -42.4, -39.6, -37.5
``vddp``                                    metal2   straps at x = -61.2 to -60.2 and -1.2 to -0.2
``vss``                                     metal2   straps at x = -59.9 to -58.9 and -2.5 to -1.5
==========================================  =======  =============================================

The metal3 of the right-edge ports ends 0.135 um inside the edge, clear of the slice's metal3
lanes, and the metal4 verticals end 0.1 um inside the top and bottom edges. The output ports are
not at the heights of the slice's lines, so the top level joins each to its line with a vertical
run. ``wen`` lies within 0.02 um of its line.

Verification
------------

The configuration ``signoff/basram_ctrl.toml`` runs DRC (the PDK's KLayout deck and Magic's full
rules), LVS against ``spice/basram_ctrl.spice`` and a capacitance-only extraction, and simulates
the extracted block in ``benches/ctrl.sp`` at tt, ss and ff. Both DRC decks report no
violation, LVS matches 326 devices and 22 ports, and the extraction finds 708 fF of wiring.
``signoff run signoff/basram_ctrl.toml -j 2`` ends SIGNOFF PASS in about 33 s.

The testbench clocks the block alone twice with 100 ps edges, 20 ns apart, with ``ce`` high,
``we`` low, the address at 0 and ``ready`` high, and measures the access at the second edge. Each
output carries the gates of 16 slices, 16 iobits or rowdec as one device per kind with the widths
summed, and the wire capacitance of ``benches/access.sp`` with one more slice's share added. The
row's figure is the time from ``clk`` to ``sae``, both at half the supply. Its limit of 6.9 ns
comes from the read access. The sign-off's access at ss is 4.17 ns, with ``sae`` about 3.2 ns
after the clock, so ``sae`` may come as late as 7.0 ns before the access exceeds 8 ns, and
0.1 ns is kept for the difference between the lumped loads and those of the access bench.

Figures in ps from the run above (extracted) and from
``signoff sim signoff/basram_ctrl.toml ctrl --corner C --schematic`` (schematic):

==================  ==========  ==========  ============  ===========  ===============
corner              netlist     clk to sae  clk to wl_en  wl_en pulse  precharge pulse
==================  ==========  ==========  ============  ===========  ===============
tt, 27 C, 1.8 V     schematic   1699        580           1891         1016
tt, 27 C, 1.8 V     extracted   2859        1041          3298         1399
ss, 0 C, 1.5 V      schematic   3095        1013          3615         1954
ss, 0 C, 1.5 V      extracted   5435        1910          6590         2717
ff, 70 C, 1.95 V    schematic   1327        458           1442         763
ff, 70 C, 1.95 V    extracted   2199        805           2455         1054
==================  ==========  ==========  ============  ===========  ===============

Drawn wiring
------------

The drawing makes every delay of the block 1.6 to 1.8 times its schematic value. The chains are
minimum or long-channel inverters, and each stage gains 1.1 to 1.3 fF of wiring (``rp3``
1.33 fF, ``sd4`` 1.21 fF, ``pq3`` 1.14 fF), which is about as much as the next stage's gate and
its own drains. By the kit's extraction coefficients about a third of it is the next gate's poly
line through the gap and its pad, and most of the rest is the fringe of the short metal at the
contacts. The clock phases carry 47 to 79 fF each across rows 0 and 1. With every capacitor
removed from the extracted netlist, ``clk`` to ``sae`` and ``clk`` to ``wl_en`` at tt come within
10 ps of the schematic's (plain ngspice with the kit's tt library).

The longer delays move the whole read cycle later. At ss the ``wl_en`` pulse grows from 3.6 to
6.6 ns, and the wordlines follow ``wl_en``, so their pulse would exceed the 6 ns read of the
rsnm bench. The precharge pulse ends 13.8 ns after the edge at ss, inside the 20 ns cycle. The sense and stop
chains were sized on the schematic, so their stage counts need a check with the drawn block in
the access bench before the macro's rows are run with it.

Failures met
------------

Finger widths
  The first build drew the 24/12 um select drivers with fingers of 2 and 1 um, because the
  widths read from the netlist were integers and Tcl divided them as such. LVS caught it. The
  widths are now taken as real numbers.

Gates tied to ``vddp``
  The replica NAND3 has two inputs on ``vddp``. Their track first ended in the channel and
  formed a net of its own. The ``vddp`` and ``vss`` tracks now run to the block's straps.

Landings of one net
  The two tied inputs of the NAND3 are 0.44 um apart, and their metal2 landings at the track were
  0.07 um apart, under met2.2. Landings of one net closer than 0.6 um are now joined.

Track ends
  Metal3 pads of via3 are 0.44 um wide, and two segments on one track were first allowed 0.7 um
  apart, which left their pads 0.26 um apart, under met3.2. Segments on one track now keep 0.8 um. Very short segments
  are lengthened to the metal3 minimum area.

Wire between rows
  With every row filled left to right, chains that crossed a row end ran back across the whole
  block, and ``clk`` to ``sae`` at tt was 4.5 ns on the extracted block. The rows now alternate
  in direction, neighbours in a row are joined across the gap, and the gates were ordered as in
  the table above, which brought it to 2.9 ns.

Gate contact beside the poly line
  Moving the single inverter's gate contact beside its poly line first left its pad 0.1 um from
  the output via of the gate before it, under met1.2, and gave metal2 spacing errors in the
  channel above. The single inverter now keeps 0.35 um on its input side and 0.43 um between its
  two pins.
