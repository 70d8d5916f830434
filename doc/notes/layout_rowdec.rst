Row decoder layout
==================

Design
------

The row decoder ``basram_rowdec`` is drawn in Magic by ``layout/basram_rowdec.tcl`` from the
PDK's device generators and plain boxes, with the procedures of ``layout/basram_lib.tcl``.
The script adds three small procedures of its own: ``tie`` (a well tap with its metal1 pad and
via1), ``strap`` (two via1 joined by metal2) and ``poly_joint`` (the poly that carries a gate
from its nfet to its pfet). ``make build/layout/basram_rowdec.gds`` writes the GDS.

The row cell ``basram_rowdec_row`` is drawn once and placed eight times at the bit cell's
4.00 um row pitch, none of the copies mirrored, so row r of the decoder starts at y = 4r and
each wordline leaves the right edge on the track of the array's wordline. A header above row 7
holds the address complements, the ``en_n`` NAND and the isolation inverter on ``vdd``. Block
coordinates are used throughout this note. The right edge x = 14.05 um is the array's left edge
x = 0 of the macro, and y is the same in both.

=====================  ====================  ==========
cell                   size (um)             area (um2)
=====================  ====================  ==========
``basram_rowdec_row``  14.05 x 4.00 (pitch)  56.2
``basram_rowdec``      13.885 x 36.75        510.3
=====================  ====================  ==========

The drawn block spans x = 0.165 to 14.05 and y = 0.05 to 36.8. Its area is the figure of the
sign-off run below.

Row
---

Each row is drawn like a logic cell. The nfets stand on a line 0.45 um above the row's lower
edge and the pfets hang from a line 3.35 um above it, and each nfet shares its poly gate with
the pfet above it. From left to right a row holds its well taps, the address NAND, the enable
NOR, the first driver stage, the second driver stage and the wordline clamp. Devices of one
gate abut on shared contacts.

==============  ==============================  =====================================
device          schematic (w/l um)              drawn
==============  ==============================  =====================================
address NAND    p 3 x 0.42, n 3 x 0.84          one strip of three fingers each
enable NOR      p 2 x 1 in series, n 2 x 0.42   one strip of two fingers each
first stage     p 1.2, n 0.6                    one finger each
second stage    p 4, n 2                        four fingers of 1 um and of 0.5 um
clamp           n 0.84                          one finger, 0.1 um higher than the others
==============  ==============================  =====================================

The second stage has the wordline on both end contacts and in the middle. The wordline
contacts of each side are joined by a metal2 bar over the diffusion, and a metal2 strap at each
of them joins the pfet side to the nfet side. LVS merges the four fingers of each device.

Gate contacts sit in the gap between the nfets and the pfets, at fixed heights in the row.

=======================  ==========  =====================================
net                      layer       height in the row (um)
=======================  ==========  =====================================
``wl`` track             metal1      0.15 to 0.38, from the second stage to the edge
``vss`` bar              metal2      0.25
``en_n``, ``h``          metal1      1.19, 1.27
``g``                    metal1      1.37
address ``x``            metal1      1.61
``dec_n``                metal1      1.69
``iso``                  metal1      1.71
address ``y``, ``z``     metal1      2.11, 2.61
``vddp`` bar             metal2      3.75
n-well                   nwell       1.76 to 4.00
=======================  ==========  =====================================

The NAND's output is taken on metal2 from its nfet contact to the two pfet drains and then down
to the NOR's ``dec_n`` gate. The NOR's output ``g`` and the first stage's output ``h`` each run on a
short metal2 bar to a via about 0.45 um beyond their last contact, and from there on metal1 to
the next gate line. The
clamp stands 0.1 um higher than the other nfets so that its ``vss`` contact clears the wordline
track, which runs under it to the edge. Its ``vss`` contact reaches the bar on metal2.

Every row has an n-tap on ``vddp`` and a substrate tap on ``vss`` at x = 4.9. The n-well of a
row is one band from x = 4.5 to 12.75 over the pfets. The n-diffusion of the row above starts
0.45 um beyond it.

Lanes
-----

