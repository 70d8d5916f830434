Macro layout
============

Design
------

The macro ``basram`` is assembled in Magic by ``layout/basram.tcl`` from the GDS files of its
drawn blocks, which are read with ``gds readonly true`` and placed unchanged. The script draws
only the wires between the blocks, in straight metal runs with vias, and the pins. It writes
``build/layout/basram.gds`` and the abstract ``build/layout/basram.lef``, and
``make layout`` builds it after the blocks. Coordinates are in um, with the origin at the lower
left corner of the bit array, as in the design notes, Layout, section Floorplan.

==========  ================  ============  =============================
cell        size (um)         area (um2)    density (bits per mm2)
==========  ================  ============  =============================
``basram``  216.12 x 91.19    19708         12990
==========  ================  ============  =============================

The outline runs from x = -69.40 to 146.72 and from y = -51.19 to 40.00. The density counts the
256 bits of the 16 x 16 array over the whole outline.

=======================  =====================  ==========================================
block                    cell                   outline in the macro (um)
=======================  =====================  ==========================================
16 column slices         ``basram_slicearray``  x = 0 to 118.72, y = -33.53 to 32.00
16 iobits                ``basram_iobitarray``  x = 0 to 118.72, y = -51.19 to -34.53
row decoder              ``basram_rowdec``      x = -13.885 to 0, y = 0.05 to 36.80
control                  ``basram_ctrl``        x = -69.40 to -5.135, y = -48.20 to -3.10
power switch             ``basram_pswitch``     x = 118.72 to 142.72, y = -33.53 to 32.00
=======================  =====================  ==========================================

The slices, the iobits, the row decoder and the power switch sit where the floorplan puts them.
ctrl is drawn in macro coordinates and is placed 5 um left and 3 um down from that drawing. The
move opens a channel 3.15 um high between ctrl and the row decoder, which carries the registered
address and the supplies of both blocks, and a channel 5.135 um wide between ctrl and the
slices, which carries ctrl's outputs up and down to the lines of the periphery and the iobits.

Pins
----

Every pin is labelled in the top cell on a metal patch and declared as a port, in the order of
``spice/basram.spice``. The signal pins end on the lower edge, y = -51.19.

==========================  ======  ============================================
pin                         layer   place (um)
==========================  ======  ============================================
``clk``, ``ce``, ``we``     metal4  lower edge, x = -56.2, -60.4, -57.6
``a0`` to ``a3``            metal4  lower edge, x = -55.5, -52.7, -50.6, -47.8
``ready``                   metal4  lower edge, x = -46.4
``din0`` to ``din15``       metal3  lower edge, x = 1.87 + 7.42 i for bit i
``dout0`` to ``dout15``     metal2  lower edge, x = 4.34 + 7.42 i for bit i
``iso_n``                   metal4  lower edge, x = -2.05
``periph_on``               metal2  lower edge, x = 120.72
``array_on``                metal2  lower edge, x = 129.12
``vdd``                     metal3  strap x = 139.72 to 142.72, y = -51.19 to 40.00
``vss``                     metal3  strap x = 143.72 to 146.72, y = -51.19 to 32.00
==========================  ======  ============================================

``dout0`` to ``dout15`` are outputs, ``vdd`` and ``vss`` are the power and ground
pins, and the others are inputs. ctrl's pins are its own metal4 verticals carried 3 um down from
its lower edge. The iobits' ``din`` and ``dout`` and the power switch's enables already end on
the lower edge or need only a straight extension.

Routes between blocks
---------------------

The control lines leave ctrl's right edge on metal3, turn onto metal2 lanes in the channel at a
0.52 um pitch, and meet the slices' metal1 lines at x = 0 in a metal1 stub as wide as the line.
Two lines whose runs do not overlap share a lane. The registered address runs on metal4 tracks
in the channel above ctrl and rises to the decoder's metal3 lanes at its lower edge. ``ra1``
takes the lowest track, so that no metal4 vertical crosses another net's track. ``wl_en`` rises
on metal3 left of the decoder and enters its port on the header from above. ``iso_n`` is a
metal4 column from its pin to above the decoder, with a metal1 branch to the iobits' line.

