Slice array layout
==================

Design
------

The cell ``basram_slicearray`` holds the 16 column slices of the macro side by side, as the
macro places them. It is drawn in Magic by ``layout/basram_array.tcl``, the script that also
abuts the 16 iobits, and written to ``build/layout/basram_slicearray.gds``, after the slice's own
GDS, by ``make layout``.

The script reads ``build/layout/basram_colslice.gds`` as read-only and places 16 instances of
``basram_colslice`` at a pitch equal to the slice's width, 7.42 um, none of them mirrored. Bit 0
is on the left with its origin at x = 0, and bit i starts at 7.42 i um. The read-only mode is
used because Magic regenerates the implants of every cell that it writes from its own database
and closes implant gaps between the cells that it places. The slice and its subcells therefore
reach the array's GDS exactly as the slice's GDS holds them, and the array checks the edges that
the macro will have. The top cell adds only the port labels, each on a metal patch of the same
size as the slice's own.

=====================  ================  ==========
cell                   size (um)         area (um2)
=====================  ================  ==========
``basram_colslice``    7.42 x 65.53      486.2
``basram_slicearray``  118.72 x 65.53    7779.7
=====================  ================  ==========

The areas are those that the sign-off run below reports for the drawn layouts.

Ports
-----

Every port is labelled on metal in the top cell. The ports that run along the array are labelled
once, at the place of the slice's label on bit 0 only. LVS can therefore match them only if
every other slice is joined to bit 0 through the abutted rails and gate lines.

======================================  ======  ================================
port                                    layer   place
======================================  ======  ================================
``wl0`` to ``wl7``                      metal1  bit 0, as on the slice
``pre_n``, ``rsel_n0``, ``rsel_n1``     metal1  bit 0, as on the slice
``wsel0``, ``wsel1``, ``wen``, ``sae``  metal1  bit 0, as on the slice
``vddp``, ``vdda``, ``vss``             metal1  bit 0, as on the slice
``wd0`` to ``wd15``                     metal3  the ``din`` lane of each bit
``sa_out0`` to ``sa_out15``             metal2  the ``sa_out`` wire of each bit
``sa_outb0`` to ``sa_outb15``           metal2  the ``sa_outb`` wire of each bit
======================================  ======  ================================

The schematic ``spice/basram_slicearray.spice`` is written by hand. It holds the instances
``xs0`` to ``xs15`` of ``basram_colslice``, connected as in the macro netlist. The macro netlist
names the sense outputs of bit 0 ``sa0`` and ``sab0`` where the array has ``sa_out0`` and
``sa_outb0``, and likewise for the other bits.

Verification
------------

The array is the second cell of the configuration ``signoff/basram_colslice.toml``, so DRC (the
PDK's KLayout deck on one thread and Magic's full rules), LVS and the capacitance-only extraction
run on it with every run of that configuration. No testbench simulates the array. The slice's
own figures and its ``decide`` row are unchanged.

The run ``signoff run signoff/basram_colslice.toml -v`` gave SIGNOFF PASS, with these results on
the drawn and extracted layouts.

=====================  ============  ===============================  ==================
cell                   DRC           LVS                              wiring (extracted)
=====================  ============  ===============================  ==================
``basram_colslice``    no violation  142 devices and 21 ports match   188.5 fF
``basram_slicearray``  no violation  2272 devices and 66 ports match  2961 fF
=====================  ============  ===============================  ==================

No psdm.1 or other error appears at the 15 joints between slices. The array's wiring is 56 fF
less than 16 times the slice's, which was not examined further. The whole run took 32 s.