Vertical metal3 lanes 0.33 um wide carry the nets that every row shares. Each row reaches a
lane through a via1 and a via2 stacked at the crossing.

===============  ============  ===========================================
lane             x (um)        reaches
===============  ============  ===========================================
``a1``           0.35          y = 0.05 to the top edge
``a1_b``         0.98          y = 0.05 to its inverter in the header
``a2``           1.61          y = 0.05 to the top edge
``a2_b``         2.24          y = 0.05 to its inverter in the header
``a3``           2.87          y = 0.05 to the top edge
``a3_b``         3.50          y = 0.05 to its inverter in the header
``vss``          4.13          y = 0.05 to the top edge, the ``vss`` bar of every row
``vddp``         4.76          y = 0.05 to the top edge, the ``vddp`` bar of every row
``en_n``         7.72          y = 0.05 to the header, the NOR's ``en_n`` gate
``iso``          13.22         y = 0.05 to the header, the clamp's gate
===============  ============  ===========================================

The three address lines of row r run on metal1 from the lanes to the NAND gates. Row r takes
``a1`` when bit 0 of r is set and ``a1_b`` when it is clear, and likewise ``a2`` for bit 1 and
``a3`` for bit 2.

Header
------

The header spans y = 32.0 to 36.8. Its nfets stand at y = 32.75 on a ``vss`` bar at 32.45, and
its pfets at y = 35.0 under ``vddp`` and ``vdd`` bars at 36.3. Each address inverter is placed
with its output contact on the lane of its complement, so the output drops straight onto it.
The ``en_n`` NAND has its 2 um series nfets folded into two 1 um fingers each, in the order
``wl_en``, ``iso_n``, ``iso_n``, ``wl_en``, with ``en_n`` at both ends and the two ``nen``
contacts joined on metal2. The isolation inverter stands in its own n-well on ``vdd``, from
x = 10.35 to 12.35, which keeps 3.05 um from the header's ``vddp`` well and 1.70 um from the
right edge.

Right edge
----------

The array's edge sets three rules for this one:

* ``wl<r>`` leaves on metal1 at y = 4r + 0.15 to 4r + 0.38, the track of the array's wordline.
* No other shape comes within 0.3 um of the edge. The nearest are the clamp's n implant,
  0.34 um away, and its ``vss`` via, 0.45 um away.
* Every n-well keeps 1.27 um from the edge, because the array's ``vdda`` well starts at it. The
  row wells end 1.30 um and the ``vdd`` well 1.70 um from it.

Ports
-----

Every port is labelled in the top cell on a small metal patch. The inputs and rails end at the
top edge, y = 36.8, with their labels 0.165 um below it. Subtract 14.05 from x for the macro's
coordinates.

=======================  ======  ============================================
port                     layer   place (um)
=======================  ======  ============================================
``a1``, ``a2``, ``a3``   metal3  top edge, x = 0.35, 1.61, 2.87
``wl_en``                metal3  top edge, x = 5.40
``iso_n``                metal3  top edge, x = 9.00
``vss``                  metal3  top edge, x = 4.13
``vddp``                 metal3  top edge, x = 4.76
``vdd``                  metal3  top edge, x = 11.20
``wl0`` to ``wl7``       metal1  right edge x = 14.05, y = 4r + 0.15 to 0.38
=======================  ======  ============================================

The lanes of ``a1``, ``a2``, ``a3``, ``vss`` and ``vddp`` also end at the lower edge,
y = 0.05, where the level above may reach them from below.

Verification
------------

