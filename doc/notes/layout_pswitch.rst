Power switch layout
===================

Design
------

The power switch ``basram_pswitch`` is drawn in Magic by ``layout/basram_pswitch.tcl`` from the
PDK's device generators and plain boxes, with the procedures of ``layout/basram_lib.tcl``. The
script adds procedures of its own for the headers' supply pads (``bus``, ``buses``), the bars
and their via2 fields (``plate``, ``field``), a pfet over an nfet on one gate (``pair``), the
pads to the logic rails (``ground``, ``power``), a metal2 wire (``wire``) and a metal3 to
metal4 via (``hop``). ``make build/layout/basram_pswitch.gds`` writes the GDS.

The block is a column along the right edge of the array. Its left edge is the array's right
edge, x = 118.72 um in the macro, and its lower edge is the periphery's lower edge,
y = -33.53 um. Block coordinates are used in this note, so macro x is block x plus 118.72 and
macro y is block y less 33.53. The lower part, y = 0 to 33.53, faces the slice periphery and
holds the logic and the periphery headers. The upper part faces the array rows and holds the
array header.

==================  ==============  ==========
cell                size (um)       area (um2)
==================  ==============  ==========
``basram_pswitch``  24.00 x 65.53   1572.7
==================  ==============  ==========

All pfets share one n-well on ``vdd``, from x = 1.45 to 23.85 and y = 4.35 to 51.6. It keeps
1.45 um from the left edge, where the array's ``vdda`` wells and the slices' ``vddp`` wells end.

==============  ================  =================================================
y (um)          layer             content
==============  ================  =================================================
0.6 to 1.0      metal1            ``vss`` rail with four substrate taps
1.35 up         diffusion         nfets of the logic and the retention clamp
2.5 to 4.5      metal1            gate lines of the logic, 0.5 um apart
4.85 up         diffusion         pfets of the logic
7.0 to 7.4      metal1            ``vdd`` rail of the logic with three n-taps
7.8             metal1            ``gate_trickle`` line
8.12 to 12.12   diffusion         trickle header
12.42 to 14.62  metal2, metal3    bar A, ``vddp``
14.92 to 17.12  metal2, metal3    bar B, ``vdd``
17.42 to 22.42  diffusion         main header, lower strip
22.74           metal1            ``gate_main`` line, shared by both strips
23.06 to 28.06  diffusion         main header, upper strip
28.36 to 30.56  metal2, metal3    bar C, ``vdd``
30.86 to 33.06  metal2, metal3    bar D, ``vddp``
45.0            metal1            ``gate_array`` line
45.32 to 49.32  diffusion         array header
49.62 to 51.32  metal2, metal3    bar E, ``vdd``
51.62 to 53.32  metal2, metal3    bar F, ``vdda``
==============  ================  =================================================

Headers
-------

Each header is a strip of fingers on shared contacts, drawn with ``strip``. The gate contacts
sit on one side of the strip and are joined by a continuous gate line. The source and drain
contacts are taken on the other side, each by a metal1 pad, to two bars. The even contacts go
to the ``vdd`` bar and the odd ones to the other bar, and a pad bound for the far bar passes
under the near one. Each pad ends on its bar in a column of via1 cuts, about six to a pad.

=================  ==================  ===============================================
device             schematic (w/l um)  drawn
=================  ==================  ===============================================
main header        8 x 50 / 0.18       two strips of 40 fingers of 5 um, bars A to D
trickle header     8 / 0.18            two fingers of 4 um, bars A and B
array header       4 x 12 / 0.18       one strip of 12 fingers of 4 um, bars E and F
=================  ==================  ===============================================

The main header's contacts lie at x = 2.0 + 0.47 k (k = 0 to 40). The two strips face each
other across the ``gate_main`` line, the lower one taking its contacts down to bars B and A and
the upper one up to bars C and D. The trickle header sits on contacts 3 to 5 of the same grid,
below bar A, with ``vddp`` on its outer contacts and ``vdd`` in the middle. Its pads run on
into those of the main header, so both share bars A and B without a crossing. The array header
starts at x = 3.5 and takes its contacts up to bars E and F.

Every bar is metal2, 2.2 um wide (1.7 um for E and F), with metal3 of the same size over it and
a field of via2 cuts along its whole length, about 250 cuts on each of A to D. The metal3 of the
``vddp`` bars runs into the ``vddp`` strap, that of the ``vdd`` bars into the ``vdd`` strap and
that of bar F into the ``vdda`` strap. The three lanes that cross the bars change to metal4
for the crossing, so the metal3 over the bars is continuous.

