Layout
======

Floorplan
---------

The macro is planned around the slice array, 16 column slices abutted at a 7.42 um pitch
(118.72 x 65.53 um). Coordinates below are in um, with the origin at the lower left corner of
the bit array, so the array rows span y = 0 to 32 and the slice periphery y = -33.53 to 0.

.. code-block:: text

          +--------+
          | rowdec |  header (address complements, enable, clamp gate)
          |  hdr   |
   +------+--------+------------------------------+---------+
   |      | rowdec |  bit array, 8 rows x 32 cols  |         |
   |      |  rows  |  wordlines on metal1           | pswitch |
   | ctrl +--------+------------------------------+ array   |
   |      |          slice periphery, control      | headers |
   |      |          lines across on metal1        | main    |
   |      +---------------------------------------+ headers |
   |      |  16 iobits at the slice pitch           | clamp   |
   +------+----------------------------------------+---------+
     pins clk ce we a0-a3 ready, din0-15 and dout0-15 on the lower edge

============  ==========================================================  =====================
block         place                                                       planned size (um)
============  ==========================================================  =====================
slice array   x = 0 to 118.72, y = -33.53 to 32                           118.72 x 65.53
rowdec        left of the array rows, right edge at x = 0                 under 25 x 36
ctrl          left of the periphery and the iobit row                     under 60 x 60
iobit         under each slice, top edge 1 um below y = -33.53            7.42 x under 25
pswitch       right of the array over the whole height                    under 30 x 92
============  ==========================================================  =====================

The rowdec rows sit at the cell's 4.00 um row pitch, so each wordline leaves its driver on
metal1 at y = 4r + 0.15 to 4r + 0.38 and meets row r of the array without a jog. Its header
sits above row 7, which leaves ctrl a clear run to the periphery's lines at the array's left
edge. Every n-well of rowdec stays 1.27 um from its right edge, because the array's n-well on
``vdda`` starts at x = 0.

The control lines of the periphery run edge to edge through every slice on metal1, so ctrl
needs only a short run from its right edge to x = 0 for each of them. The iobits sit under the
slices at the same pitch, with ``wd``, ``sa_out`` and ``sa_outb`` on the x of the slice's own
lower-edge ports, and ``sae``, ``dclk``, ``iso_n`` and the rails edge to edge. pswitch lies
along the right edge of the array, where the eight ``vdda`` rails of the array rows and the
three ``vddp`` rails of the periphery end, so the headers reach both through a short vertical
strap. The expected macro is about 210 x 100 um.

The wires between blocks whose length matters are listed below with their planned runs. The
lines across the array and the iobit row are drawn inside the slices and iobits, so their
extraction carries them.

=============================  ==================================================  ===========
net                            run                                                 length (um)
=============================  ==================================================  ===========
``wl_en``, ``ra1`` to ``ra3``  ctrl's top edge up the left side of rowdec to its   about 40
                               header
``pre_n``, ``rsel_n0/1``,      ctrl's right edge to the array's left edge          2 to 10
``wsel0/1``, ``wen``
``sae``                        ctrl to the array's left edge and to the iobit row  about 15
``dclk``                       ctrl to the iobit row                               about 10
``iso_n``                      pin to the rowdec header and the iobit row          about 100
``wd``, ``sa``, ``sab``        slice lower edge to iobit top edge                  about 1
=============================  ==================================================  ===========

Drawn blocks
------------

Every block is now drawn and signed off in a configuration of its own, with a note each (design
notes, Row decoder layout, Control block layout, Data bit layout and Power switch layout). Their
outlines and the places the floorplan gives them are below, in macro coordinates.

===================  ================  ==============================================
block                size (um)         lower left corner in the macro (um)
===================  ================  ==============================================
slice array          118.72 x 65.53    (0, -33.53)
rowdec               13.89 x 36.75     (-13.89, 0.05), right edge on x = 0
ctrl                 64.60 x 45.30     (-64.60, -45.30), drawn in macro coordinates
iobit array          118.72 x 16.66    (0, -51.19), 1 um under the slices
pswitch              24.00 x 65.53     (118.72, -33.53)
===================  ================  ==============================================