The configuration ``signoff/basram_rowdec.toml`` runs DRC (the PDK's KLayout deck on one
thread and Magic's full rules), LVS against ``spice/basram_rowdec.spice``, a capacitance-only
extraction, and the testbench ``benches/rowdec.sp`` at tt, ss and ff on the extracted block.
The run ``signoff run signoff/basram_rowdec.toml -j 2`` gives SIGNOFF PASS in about 19 s.
Both DRC decks find no violation. Netgen finds the two netlists equal, with 148 devices and 70
nets on each side, and the extraction finds 173.5 fF of wiring.

The testbench selects row 0, the row farthest from the header, with all three addresses low
and ``iso_n`` high. ``wl_en`` comes from a copy of ctrl's 1.5/3 um driver, whose input is
switched through 200 ohm with 100 ps edges, so that it rises at about 1.1 ns and falls at about
4.1 ns. ``wl0`` is loaded as in the macro by 16 sections, one for each slice. Each section has
4.03 ohm of metal1 (7.42 um, 0.23 um wide, 0.125 ohm per square), the 2.25 fF that the
extracted slice (``signoff extract signoff/basram_colslice.toml basram_colslice``) gives
``wl0``, and the gates of four access nfets whose source and drain sit at the supply, as on a
precharged bitline. The other rows carry 60 fF each, about the wire and gates of a row. The
figure ``rise_ps`` is the time from ``wl_en`` at half supply to the far end of ``wl0`` at half
supply. ``fall_ps`` is the same for the falling edges. ``unselected_mv`` is the highest level
of ``wl1`` and ``wl7``.

The schematic figures come from ``signoff sim signoff/basram_rowdec.toml rowdec --corner C
--schematic`` and the extracted ones from ``signoff run signoff/basram_rowdec.toml``.

===========  ==========  ================  ================  ================  ================
corner       supply (V)  rise, schematic   rise, extracted   fall, schematic   fall, extracted
                         (ps)              (ps)              (ps)              (ps)
===========  ==========  ================  ================  ================  ================
tt, 27 C     1.8         285               380               338               491
ss, 0 C      1.5         504               690               582               902
ff, 70 C     1.95        222               294               272               381
===========  ==========  ================  ================  ================  ================

The unselected wordlines stay below 0.4 mV at every corner on the extracted block.
Plotted from the extracted run at ss, the near and far ends of ``wl0`` lie within a few ps of
each other, so the wordline wire itself costs little. The wordline falls 0.9 ns after
``wl_en``, where the schematic takes 0.58 ns, so the drawn decoder holds the wordline open
about 0.3 ns longer at the end of an access. The driver's ``wl_en`` dips to -0.08 V as it rises
and overshoots to 1.6 V as it falls, through its own gate to drain coupling.

The row ``wordline`` holds ``rise_ps`` to at most 887 ps. The schematic row rises in 504 ps at
ss. The access at ss meets its 8 ns with 3.83 ns to spare, and the drawing of this block may
take a tenth of that, 383 ps. Four blocks and the top level taking the same share leave half of
the margin.

Drawn delay
-----------

The drawing adds 186 ps to the rise at ss, 37% of the schematic's figure. The shares below were
taken with an earlier version of the testbench, which drove ``wl_en`` from an ideal source with
100 ps edges (512 ps on the schematic, 693 ps extracted, 181 ps added). With every wiring
capacitor taken out of the extracted netlist that deck gave 514 ps, so the devices as drawn
match the schematic and the whole difference is wire. Taking out the capacitors of one net at
a time gives each net's share of the 181 ps:

=========  ==============  ===================
net        wiring (fF)     rise saved at ss (ps)
=========  ==============  ===================
``g``      1.9             85
``en_n``   11.5            66
``h``      2.6             51
``wl0``    3.3             23
=========  ==============  ===================

The shares overlap, so they add up to more than 181 ps. The node ``g`` costs the most for its
size, because it is pulled up through the NOR's two series pfets, the weakest pull-up of the
path. ``en_n`` runs the height of all eight rows on its lane.

A flattened GDS of this block, placed with its right edge at the origin of
``basram_slicearray``, passes both decks with no violation. That check is not part of the
configuration.

Failures met
------------

Half supply in the measures
  The first version of the testbench wrote ``{vdd} / 2`` inside its control block, where ngspice
  does not substitute parameters, and every measure failed. The half supply is now a source,
  ``vhalf``, as in the slice's testbench.

``vdd`` lane
  The first ``vdd`` lane ran only from its bar to the top edge, 0.22 um2 of metal3, under the
  0.24 um2 of met3.6. It now starts 0.4 um below the bar.