Logic
-----

The gate drivers and the rail sense are drawn as columns, each a pfet above an nfet on one poly
gate, with the gate contact in a channel between the rows. The channel holds five metal1 gate
lines, and each output is taken on metal2 from its nfet drain to its pfet drain and then to the
next gate line or to a lane.

============================  ========  =====================  =========================
column                        x (um)    gate line (y um)       output
============================  ========  =====================  =========================
trickle driver                3.3       ``periph_on``, 2.5     ``gate_trickle`` lane
sense, ``vddp`` pair          5.4       ``vddp``, 3.0          ``sense_n`` line, 3.5
sense, ``periph_on`` pair     6.765     ``periph_on``, 2.5     ``sense_n``
enable inverter               8.1       ``sense_n``, 3.5       ``enable_main`` line, 4.0
main gate driver              9.5       ``enable_main``, 4.0   ``gate_main`` lane
array gate driver             11.4      ``array_on``, 4.5      ``gate_array`` lane
retention clamp               13.3      ``vdd``                ``vdda`` lane
============================  ========  =====================  =========================

The 2 um long ``xsense_n1`` and the minimum ``xsense_n2`` abut on a shared contact, which is
``sense_mid``. Its 2 um gate narrows to the pfet's 0.18 um above its contact. The clamp stands
alone to the right of the columns, with its gate contact above it joined to its drain and taken
on metal1 to the ``vdd`` rail. The ``vddp`` gate line starts under the ``vddp`` strap at
x = 1.0, where a via stack takes it from the strap.

=================  ============  ======================================================
lane               x (um)        run
=================  ============  ======================================================
``gate_trickle``   3.535         metal3 from its driver to the trickle gate line
``gate_main``      9.735         metal3 to y = 11.65, metal4 to 17.9, metal3 to 22.74
``gate_array``     11.635        metal3 to y = 11.65, metal4 to 45.0
``vdda``           13.08         metal3 from the clamp source to y = 11.65, metal4 to
                                 bar F
=================  ============  ======================================================

Ports
-----

Every port is labelled in the top cell on a small metal patch.

=============  ======  ===========================  ==================================
port           layer   block x, y (um)              macro x, y (um)
=============  ======  ===========================  ==================================
``vdd``        metal3  21.0 to 24.0, 0 to 65.53     139.72 to 142.72, -33.53 to 32.0
``vddp``       metal3  0 to 3.0, 0 to 33.33         118.72 to 121.72, -33.53 to -0.2
``vdda``       metal3  0 to 3.0, 33.73 to 65.53     118.72 to 121.72, 0.2 to 32.0
``vss``        metal1  1.6 to 24.0, 0.6 to 1.0      120.32 to 142.72, -32.93 to -32.53
``periph_on``  metal1  1.885 to 2.115, 0 to 0.41    120.72, at the lower edge
``array_on``   metal1  10.285 to 10.515, 0 to 0.41  129.12, at the lower edge
=============  ======  ===========================  ==================================

``vdd``, ``vddp`` and ``vdda`` are straps along the edges, and ``vss`` is the logic's rail.

The inputs reach the lower edge on metal2 from their gate lines, across the ``vss`` rail, and
end in a metal1 stub 0.23 um wide and 0.41 um high. No metal1 comes within 0.84 um of the left
edge, so a rail of the array or the periphery may be carried into the block to a via stack on
the straps. The metal3 straps are 3.0 um wide, 0.016 ohm per um of length at the typical sheet
resistance.

Verification
------------