.. list-table::
   :header-rows: 1

   * - net
     - run
     - length (um)
   * - ``pre_n``
     - ctrl y = -47.935, lane x = -4.65, up to the slice line at y = -3.68
     - 49.4
   * - ``rsel_n0``
     - ctrl y = -21.835, lane x = -4.13, up to y = -4.76
     - 22.2
   * - ``rsel_n1``
     - ctrl y = -19.945, lane x = -3.09, up to y = -4.26
     - 20.8
   * - ``wsel0``
     - ctrl y = -36.33, lane x = -2.57, up to y = -15.545
     - 25.9
   * - ``wsel1``
     - ctrl y = -37.59, lane x = -3.61, up to y = -16.045
     - 26.7
   * - ``wen``
     - ctrl y = -36.96, lane x = -3.09, up to y = -28.685
     - 13.4
   * - ``sae``
     - ctrl y = -32.55, lane x = -2.05, up to the slice line at y = -24.045 and down to the iobits' line at y = -43.33
     - 26.5
   * - ``dclk``
     - ctrl y = -47.305, lane x = -4.13, up to the iobits' line at y = -37.19
     - 15.3
   * - ``ra1``
     - ctrl x = -38.0, track y = -2.2, decoder lane x = -13.70
     - 27.5
   * - ``ra2``
     - ctrl x = -51.3, track y = -1.5, decoder lane x = -12.44
     - 42.0
   * - ``ra3``
     - ctrl x = -61.1, track y = -0.8, decoder lane x = -11.18
     - 53.1
   * - ``wl_en``
     - ctrl x = -33.1, up to y = 38.3 and over to the header port at x = -8.65
     - 67.4
   * - ``iso_n``
     - pin x = -2.05 up to the header port at x = -5.05, y = 36.8, and a branch of 2.05 um to the iobits' line at y = -47.12
     - 94.6
   * - ``wd``, ``sa``, ``sab``
     - slice lower edge to iobit upper edge, straight down at the slice's own x (6.65, 0.33 and 1.21 from its left side)
     - 1.0

Lengths are along the centre of the drawn wires, from ctrl's edge or the pin to the edge of
the block reached. The lines across the slices and the iobits are drawn inside those blocks.

Supplies
--------

The power switch carries ``vddp``, ``vdda`` and ``vdd`` on its metal3 straps. The slices'
metal1 rails end on the array's right edge, and each is carried 0.85 um into the switch to a
via stack on the strap. The ``vdda`` rails of rows 0 to 3 and 5 to 7 are joined this way, and
the ``vddp`` rails at y = -7.59 and -33.065. Row 4 and the ``vddp`` rail at y = -1.70 would land
on metal2 plates of the switch, and the rails are joined inside the slices anyway. The
``vddp`` strap is carried down past the iobits to their rail at y = -40.46.

The slice rails are ``vss`` at y = -0.35, -20.71 and -26.93 and ``vddp`` at y = -1.70, -7.59
and -33.065. On the left, a ``vddp`` column on metal4 at x = -1.25 joins the slice rails at
-1.70, -7.59 and -33.065, the iobits' rail and a metal3 bar above ctrl that reaches ctrl's
right strap and the decoder's lane. A ``vss`` column at x = -0.5 joins the slice rails at
-20.71 and -26.93 to the iobits' rail at y = -34.965. The slice rail at y = -0.35 is carried
left above ctrl to ctrl's right ``vss`` strap and the decoder's lane.

``vdd`` is the switch's own strap, carried down to the lower edge and up to y = 40.0, where a
1 um metal3 bar reaches the decoder's port. The iobits' ``vdd`` rail is carried right to the
strap. The ``vss`` strap stands 1 um right of it and takes the switch's rail and the iobits'
upper rail.

Extracted capacitance
---------------------

The table compares the wiring of each net between blocks with the estimate that
``spice/basram_loads.spice`` adds for it. The macro column is the wiring capacitance of the net
in ``build/extracted/basram.spice`` after ``signoff extract signoff/basram_macro.toml``, with
coupling counted in full. The blocks column sums the same net in each block extracted alone
(``signoff extract`` of ``basram_ctrl`` and ``basram_rowdec`` in their configurations,
``basram_slicearray`` in ``signoff/basram_colslice.toml`` and ``basram_iobitarray`` in
``signoff/basram_iobit.toml``). The difference is the share of the routes of this note and of
the coupling between neighbouring blocks, which is what the estimate stands for.

