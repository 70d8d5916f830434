Data bit layout
===============

Design
------

The data bit ``basram_iobit`` is drawn in Magic by ``layout/basram_iobit.tcl`` from the PDK's
device generators (nfet_01v8 and pfet_01v8, no guard ring) and plain boxes, with the procedures
of ``layout/basram_lib.tcl``. ``make build/layout/basram_iobit.gds`` writes the GDS. One iobit
sits under each column slice at the slice pitch and abuts its neighbours side by side.

====================  ============  ==========
cell                  size (um)     area (um2)
====================  ============  ==========
``basram_iobit``      7.42 x 16.66  123.6
====================  ============  ==========

The cell has three rows, each a strip of nfets and a strip of pfets on either side of a channel
of metal1 gate lines at levels 0.5 um apart, as in the slice's periphery. The drain of an nfet is
joined to the drain of its pfet by metal2 across the channel, and nets that leave a row run on
metal3 lanes.

=============  ======  ===========================================================================
row            supply  devices
=============  ======  ===========================================================================
output stage   vdd     the isolation stage (``xpio``, ``xpii``, ``xnio``, ``xnii``) and the driver
latch          vddp    the four nand2 of the dout latch and the clock inverters ``xck1``, ``xck2``
register       vddp    the din register from ``xib1`` to ``xfs``, and ``xis``
=============  ======  ===========================================================================

The output stage is at the bottom, next to ``din`` and ``dout``. The two vddp rows are drawn as
one cell, ``basram_iobit_core``, with the latch above the register, and the cell is placed upside
down. The latch row then lies next to the output stage, which keeps ``q`` short, and the register
lies next to the upper edge, where ``wd`` leaves. The driver is one finger of 2 um and one of
1 um, as in the schematic.

Register
--------

The register is one strip of nine fingers, in the order ``xib1``, ``xib2``, ``xtm``, ``xfm``
(two), ``xim``, ``xts``, ``xfs`` (two), and ``xis`` stands beside the strip. The pass gates and clocked inverters have different
nets on the gates of their nfet and pfet, so those gates are cut in two between the strips.
``dckd`` joins the cut gates of ``xtm`` and ``xfm`` in poly, and ``dclk`` those of ``xts`` and
``xfs``. ``dckb`` takes a gate line on each side of the channel.

Three contacts of the pfet strip join fingers of 0.6 um and 0.42 um. There the fingers stand
0.08 um further apart than elsewhere, so that the wider diffusion ends 0.075 um from the
narrower gate, and the two generator contacts overlap. Magic refuses contacts that partly
overlap between cells, so all devices are placed in one cell, ``basram_iobit_devices``, which is
flattened. Flattening left one of these L-shaped contact areas without a cut, so the script
redraws all three as one rectangle over the narrower height.

Latch and clocks
----------------

The nand2 pairs are two strips of four fingers (``xgs`` with ``xgr`` turned, ``xlq`` with ``xlb``
turned), so that the two ``sae`` gates are neighbours and share one poly bridge. The nfet output
of each nand2 is one contact away from its pfet output, and an L of metal2 at the pfet strip
joins them. ``dckd``, ``dckb`` and ``dclk`` reach the register on metal2 bars that cross the
vddp rail.

Lines, rails and wells
----------------------

All heights are from the lower edge of the cell.

==========  =======  ==========  ===========
net         layer    y (um)      width (um)
==========  =======  ==========  ===========
``vdd``     metal1   0.45        0.3
``iso_n``   metal1   4.07        0.23
``vss``     metal1   5.795       0.3
``sae``     metal1   7.86        0.23
``vddp``    metal1   10.73       0.3
``dclk``    metal1   14.0        0.23
``vss``     metal1   16.225      0.3
==========  =======  ==========  ===========

The lines run edge to edge, so abutting iobits join them. The two ``vss`` rails are joined inside
the cell by a lane at x = 4.95 um. Each rail carries two well or substrate taps.

The vdd n-well spans y = 0 to 3.06 um and the vddp n-well y = 9.37 to 12.49 um, both edge to
edge. They stand 6.3 um apart. The vddp well ends 4.17 um below the upper edge.

Ports
-----

Positions are from the lower left corner of the cell. The upper edge ports have the x of the
slice's lower edge ports, so straight vertical wires join them.

