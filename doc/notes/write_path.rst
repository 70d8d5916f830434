Write path against a strong cell
================================

Design
------

A write pulls one bitline of the selected column low through two NMOS in series: the
driver device of the column slice (gate from ``wen`` and the data) and the write mux device
(gate ``wsel0`` or ``wsel1``). The cell being written fights this path with its pull-up until it
flips. The figure that matters is the bitline voltage at the moment the falling storage node
crosses half the supply, because the pull-up current and the discharge current of the node
both peak there.

The wpath bench writes each of the 256 cells once, under mismatch, through the real ctrl,
rowdec and column slices, and prints:

==========================  ==========================================================
figure                      meaning
==========================  ==========================================================
``write_failures``          cells whose falling node did not end below 10% of vdd
``bl_flip_worst_mv``        highest bitline voltage at a flip, over the cells written
``write_time_worst_ns``     longest time from the write select rising to the flip
``cells_written``           cells the bench expected to write (256)
==========================  ==========================================================

The budget on ``bl_flip_worst_mv`` is 50 mV at fs, 70 C, 1.5 V.

Failure met
-----------

In the first cut ``wen`` was gated by ``wl_en``, and the driver and mux devices were 3 um wide.
The driver reached the bitline after the wordline had risen, so cells flipped while the bitline
was still falling from the precharge level. At fs, 70 C, 1.5 V the worst of 256 cells flipped
with its bitline at 152 mV, three times the budget. No cell failed to flip.

That run used the default trapezoidal integration, which rings on the bitline after the
driver's edge and moved single readings by up to 30 mV either way. The bench now runs with
gear integration, and the spread of the flip levels over the cells narrowed to about 3 mV
sigma.

Fix
---

``wen`` was taken from the wordline enable NOR inside ctrl, two stages ahead of ``wl_en``, so
the driver device is on by the time ``wsel`` rises, about 0.3 ns ahead of the wordline. ``wen`` still falls before the wordline
does, so the write stays inside the wordline pulse at its end, which is the edge that matters for
the next access. The driver and mux devices were widened to 6 um (about 400 ohm in series
at fs, 70 C), and the ``wsel`` drivers in ctrl were scaled up for the doubled gate load.

Results with these changes, two mismatch samples of 256 cells at each corner:

==================  ==========  ====================  =======================
corner              failures    ``bl_flip_worst_mv``  ``write_time_worst_ns``
==================  ==========  ====================  =======================
fs, 70 C, 1.5 V     0           28.8 to 32.6          0.44 to 0.45
ss, 0 C, 1.5 V      0           24.5 to 30.9          0.56
==================  ==========  ====================  =======================

Note that ``pre_n`` and ``wsel`` couple into the floating bitlines through the gate overlap of
the precharge and mux devices as they rise, so a bitline can stand up to 300 mV above vdd
(fs, 70 C, 1.5 V) until it is driven low or precharged again. That is below a junction turn-on.

Bitline at the flip with the drawn slice
----------------------------------------

With the drawn slice extracted and the bitline keepers added, the worst bitline level at the flip
rose to 87.6 and 92.4 mV in the two samples at fs, 70 C, 1.5 V (clean-clone sign-off run), against
the 50 mV budget, while every cell was still written within 0.79 ns.

A run without mismatch separated the causes (``signoff sim signoff/basram.toml wpath --corner fs
--samples 0 --at vdd=1.5``, with and without ``--schematic``). The schematic slice, keepers
included, gave 26.5 mV and the extracted slice 64.0 mV. A keeper (0.42/0.5 um, fs, 70 C) sources
only 18 uA into a bitline at 90 mV (operating point of the one kit device, run by hand), about 7 mV across the driver and mux, so the keepers are not
the cause. The waveforms showed that the extracted slice's wire on ``wen``, its complement and the
driver gates delay the driver. The gate of the driver device rose 0.25 ns later than on the
schematic, the bitline began to fall only after ``wsel`` had fully risen, and the wordline was up
before the bitline was low. The cell then flipped with its bitline still on the way down.

``wen`` is now taken from the decoder replica four stages ahead of ``rep_n`` (a NOR of ``rp5``
and ``go_n``), and its buffer drives 1.5/3 um in place of 1/2 um. ``wsel`` still waits for
``wl_en``, so a ``wen`` that rises before the registers have settled can only move the driver's
own nodes, never a bitline. The same run then gave 23.0 mV and a write time of 0.49 ns.

With the extracted slice under mismatch (``--samples 2``) the worst of 256 cells flipped with its bitline at 30.1 and
30.5 mV, and every cell was written within 0.59 ns. At the crossings of the ranges the figure reads
22 to 44 mV, and 51.2 mV at ff, 70 C, 1.95 V with res and cap high (note Crossings). The clean-clone
sign-off run of 16b0c82 gave 30.7 and 31.6 mV. The select drivers were then doubled (next section).

Bitline at the flip at the fast crossing
----------------------------------------

At ``ff_rc_high`` (ff, 70 C, 1.95 V, res and cap high) the bitline read 51.16 and 50.85 mV at the
flip in the two samples, against the 50 mV budget (rerun of c2fbd91's circuit,
``python3 scripts/crossings.py 'ff_rc_high-wpath'``). Without mismatch the same circuit gave
42.19 mV. The waveforms of its worst cell (``wpath.txt`` of that run, plotted around the flip)
show the bitline down to about 35 mV some 90 ps before the flip, then rising again to 42 mV as
the wordline opens the cell, and settling near 10 mV once the cell has flipped. The select
(``wsel``) stalls near 1.5 V while the gates of its 32 mux devices of 6 um take their charge under
the falling bitlines, so the cell's current flows through a mux that is not yet fully on, and the
cell flips at the top of that bump.

