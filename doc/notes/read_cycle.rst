Self-timed read cycle
=====================

Design
------

An access starts at the rising clock edge. ``wl_en`` rises after the decoder replica in ctrl, the
selected wordline follows through rowdec, and ``sae`` fires at the end of the six-stage sense delay
chain. Two more stages after ``sae`` set a stop latch, which ends ``wl_en``, so the wordline falls
about 0.7 ns after ``sae`` at ss, 1.5 V. A write has the same window, since the stop latch does not
depend on ``we``. The stop latch is cleared while the clock is low (``rep_n`` high), so it is ready
for the next edge and ``wl_en`` can never rise twice in one cycle.

Precharge is a pulse. It starts five long stages after ``wl_en`` falls, when the wordline, the
selects and ``sae`` are down, and lasts another five stages. Each bitline has a weak keeper
(0.42/0.5 um pfet, gate on vss) that holds it at vddp for the rest of the cycle and finishes the
restore where a full-swing bitline is still short of the rail after the pulse.

=====================================  ========  ========  ========
event after the clock edge (ns)        ss        tt        ff
=====================================  ========  ========  ========
selected wordline at half supply       1.65      1.33      1.09
``sae`` at half supply                 3.20      2.63      2.18
wordline pulse, half supply to half    2.83      2.32      1.93
=====================================  ========  ========  ========

The figures are from the access bench at 1.5 V on the schematic of the control, before the slice
was extracted (``signoff sim signoff/basram.toml access --corner CORNER`` with a measure of the
pulse added).

Bitlines above the supply
-------------------------

In the first cut, precharge stayed on through the low phase of the clock and ended at the rising
edge. Its gate then coupled the floating bitlines up through the overlap and channel charge of the
precharge and equalize devices, 0.9 ns before the wordline rose at ss. With a measure of the
highest bitline level between the edge and the wordline added to the access bench, the bitlines
stood 54 mV above vdd at ss and 66 mV at fs (1.5 V). The rsnm bench read its cells with the
bitlines at vdd, so the read-disturb figures were taken under a milder condition than the macro
applied.

Keepers alone halved the step (31 mV at ss, 36 mV at fs and 35 mV at ff with 0.42/0.5 um, and
35 to 43 mV with 0.42/1 um), because a keeper weak enough to leave the read current alone bleeds
the step with a time constant near 1 ns. With the precharge pulse ending 13 ns before the next
edge, the same keepers bring the bitlines back to vddp before the wordline rises. The highest level
before the wordline fell to 0.1 to 0.2 mV above vdd at ss, tt, fs and ff, and the bitline stands
6 to 7 mV above vdd as the wordline crosses half supply, from the wordline's own coupling through
the access devices. The pattern runs print the highest bitline level at wordline rise as
``bl_over_mv`` at every corner, and the rsnm bench reads with its bitlines 25 mV above the rail.

Wordline pulse and supply current
---------------------------------

In the first cut the wordline stayed high for the whole high phase of the clock, about 10 ns, so
the selected cell drove its bitline to 0 V and precharge restored 32 full-swing bitlines after
every read, 6.9 mA at its peak at ff and 8.6 mA after wake. The rsnm bench also held its read for
only 4 ns. With the stop latch the wordline lasts 1.9 to 2.8 ns at 1.5 V, and the rsnm read pulse
of 6 ns outlasts it at every corner. The pattern runs print the peak supply current and the charge
per read and per write access, and the wake runs the peak current in the first two clocks.

The first stage of the stop path is a minimum inverter, so it adds little load to the last stage
of the sense chain. Even so ``sae`` came 0.2 ns later at ss than in the first cut (3.17 ns against
2.97 ns after the clock), and clock to dout rose from 3.80 to 4.22 ns at ss, 1.5 V, with the slice
extracted and the bench fed through the power switch (``signoff sim signoff/basram.toml access
--corner ss``). That is within the plan's 5 ns budget and the specification's 8 ns.