===============  =======  ============  ============
port             layer    edge          x (um)
===============  =======  ============  ============
``sa_out``       metal2   upper         0.33
``sa_outb``      metal2   upper         1.21
``wd``           metal3   upper         6.65
``din``          metal3   lower         1.87
``dout``         metal2   lower         4.34
===============  =======  ============  ============

``sae``, ``dclk``, ``iso_n``, ``vddp``, ``vdd`` and ``vss`` are labelled on their lines at
x = 0.2 um.

Abutment
--------

Diffusions keep at least 0.455 um from the side edges and taps 0.395 um, so the implants of
abutting cells stay apart. The configuration includes ``basram_iobitarray``, 16 iobits abutted
at 7.42 um (``spice/basram_iobitarray.spice``), which passes both DRC decks and LVS. It is
drawn by ``layout/basram_array.tcl``, the script that also abuts the 16 slices, which reads
``build/layout/basram_iobit.gds``, and ``make layout`` runs it after the iobit.

Verification
------------

The configuration ``signoff/basram_iobit.toml`` runs DRC (the PDK's KLayout deck and Magic's
full rules), LVS against ``spice/basram_iobit.spice`` and a capacitance-only extraction, and
simulates the extracted iobit in ``benches/iobit.sp``. The extraction finds 43.9 fF of wiring.

The testbench reads a 1, a 0 and a 1. ``sa_out`` and ``sa_outb`` are low while the slice's sense
nodes are precharged, and one of them rises in 100 ps starting 100 ps after ``sae``, as the
slice's output inverters drive them. ``iso_n`` is high, both supplies are at the corner's
voltage and ``dout`` carries 20 fF. The row's figure is the time from ``sae`` at half the supply
to ``dout`` at half the supply, the worse of the reads of 0 and 1. The read of 0 is the slower
at every corner. The same deck clocks 1, 0 and 1 from ``din`` into the register on rising
``dclk``, with 5 fF on ``wd``, and counts wrong values of ``dout`` and ``wd``.

The row allows 800 ps, about a third more than the 592 ps that the schematic reads at ss. Even
if the whole difference added to the read access at ss, the access would move from 4.17 ns to
about 4.4 ns, against the 8 ns of the specification (README, Results).

==========  ==========  ===============  ===============  ===============  ===============  ======
corner      supply (V)  read, schematic  read, extracted  clk to ``wd``,   clk to ``wd``,   errors
                        (ps)             (ps)             schematic (ps)   extracted (ps)
==========  ==========  ===============  ===============  ===============  ===============  ======
tt, 27 C    1.8         374              471              168              257              0
ss, 0 C     1.5         592              784              321              507              0
ff, 70 C    1.95        307              379              121              183              0
==========  ==========  ===============  ===============  ===============  ===============  ======

The schematic figures are from ``signoff sim signoff/basram_iobit.toml iobit --corner CORNER
--schematic`` and the extracted ones from ``signoff run signoff/basram_iobit.toml -j 2``, which
ends SIGNOFF PASS and takes about 6 s. Clock to ``wd`` is the worse of a rising and a falling
``wd``, and the falling one is the slower.

Failures met
------------

Mixed pfet widths
  The register's pfets were first abutted on shared contacts whatever their width. Where a
  0.6 um finger met a 0.42 um one, Magic reported contacts that partly overlap between cells,
  and poly.4, because the wider diffusion ended on the narrower gate. Those fingers now stand
  0.08 um further apart, as described under Register.

Vias lost in the flat cell
  The whole iobit was flattened at first. A via1 on a drain contact then lay over the
  generator's mcon in one cell, and Magic dropped the via1, so LVS found ``din_i`` open. Only the
  devices are flattened now, in a cell of their own.

Read over the limit
  The first drawing read in 829 ps at ss, with the register between the latch and the output
  stage, ``q`` on a lane of about 10 um and the driver in 1 um and 0.5 um fingers. The driver was redrawn
  as single fingers, the ``dclk`` line moved into the register's channel so that the latch
  channel has five levels instead of six, and the vddp rows were swapped, which brought ``q``
  from 4.3 fF to 3.5 fF of wiring. The read at ss is now 784 ps.
