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
``basram_ctrl``    64.60 x 45.30       2926
=================  ==================  ==========

The sign-off's area figure, taken from the drawn shapes, is 2898 um2.

The block is drawn in macro coordinates, with its top right corner at x = 0, y = 0, so that its
right edge faces the slice periphery and the iobit row and its top edge faces rowdec.

The schematic's hierarchy is flattened to 129 gates (inverters, NAND2, NAND3, NOR2, clocked
inverters and transmission gates), and the latch, the six registers and the input buffers are
drawn as their gates. The gates stand in four rows, and the routing tracks of each row lie under
its nfets.

Gates
-----

Each gate is a strip of pfet fingers over a strip of nfet fingers, abutted on shared contacts as
in the slice. A gate whose pfet and nfet share an input has one poly line through both. Between
the strips lies a gap of 1.17 um that holds the gate contacts at two levels 0.55 um apart, so that
the pads of adjacent gates keep their poly spacing. The lower level is 0.3 um above the nfets and
the upper one 0.32 um below the pfets, which keeps the poly contacts 0.235 um from the p
diffusion. The pfet and the nfet of a split gate (the enables of the clocked inverter and the
transmission gate) have contacts of their own, the nfet one pitch to the side.

The supply contacts reach the rails in li, and a well or substrate tap sits under the rail at
every supply contact. Signal contacts are joined in metal1 just above the pfets and just below
the nfets, and the two sides meet on a metal1 vertical at the gate's edge.

A single inverter is drawn without metal. Its devices come from the generator with
``viasrc 0 viadrn 0``, so their contacts stop at li, and an li column joins its two drains
across the gap. Its gate contact stands beside the poly line on the lower level. An mcon and
metal1 are added to the column or the gate contact only where that pin is taken to metal2.

Wide inverters are drawn as fingers of at most 2.4 um (pfet) and 1.2 um (nfet), so the 24/12 um
select drivers have ten fingers. The wide NAND2 and NOR2 gates stay single fingers, which sets
the height of row 2. LVS merges the parallel fingers.

Placement
---------

The rows alternate in direction, and the gates of each row are placed in the order listed in the
script, so every chain keeps its stages side by side.

=====  ===========  ===================================================================================
row    direction    gates
=====  ===========  ===================================================================================
0      rightward    clock phases, input buffers, ``ready`` latch, ``acc`` and ``we`` registers
1      leftward     ``rw2``, read select decode, registers of ``a0`` to ``a3``, ``wr0`` and ``wr1``
2      rightward    write selects, replica ``rp1`` to ``rp9`` with ``wen``, ``go``, ``wl_en``, ``sd1`` to ``sd7``, ``se1`` to ``se4``, ``pq1``
3      leftward     ``sd8`` to ``sd12``, stop latch, ``pq2`` to ``pq16``, ``pr1`` to ``pr3``, ``dclk``
=====  ===========  ===================================================================================

Row 2 holds the whole sense chain and the sense enable, so ``sd6``, ``rep_n`` and every load of
``wl_en`` stay in one row. The stop chain and the precharge chain turn down to row 3 at the right
end on ``sd7`` and ``pq1``, which have two pins each. The rows are 58.2 um long to hold row 2.

Routing
-------

Two pins of one net that are neighbours in a row are joined across the gap at a contact level
that both reach (56 nets, most stages of the chains among them). The join is in li where both pins are
gate contacts or single inverter drains (45 nets) and in metal1 where one is the metal1 vertical
of a larger gate (11 nets), so none of these nets has a via.

Every other pin drops in metal2 to a metal3 track under the nfets of its row. The first track
lies 0.5 um below the lower contact level and the tracks are 0.63 um apart. The branches of the
timing chains (``sd6``, ``sd3``, ``rep_n``, ``rp5``, ``se1``, ``se3``, ``wle_p``, ``sd7``,
``go_n`` and the nets of the stop latch and the precharge pulse) are given tracks first, so they
take those nearest the gates. The other nets follow in order of their left ends, each on the
first track where it keeps 0.8 um from the segments already there. The tracks and riser slots
beside ``ck`` and ``wl_en`` are left empty along their length.

Metal4 risers on a 0.7 um slot pitch join the tracks of one net in different rows and carry the
top and bottom ports. Each row has a ``vddp`` and a ``vss`` rail in metal1, and metal2 straps at
both sides of the block join the rails of all rows.

Ports
-----