=============  ==========  ===========  ================  ==============
net            macro (fF)  blocks (fF)  between blocks    estimate (fF)
                                        (fF)
=============  ==========  ===========  ================  ==============
``wl_en``      28.5        22.5         6.1               10
``ra1``        22.1        18.1         4.0               10
``ra2``        27.9        20.5         7.5               10
``ra3``        25.4        18.7         6.8               10
``pre_n``      110.6       102.5        8.1               5
``rsel_n0``    34.7        30.9         3.8               5
``rsel_n1``    39.2        36.2         3.1               5
``wsel0``      63.5        59.1         4.4               5
``wsel1``      62.6        58.2         4.4               5
``wen``        46.8        44.1         2.7               5
``sae``        70.7        67.2         3.5               5
``dclk``       82.9        80.6         2.3               5
``iso_n``      35.5        24.4         11.1              none
``wd0``        5.0         4.9          0.1               3
``sa0``        3.8         3.6          0.3               3
``sab0``       4.2         4.0          0.1               3
=============  ==========  ===========  ================  ==============

The estimates were the floorplan's. Every one covered its net's wiring between blocks except
that of ``pre_n``, whose 44 um lane up the channel carries 8.1 fF against the 5 fF estimated,
and ``iso_n``, which had none. The ``wd``, ``sa`` and ``sab`` joins are 1 um long, so their
3 fF were ten times the drawn wire or more. ``scripts/gen_top.py`` now writes the between-blocks
column into ``spice/basram_loads.spice`` (0.3 fF for each ``wd``, ``sa`` and ``sab``), so the
whole-macro runs carry the drawn wires between blocks.

Verification
------------

The configuration ``signoff/basram_macro.toml`` holds the one cell ``basram`` with its LEF. It
runs DRC (the PDK's KLayout deck on one thread and Magic's full rules), LVS against
``spice/basram.spice``, a capacitance-only extraction and the LEF check. The run
``signoff run signoff/basram_macro.toml -j 1`` takes 30 to 33 s of wall time.

=====================  ============================================================
check                  result
=====================  ============================================================
DRC, both decks        no violation
LVS                    3492 devices and 45 ports match
extraction             4819 fF of wiring
LEF                    216.12 by 91.19 um, 45 pins, no metal outside a PIN or OBS
=====================  ============================================================

The configuration also runs ``benches/macro.sp`` (generated by ``scripts/gen_macro_bench.py``) on
the whole extraction, ctrl's included, at tt. It writes 0xA5A5 to word 5 and 0x5A5A to word 10, on
different rows and columns, and reads both back on a 20 ns clock, with 20 fF on each ``dout``. The
rows ``macro_errors`` (wrong bits of the two reads, at most 0) and ``macro_access`` (clk to the
slowest ``dout`` in the second read, at most the specification's 8 ns) are held at tt only, because
a run of the whole extraction, 17,138 capacitors most of them coupling, took 14.5 minutes of CPU
time for four cycles. The deck reads 0 wrong bits with the slowest ``dout`` 3.12 ns after the clock
at tt, 1.8 V (``signoff sim signoff/basram_macro.toml macro --corner tt``, 3.118 ns), as an earlier
version of it, 83 ns long, did. The well junctions of the loads file are not added, since the deck
measures no leakage.

Magic writes the LEF with ``lef write`` after the pins are declared with ``port make``,
``port class`` and ``port use``. Each pin holds every shape of its net in the macro, down to
the blocks' own wires, and everything else is under obstructions.

Failures met
------------

``vddp`` shorted to ``vss``
  The first LVS run found ``vss`` carrying the ``vddp`` devices. The ``vss`` column was tied to
  the slice rail at y = -1.70 and the ``vddp`` column to the one at y = -20.71, and those rails
  are the other way round. Probing the nets of the slice array's metal in KLayout gave the
  order listed under Supplies, and the two ties were exchanged.

Metal3 minimum area
  Both decks flagged m3.6 at the eight via stacks from metal1 to metal4 in the channel right of
  ctrl, where the metal3 between via2 and via3 was a 0.4 um square of 0.16 um2. That metal3 is
  now a 0.5 um square.