The blocks span x = -64.60 to 142.72 and y = -51.19 to 36.80, about 207 x 88 um. Two gaps
must still open when the macro is assembled. ctrl's top edge lies 0.15 um under rowdec's lower
edge, where ``ra1`` to ``ra3`` must run across to the decoder's lanes, and its right edge
0.135 um from the slices, where its outputs must climb to the lines of the periphery. Moving
ctrl down and to the left by about 3 um each gives both channels. The drawn ports set the runs
between blocks:

.. list-table::
   :header-rows: 1

   * - net
     - run between the drawn ports
     - length (um)
   * - ``wl_en``
     - ctrl's top edge at x = -28.1, over rowdec to its port at x = -8.65 on the header's top edge
     - about 57
   * - ``ra1`` to ``ra3``
     - ctrl's top edge to the decoder's lanes at its lower edge
     - 20 to 45
   * - ``pre_n``
     - ctrl's right edge at y = -44.9 up to the slice line at -3.68
     - about 42
   * - ``rsel_n0/1``
     - y = -18.8 and -16.9 up to -4.76 and -4.26
     - 13 to 14
   * - ``wsel0/1``
     - y = -33.3 and -34.6 up to -15.5 and -16.0
     - 18 to 19
   * - ``wen``, ``sae``
     - y = -34.0 and -29.6 up to -28.7 and -24.0, ``sae`` also down to the iobits' line at -43.3
     - 5 to 14
   * - ``dclk``
     - y = -44.3 to the iobits' line at -37.2
     - about 7
   * - ``wd``, ``sa``, ``sab``
     - slice lower edge to iobit top edge, straight down
     - about 1

Until the macro is assembled and extracted, the loads file keeps its estimates for these nets
(10 fF on ``wl_en`` and the registered address, 5 fF on the control lines, 3 fF on ``wd``,
``sa`` and ``sab``). At the 0.2 fF per um that rowdec's extraction gives its ``en_n`` lane, the
longest runs (``wl_en``, ``pre_n``) would carry 8 to 11 fF, within a few fF of those estimates
and small beside the gates they drive.

Drawn blocks in the whole-macro runs
------------------------------------

rowdec and iobit are simulated from their extraction in every bench that holds them, and pswitch
was too in the clean-clone run of 1136294 (see below).
Inside the decks, the loads file lost the wordline stubs that rowdec now draws, and the estimated
n-well of the logic (760 um2) gave way to the wells measured on each drawn block. Before and
after figures at one corner each:

=========================================  =========================  =========================
figure                                     schematic blocks           rowdec, iobit and pswitch
                                                                      extracted
=========================================  =========================  =========================
pattern at tt, 1.5 V: errors               0                          0
pattern: smallest read split (mV)          1416.9                     1417.2
pattern: peak supply current (mA)          3.75                       4.01
pattern: charge per read, write (pC)       4.95, 5.00                 5.68, 5.52
access at ss, 1.5 V: clk to dout (ns)      4.171                      4.389
access: clk to wordline, to sae (ns)       1.652, 3.197               1.847, 3.220 (iobit run)
wake at tt: clocks, errors                 4, 0                       4, 0
wake: vddp settled (ns)                    6.88                       7.86
standby at tt (nA)                         7.74                       6.58
=========================================  =========================  =========================

The schematic column is the clean-clone sign-off of 3f8ed54. The extracted column comes from
``signoff sim signoff/basram.toml BENCH --corner C`` on the circuits of this revision before the
n-well loads were replaced (the access timings in the last row are from the run with rowdec and
iobit extracted). The wordline rises 0.2 ns later at ss, the drawn decoder's own wiring (design
notes, Row decoder layout), and the access grows by 0.22 ns, mostly the iobit's wiring between
``sae`` and ``dout``. The drawn power switch carries the junction areas of its fingers in place
of the schematic's, so the leakage behind standby moves.

In the clean-clone run of 1136294, with the switch's extraction in every bench, 26 of the 28
rows of ``signoff/basram.toml`` passed, every pattern run read 0 errors and the access at ss was
4.39 ns. The two data-loss rows of the model gave no value at fs: the clamp law that the model
fits on the drawn switch between 0.4 and 1.95 V (drop 0.342 V, log slope 0.254 V) has its lowest
array rail, 0.260 V at a supply of 0.254 V, above the 0.201 V loss rail, so the model bench found
no loss down to 0 V. The drawn fingers carry smaller junctions than the schematic's estimates,
which moves the clamp's law. With the switch's schematic the same bench gives a loss supply of
0.447 and 0.454 V at fs, within 3.1 mV of the rail (``signoff sim signoff/basram.toml model_loss
--corner fs --samples 2``), so the benches simulate the schematic again until the law is fitted
down to the loss rail or bounded by the supply, as the open list states.