The configuration ``signoff/basram_pswitch.toml`` runs DRC (the PDK's KLayout deck on one
thread and Magic's full rules), LVS against ``spice/basram_pswitch.spice``, a capacitance-only
extraction, and the testbench ``benches/pswitch.sp`` at tt, ss and ff on the extracted block.
The run ``signoff run signoff/basram_pswitch.toml -j 2`` gives SIGNOFF PASS in 16 to 19 s. Both DRC
decks find no violation. Netgen finds the two netlists equal, with 22 devices and 12 nets on
each side after the parallel fingers are merged, and the extraction finds 313.5 fF of wiring.

The testbench holds the switch in retention, with ``periph_on`` and ``array_on`` low through
1 kohm and ``vddp`` loaded by 10 Mohm. The load on ``vdda`` is the full array of 256 schematic
bit cells with wordlines and bitlines low, as the collapsed periphery leaves them. As in the
hold bench (design notes, Power switch, sequencer and retention, section Retention
benches), only the low node of each cell is pinned with
``.ic``, so ``vdda`` at time zero is the clamp's settled level under the array's leakage. The
deck then runs 20 ns free and prints ``vdda_ret_mv``, the rail at the end. It prints an error
instead if the rail moves 1 mV or more over the 20 ns, or if the last cell's low node rises
above 50 mV.

The row ``retention_rail`` holds ``vdda_ret_mv`` to at least 800 mV. The specification's stretch
row ``hold_snm_0v8`` asks for 60 mV of hold SNM, mean less 4 sigma, on an array rail of 0.8 V at
every corner, so a retention rail above 0.8 V keeps the cells within the margin that row
holds them to.

The schematic figures come from ``signoff sim signoff/basram_pswitch.toml pswitch --corner C
--schematic`` and the extracted ones from the sign-off run.

===========  ==========  ==========================  ==========================
corner       supply (V)  ``vdda`` schematic (mV)     ``vdda`` extracted (mV)
===========  ==========  ==========================  ==========================
tt, 27 C     1.8         1292.4                      1292.5
ss, 0 C      1.5         945.6                       945.8
ff, 70 C     1.95        1495.9                      1497.5
===========  ==========  ==========================  ==========================

The rail is a DC level, so the wiring capacitance does not move it. The extracted devices
carry the junction areas of the drawing in place of the schematic's, which moves the rail by
at most 1.6 mV.

A copy of this block placed with its left edge on the right edge of ``basram_slicearray``, at
the macro's coordinates, passes both decks with no violation. That check is not part of the
configuration.

Supply path resistance
----------------------

The main header is sized to 15 ohm at ss, 0 C and 1.5 V. Its wiring was checked with a
resistance extraction of the block (``parasitics = "rc"`` in a copy of the configuration,
typical sheet values) and a DC deck at ss, 0 C and 1.5 V that turns the switch on and draws
3.7 mA from ``vddp`` and 1 mA from ``vdda``. The labels of ``vdd`` and ``vddp`` sit on the
straps at the height of the ``gate_main`` line. That check is not part of the configuration.

==============================================  =================  ==================
netlist                                         main header (ohm)  array header (ohm)
==============================================  =================  ==================
schematic                                       14.6               134.6
extracted, resistance and capacitance           17.9               163.5
the same, resistors under 20 ohm shorted        17.4               161.6
the same, resistors of 20 ohm and more shorted  15.1               139.3
==============================================  =================  ==================

The resistors under 20 ohm are the metal, the via cuts and the straps, and they add at most
0.43 ohm to the main header, under 3% of its 15 ohm. Of this about 0.05 ohm is in the via1 and via2
cuts (about 120 via1 and 250 via2 cuts on each bar). At the high-corner values of Magic's
technology file, with metal 16% and the cuts up to 3.3 times more resistive, the estimate is
about 0.6 ohm, 4%. The larger resistors are the local interconnect and the diffusion contacts of
the generators' contact columns, at 585 ohm a cut on p diffusion. They add 2.8 ohm, about a fifth
of the schematic's figure, which the capacitance-only sign-off does not see. At the 3.7 mA
peak of the pattern bench this is about 10 mV more droop on ``vddp``.

Failures met
------------

Well tap distance
  Magic's LU.3 asked for an n-tap within 15 um of every p diffusion. The first taps stood only
  at the right ends of the ``vdd`` bars and on the logic rail, too far from the left ends of the
  strips and from the array header. An n-tap now sits on each ``vdd`` bar at the first contact
  of its strip.

Tap enclosure
  The taps at the right ends of the ``vdd`` bars had 0.145 um of n-well beside them, under the
  0.18 um of diff/tap.10. They are now 0.1 um further in.

Tap beside a via column
  The first tap beside the array header stood 0.3 um left of its first contact, and its via1
  came within 0.04 um of that contact's via column (via.2, m1.2). It now sits on the contact's
  own pad.

Metal3 at the lane changes
  The metal3 landing of the ``gate_array`` via3 at its gate line was 0.16 um2, under the
  0.24 um2 of met3.6. The landings are now 0.7 um tall, and the changes to metal4 sit
  0.42 um clear of the bars to keep met3.2.

``vss`` rail at the left edge
  The ``vss`` rail first ran to the left edge, where it would have touched the slices' ``vddp``
  rail, which ends on the same edge at y = 0.315 to 0.615. It now starts at x = 1.6.
