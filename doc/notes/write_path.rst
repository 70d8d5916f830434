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
sign-off run gave 30.7 and 31.6 mV.