Column slice
------------

The column slice ``basram_colslice`` is drawn in Magic by ``layout/basram_colslice.tcl`` from the
PDK's device generators (nfet_01v8 and pfet_01v8, no guard ring) and plain boxes, under the
ordinary logic rules. ``make layout`` writes ``build/layout/basram_colslice.gds``.

.. image:: ../colslice_layout.png

The picture is turned a quarter, so the array is on the left and the periphery on the right.

====================  ================  ==========
cell                  size (um)         area (um2)
====================  ================  ==========
``basram_bitcell``    3.71 x 4.00       14.84
``basram_colslice``   7.42 x 65.53      486.2
====================  ================  ==========

The slice is two cells wide and abuts its neighbours side by side. Three slices placed at a
pitch of 7.42 um pass both DRC decks with no violation.

Bitcell
~~~~~~~

The bitcell is drawn once and placed 16 times, 8 rows of 2 columns. Each half has its access,
pull-down and pull-up devices stacked from the wordline upwards, with the pull-ups in an n-well
band along the top of the cell. The drains of each half are joined in li1 below the ``vss`` rail
and in metal1 above it. Each gate is reached in li1 that passes under the metal1 of the other
storage node, at two heights, so the two cross-couplings never meet. Every cell has its own
substrate and n-well tap.

=================  =======  ======================================
net                layer    run
=================  =======  ======================================
``wl``             metal1   edge to edge across the cell
``vss``            metal1   edge to edge, and a metal2 strap
``vdda``           metal1   edge to edge, and a metal2 strap
``bl``, ``blb``    metal2   edge to edge along the column
=================  =======  ======================================

The devices keep 0.105 um from each side of the cell, so the p implants of the pull-ups in
abutting cells stay the 0.38 um apart that psdm.1 asks for.

Periphery
~~~~~~~~~

The periphery is placed below the array in rows. Each row is a few strips of fingers abutted on
shared contacts. Gate contacts sit on one side of a strip and are joined by metal1 lines at
fixed levels 0.5 um apart. Sources and drains are taken on the other side to horizontal metal2
bars, and the bars meet vertical metal3 lanes on a 0.63 um pitch. The bitlines move from
metal2 to their lanes at the lower edge of the array.

From the array downwards the rows hold:

#. the bitline keepers, whose gates sit on the array's ``vss`` rail,
#. precharge and equalize, with ``pre_n`` across the slice,
#. the read mux, with ``rsel_n0`` and ``rsel_n1`` across the slice,
#. the latch pull-ups, the sense node precharge and the write driver's cross-coupled pull-ups,
#. the write mux, 3 um fingers, with ``wsel0`` and ``wsel1`` across the slice,
#. the write driver's pull-down pair,
#. the sense amplifier's input pair in two rows, with the tail beside the second row and
   ``sae`` across the slice between them,
#. the output buffers and the write driver's logic, each nfet and its pfet on one poly gate,
   with ``wen`` across the slice.

The control lines, the wordlines and the rails (``vddp``, ``vdda``, ``vss``) all run edge to
edge, so abutting slices join them. The 6 um write mux and driver devices are drawn as two
fingers of 3 um each, and the 2 um tail as two of 1 um. LVS merges the parallel fingers.

Ports
~~~~~

All ports are labelled on metal in the top cell.

=========================================  =======  ===========================================
port                                       layer    place
=========================================  =======  ===========================================
``wl0`` to ``wl7``                         metal1   the wordline of each row, on the array
``pre_n``, ``rsel_n0``, ``rsel_n1``        metal1   gate lines across the slice
``wsel0``, ``wsel1``, ``sae``, ``wen``     metal1   gate lines across the slice
``din``                                    metal3   lane at the lower edge, x = 6.65 um
``sa_out``, ``sa_outb``                    metal2   wires at the lower edge, x = 0.33 and 1.21 um
``vdda``                                   metal1   the rail of the first row of cells
``vss``                                    metal1   the rail just below the array
``vddp``                                   metal1   the rail at the lower edge
=========================================  =======  ===========================================