All ports are labelled in the top cell. Positions are in macro coordinates (um).

==========================================  =======  =============================================
port                                        layer    place
==========================================  =======  =============================================
``rsel_n1``, ``rsel_n0``                    metal3   right edge, y = -16.945, -18.835
``sae``                                     metal3   right edge, y = -29.550
``wsel0``, ``wen``, ``wsel1``               metal3   right edge, y = -33.330, -33.960, -34.590
``dclk``, ``pre_n``                         metal3   right edge, y = -44.305, -44.935
``ra1``, ``ra2``, ``ra3``, ``wl_en``        metal4   top edge, x = -33.0, -46.3, -56.1, -28.1
``clk``, ``ce``, ``we``                     metal4   bottom edge, x = -51.2, -55.4, -52.6
``a0``, ``a1``, ``a2``, ``a3``, ``ready``   metal4   bottom edge, x = -50.5, -47.7, -45.6, -42.8, -41.4
``vddp``                                    metal2   straps at x = -64.4 to -63.4 and -1.2 to -0.2
``vss``                                     metal2   straps at x = -63.1 to -62.1 and -2.5 to -1.5
==========================================  =======  =============================================

The metal3 of the right-edge ports ends 0.135 um inside the edge, clear of the slice's metal3
lanes, and the metal4 verticals end 0.1 um inside the top and bottom edges. The output ports are
not at the heights of the slice's lines, so the top level joins each to its line with a vertical
run.

Verification
------------

The configuration ``signoff/basram_ctrl.toml`` runs DRC (the PDK's KLayout deck and Magic's full
rules), LVS against ``spice/basram_ctrl.spice`` and a capacitance-only extraction, and simulates
the extracted block in ``benches/ctrl.sp`` at tt, ss and ff. Both DRC decks report no
violation, LVS matches 326 devices and 22 ports, and the extraction finds 599 fF of wiring.
``signoff run signoff/basram_ctrl.toml -j 2`` takes 34 s and ends SIGNOFF OPEN, because its one
row fails at ss (4261 ps against 3478 ps) and stands on the open list.

The testbench clocks the block alone twice with 100 ps edges through 200 ohm, as the access bench
does, 20 ns apart, with ``ce`` high,
``we`` low, the address at 0 and ``ready`` high, and measures the access at the second edge. Each
output carries the gates of 16 slices, 16 iobits or rowdec as one device per kind with the widths
summed, and the wire capacitance of ``benches/access.sp`` with one more slice's share added.
The figures are timed from the ``clk`` pin, and the 200 ohm left them unchanged to the
picosecond at every corner against the earlier deck, which drove ``clk`` without it.

The row ``clk_to_sae`` is the time from ``clk`` to ``sae``, both at half the supply, and its limit
is 3478 ps. The schematic gives ``sae`` 3095 ps after ``clk`` at ss, and the drawing may spend a
tenth of the 3.83 ns by which the access at ss meets its 8 ns, the share that the row decoder's
wordline row takes. A larger share would also stretch the wordline and precharge pulses that the
sense and stop chains time.

Figures in ps from the run above (extracted) and from
``signoff sim signoff/basram_ctrl.toml ctrl --corner C --schematic`` (schematic):

==================  ==========  ==========  ============  ===========  ===============
corner              netlist     clk to sae  clk to wl_en  wl_en pulse  precharge pulse
==================  ==========  ==========  ============  ===========  ===============
tt, 27 C, 1.8 V     schematic   1699        580           1891         1016
tt, 27 C, 1.8 V     extracted   2284        852           2677         1245
ss, 0 C, 1.5 V      schematic   3095        1013          3615         1954
ss, 0 C, 1.5 V      extracted   4261        1542          5254         2405
ff, 70 C, 1.95 V    schematic   1327        458           1442         763
ff, 70 C, 1.95 V    extracted   1767        662           2006         942
==================  ==========  ==========  ============  ===========  ===============

Drawn wiring
------------

The extracted delays are 1.2 to 1.5 times the schematic's, and ``clk`` to ``sae`` at ss is
783 ps over the row's limit. With every capacitor removed from the extracted netlist, ``clk`` to
``sae`` and ``clk`` to ``wl_en`` at tt come within 10 ps of the schematic's (plain ngspice with
the kit's tt library), so the whole difference is wiring capacitance.