Each change of ctrl below was run with ``signoff sim build/crossings/basram.toml wpath --corner
ff_rc_high --at vdd=1.95`` (no mismatch unless stated; ctrl and rowdec schematic, slice extracted), with the access bench at ss without
mismatch (``twl``, the wordline at half supply after clk) and, where it was taken, the access
bench's register margin with two mismatch samples:

.. list-table::
   :header-rows: 1

   * - change
     - bitline at flip (mV)
     - wordline at ss
     - register margin
   * - none: 2.4/1.5 um NAND and 6/12 um inverter on each select, opened by ``wl_en``
     - 42.19; 50.85 and 51.16 with mismatch
     - 1.63 ns
     - met, registers against ``wl_en``
   * - selects from a second NOR of ``rep_n`` and ``go_n``, wordline path unloaded
     - 41.39
     - 1.64 ns
     - not run
   * - selects from ``wle_p``, two stages ahead of ``wl_en``, on its minimum NOR
     - 36.5; 40.2 and 41.1 with mismatch
     - 1.80 ns
     - 0.088 ns at fs, missed (``wr0``, ``wr1`` against ``wle_p``)
   * - the same with the ``wle_p`` NOR doubled
     - 38.02
     - 1.70 ns
     - 0.0999 ns at ``ff_cold_high``, missed
   * - select drivers doubled (4.8/3 um NAND, 12/24 um inverter), opened by ``wl_en``
     - 34.45
     - 1.66 ns
     - see below
   * - the same with the ``wr0`` and ``wr1`` NORs doubled (kept)
     - 41.54 and 42.46 with mismatch
     - 1.66 ns
     - 0.153 ns and more, met

The access bench at ``ff_rc_high`` without mismatch, on copies of the deck that wrote the nodes
out, gives the select and the wordline at a write edge (after clk crosses half the supply):

==================================================  ================  ==============  ==================
change                                              select 50%, 90%   wordline (ps)   select when the
                                                    (ps)                              wordline is at half
==================================================  ================  ==============  ==================
none                                                639, 788          722             1.52 V
selects from ``wle_p`` on its minimum NOR           628 to 632,       793 to 796      1.79 to 1.80 V
                                                    776 to 781
the same with the ``wle_p`` NOR doubled             590 to 591,       755 to 758      1.79 V
                                                    738 to 740
select drivers doubled                              619 to 625,       744 to 749      1.88 V
                                                    701 to 708
the same with ``wr0``, ``wr1`` doubled (kept)       615 to 623,       740 to 749      1.88 V
                                                    698 to 707
==================================================  ================  ==============  ==================

What moves the figure is how far the select has risen when the wordline opens the cell. Opening
the selects from ``wle_p`` got there by delaying the wordline: the two select NAND gates on the
minimum NOR slowed ``wl_en`` by 74 ps at ``ff_rc_high`` and 0.17 ns at ss (access 4.31 ns at ss
against 4.15 ns), and it left the write column decode only 0.088 ns ahead of ``wle_p`` at fs;
with that NOR doubled the decode margin fell to 0.0999 ns at ``ff_cold_high``. A second NOR that
left the wordline path alone opened the select only 11 to 21 ps sooner (it carries the same two
NAND gates; its own rise was not written out) and hardly moved the figure. Doubling the select
drivers instead halves the select's rise from 150 to about 85 ps (50 to 90%), so it stands at
1.88 V when the wordline reaches half supply, while the wordline moves by about 25 ps and the
access time at ss by 0.02 ns. Its NAND gates load ``wr0`` and ``wr1`` twice as much, so those NOR
gates were doubled too (note Register outputs against the decoder replica). Under mismatch the
kept circuit reads about 1.4 mV above the selects on the minimum ``wle_p`` NOR, which were not
kept because they cost 0.15 ns of access time and most of the decode margin.

The stronger select has one cost on the half-selected column. In the pattern bench at fs, 70 C,
1.5 V the highest half-selected bitline over vdda at wordline rise (``bl_over_mv``) rose from
15.4 mV (a pattern run of c2fbd91's circuits, ``signoff sim signoff/basram.toml pattern --corner fs
--at vdd=1.5``) to 26.8 mV (clean-clone sign-off of 3f8ed54), both at the write of word 13, column
0 of the slices. vdda stood at 1.4786 and 1.4776 V at that instant, so the rail dip is the same;
the bitline itself stood at 1.494 V before and 1.504 V after, 10 mV higher. The figure stays
under its budget, the 75 mV lift with which the rsnm bench reads the cells without a flip. Only the printed figures were compared; the bitline's waveform
around that edge was not plotted.

With the kept circuit the worst cell at ``ff_rc_high`` flipped with its bitline at 41.54 and
42.46 mV (``signoff sim build/crossings/basram.toml wpath --corner ff_rc_high --at vdd=1.95
--samples 2 -j 2``), and its waveform shows the select at its plateau near 1.75 V and the same
bump, smaller, at the flip. At fs, 70 C, 1.5 V, the corner of the own row, ``signoff sim
signoff/basram.toml wpath --corner fs --samples 2`` gave 27.60 and 27.66 mV with every cell
written. The crossing table (note Crossings) has the other crossings on this circuit.