Matching
~~~~~~~~

The input pair of the sense amplifier is a common centroid over two rows. Each row is one
strip of two 1/0.45 um fingers that share the tail contact. The first row holds ``xnlb`` then
``xnl``, and the second row ``xnl`` then ``xnlb``, so each device has one finger on each
diagonal, and each latch node has one end contact in each row. Dummy poly of the same length
lies 0.08 um beyond both ends of both rows.

The pull-down pair of the write driver is one strip of four 3 um fingers in the order
``gt gc gc gt``, with the ``wbl`` contacts at both ends and ``wblb`` in the middle, and dummy
poly beyond both ends. The cross-coupled pull-ups of the driver share their ``vddp`` contact.

Verification
~~~~~~~~~~~~

The configuration ``signoff/basram_colslice.toml`` runs DRC (the PDK's KLayout deck and Magic's
full rules), LVS against ``spice/basram_colslice.spice`` and a capacitance-only extraction, and
simulates the extracted slice in ``benches/colslice.sp``. The testbench writes a 0 into word 0
and a 1 into word 1, reads both back and counts wrong outputs. Its figure is the time from
``sae`` at half the supply to the low latch node at a tenth of it, the worse of the two reads.
The output inverter is not used for the figure because at ff the PMOS mux passes enough of the
bitline swing to flip the output on the low side before ``sae`` rises. The ``dout`` latch
samples on ``sae``, so the early edge does no harm.

==================  ==========  ==================  =================  ======
corner              supply (V)  schematic (ps)      extracted (ps)     errors
==================  ==========  ==================  =================  ======
tt, 27 C            1.8         72                  128                0
ss, 0 C             1.5         139                 228                0
ff, 70 C            1.95        44                  91                 0
==================  ==========  ==================  =================  ======

The extraction finds 189 fF of wiring, of which 11 fF is on ``st`` and 14 fF on ``sc``. The
``sc`` side carries two long metal1 gate lines (to the latch pull-ups and to the output
buffer) where ``st`` has short ones. This 3 fF difference is the largest systematic imbalance
that the drawing adds to the latch.

A full run of the configuration, with the slice array of the design notes, Slice array, takes about 32 s.

Failures met
~~~~~~~~~~~~

Port labels
  The first LVS run refused the wordline and ``vdda`` labels, because they lay on shapes of the
  bitcell and not of the top cell. A small metal patch is now painted under every label.

Generator n-wells
  Each generator pfet carries its own n-well, 0.31 um beyond its diffusion along the gate. The
  first drawn n-well regions stopped 0.18 um beyond the diffusion, and the generator wells
  stood out of them, which gave nwell.2a and n-well width errors. The drawn regions now cover
  the generator wells.

Well taps at the edge
  The n-taps on the ``vddp`` rails were placed 0.2 um from the slice edge, where the n-well
  ends, so they lacked their 0.18 um enclosure. They are now 0.6 um in from the edge.

Staggered gate contacts
  Adjacent fingers 0.44 um apart take their gate contacts at two levels. With the levels
  0.45 um apart the corners of the two poly pads were 0.208 um apart, under poly.2. The gate
  levels are now 0.5 um apart.

Bitline landing
  Where a bitline leaves the array, the metal2 landing of the via2 and that of the cell's via1
  left notches under met2.2. One landing now covers both vias.

``st`` drop in the logic rows
  The drop from the ``st`` gate line to its lane sat 0.1 um from the ``wen_b`` via in metal2
  and made a metal3 sliver beside the lane. The via1 and via2 of that drop are now offset
  from each other, and a metal3 patch covers the lane's end.

Abutment
  Three slices placed side by side gave psdm.1 errors between the pull-ups of abutting cells,
  0.17 um apart across the cell edge. A single slice did not show them, because Magic closes
  implant gaps between the cells that it places when it writes the GDS. The cell was widened from 3.50 to 3.71 um with its devices
  moved 0.105 um in from each side. The 16 abutted slices are now a cell of their own in the
  slice's configuration, which checks every joint (design notes, Slice array).

Output edge before ``sae``
  The first version of the testbench measured the delay to the output and found no crossing
  at ff, because the output had already risen before ``sae``, as described above.