The first drawing of the block, with a channel of metal3 tracks above each row, metal2 jumpers
between neighbours and metal1 on every contact, gave ``clk`` to ``sae`` 2859 ps at tt and 5435 ps
at ss, a ``wl_en`` pulse of 6590 ps and a precharge pulse of 2717 ps at ss. The table gives the
total capacitance of the wiring on the nets of the timing chains in both drawings, from
``build/extracted/basram_ctrl.spice`` after ``signoff extract``, coupling counted in full.

=================================  =======================  ==================  =================
net                                role                     first drawing (fF)  this drawing (fF)
=================================  =======================  ==================  =================
``rp3``, ``sd4``, ``pq3``          one chain stage          1.33, 1.21, 1.14    0.75, 0.80, 0.75
``ck``                             register clock, replica  54.4                29.9
``rp5``                            replica and ``wen``      6.7                 4.7
``rep_n``                          replica end              8.6                 3.7
``wl_en``                          wordline enable          36.2                20.8
``sd3``                            sense chain and ``rw1``  7.7                 2.4
``sd6``                            sense chain and ``se1``  7.7                 2.0
``sd7``                            stop chain               4.9                 4.2
``go_n``                           stop loop                10.2                8.0
``stop_b``, ``rep_b``              stop loop                6.9, 6.6            6.3, 7.4
``pq5``                            precharge pulse start    6.0                 3.6
``pq1``                            precharge chain          1.2                 6.0
=================================  =======================  ==================  =================

The changes were made in the order below, and each was measured as ``clk`` to ``sae`` at tt in
plain ngspice with the stimulus and loads of ``benches/ctrl.sp``.

======================================================================  ===============
drawing                                                                 clk to sae (ps)
======================================================================  ===============
first drawing                                                           2859
nets of one row on metal3 tracks under their nfets                      2653
neighbours joined in metal1 at a contact level, without vias            2594
sense enable, ``sd7`` and ``pq1`` moved into row 2                      2420
tracks beside ``ck`` and ``wl_en`` kept empty                           2402
single inverters without metal, neighbours joined in li                 2317
every track under the nfets, branches of the chains first               2300
gap narrowed to 1.17 um, riser slots beside ``ck`` and ``wl_en`` kept   2284
======================================================================  ===============

Taking every track under the nfets bought most on the clock phases (``ck`` from 46 to 31 fF), as
a pin now drops 0.5 to 2 um to its track instead of climbing over the pfets and the ``vddp`` rail
to a channel above the row. It also took about 10 um off the height of the block.

The row still fails at ss. Each chain stage still carries about 0.75 fF. By the kit's extraction
coefficients the larger part is the next gate's poly line through the gap with its contact, and
most of the rest is the li column of the drains, which this gate style leaves no room to shorten.
At ss the long channel stages ``sd1`` to ``sd6`` are 45 to 146 ps slower each than in the
schematic, 494 ps together, and ``ck`` with ``rp1`` add 166 ps, out of 1166 ps in all. The clock
phases still carry 30 to 53 fF across rows 0 and 1, and the nets of the stop loop (``go_n``,
``stop_b``, ``rep_b``) cross between rows 2 and 3, so the ``wl_en`` pulse at ss is 45 % above the
schematic's and the precharge pulse 23 %.

The ``wl_en`` pulse at ss is 5.25 ns, inside the 6 ns read of the rsnm bench (Self-timed read
cycle, Wordline pulse and supply current). The precharge pulse ends 11.8 ns after the edge at
ss, inside the 20 ns cycle. The sense and stop chains were sized on the schematic, so their stage
counts need a check with the drawn block in the access bench before the macro's rows are run
with it.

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

Vias of the first tracks under the nfets
  The via2 cuts of the first tracks drawn under the nfets were 0.2 um squares. Magic draws via2
  as 0.28 um with its enclosure, so the tracks stayed apart from their stubs and LVS found 219
  nets against 173. They are now 0.28 um, as in the slice.

Track order under the nfets
  Moving every net under the nfets with the left-edge rule alone put ``sd3``, ``sd6`` and
  ``rep_n`` on tracks far from the gates, and ``clk`` to ``sae`` at tt rose from 2317 to
  2457 ps. The branches of the timing chains now take their tracks first.

Poly contacts near the pfets
  Narrowing the gap to 0.3 um on both sides of the contact levels left the poly contacts of the
  upper level 0.215 um from the p diffusion, under licon.9 and psdm.5a (0.235 um), which Magic
  flagged 176 times. The upper level is now 0.32 um below the pfets.
