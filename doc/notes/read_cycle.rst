Self-timed read cycle
=====================

Design
------

An access starts at the rising clock edge. ``wl_en`` rises after the decoder replica in ctrl, the
selected wordline follows through rowdec, and ``sae`` fires at the end of the six-stage sense delay
chain. Six more stages past that chain set a stop latch, which ends ``wl_en``, so ``sae`` stays
high for 1.3 to 2.1 ns and the wordline falls soon after it. A write has the same window, since
the stop latch does not depend on ``we``. The stop latch is cleared while the clock is low
(``rep_n`` high), so it is ready for the next edge and ``wl_en`` can never rise twice in one cycle.

Precharge is a pulse. It starts five long stages after ``wl_en`` falls, when the wordline, the
selects and ``sae`` are down, and lasts another eleven stages. It restores the bitlines and the
sense amplifier's latch nodes. Each bitline has a weak keeper (0.42/0.5 um pfet, gate on vss) that
holds it at vddp for the rest of the cycle.

=====================================  ========  ========  ========  ========  ========
after the clock edge (ns)              ss        sf        tt        fs        ff
=====================================  ========  ========  ========  ========  ========
selected wordline at half supply       1.62      1.38      1.31      1.31      1.08
``sae`` at half supply                 3.17      2.86      2.61      2.48      2.15
``sae`` pulse, half supply to half     2.07      1.87      1.63      1.60      1.33
wordline pulse, longest of the bench   3.73      3.44      3.07      2.88      2.48
clock to dout                          4.15      3.69      3.39      3.23      2.74
=====================================  ========  ========  ========  ========  ========

The figures are from the access bench at 1.5 V with the extracted slice
(``signoff sim signoff/basram.toml access --corner CORNER --samples 0``), run before ``wen`` was
taken from the decoder replica. In the clean-clone sign-off after that change the longest wordline
pulse at ss reads 3.79 ns and clock to dout 4.15 ns (README, Results).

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
the access devices. Those levels are from the schematic slice.

With the slice extracted, the pattern runs print the highest level of any read or half-selected
bitline over vdda as the wordline crosses half supply (``bl_over_mv``). It reads 40.6 mV at tt,
1.5 V (the step-control comparison of the design notes, Whole-macro simulation time), larger than
on the schematic because the extracted wordline wire couples into the bitlines it crosses and
vdda dips under the access while the keepers hold the bitlines at vddp. The rsnm bench therefore
reads with its bitlines 75 mV above the rail, and the README gives ``bl_over_mv`` at every corner.

Wordline pulse and supply current
---------------------------------

In the first cut the wordline stayed high for the whole high phase of the clock, about 10 ns, and
the rsnm bench held its read for only 4 ns. With the stop latch the wordline lasts 2.5 to 3.7 ns at
1.5 V on ctrl's schematic, and the rsnm read pulse of 6 ns outlasts it at every corner. ctrl's
extraction stretches its ``wl_en`` pulse at ss to 5.25 ns on its own bench (Control block layout),
which the 6 ns still outlasts. A column holds only eight cells, so the selected cell still
discharges its bitline fully before ``sae``, and the self-timed wordline does not cut the precharge
charge of a read. The pattern runs print the peak supply current and the charge per read and per
write access, and the wake runs the peak current in the first two clocks. No precharge pulse comes
at wake, because ``wl_en`` has not fallen, so the keepers charge the bitlines as vddp rises.

Clock to dout rose from 3.80 to 4.15 ns at ss, 1.5 V, against the first cut, with the slice
extracted and the bench fed through the power switch. That is within the plan's 5 ns budget and
the specification's 8 ns.

Failures met
------------

Sense pulse lost
  The first stop latch was set two stages past the sense chain. ``sae`` drives 16 tails and 32
  iobit gates and rises slowly, so ``wl_en`` fell while ``sae`` was still rising and the sense
  pulse lasted a few hundred picoseconds. The pattern deck at tt read 160 wrong bits with a looser
  step control (trtol=15), and at ff, 0 C, 1.95 V it read five words wrong with the same step
  control (the note Crossings). The stop latch is now set six stages past the chain.

Sense nodes left low
  The first precharge pulse lasted five stages. ``pre_n`` carries 144 gates and the wire across
  the array, so it never reached 0 V inside that pulse, and the latch node on the low side of the
  drawn slice's sense amplifier was left at 0.65 V instead of vddp (pattern deck at tt, 1.5 V,
  with trtol=15, before the read of word 12). At the next read that node pulled its bitline down through the read mux, the
  latch split at ``sae`` fell to 75 mV at sf, and one word read wrong in all 16 bits. With eleven
  stages both latch nodes start every read within a few tens of millivolts of vddp, and the latch
  split at sf is 394 mV (access bench, ``sense_min_mv`` and ``latch_split_mv``).

Sense nodes not restored before the first access
  Precharge was a pulse after each access only, so nothing restored the sense amplifier's latch
  nodes before the first access after power-up or wake. Their cross-coupled pull-ups leave them
  apart by up to a threshold as vddp rises. The sense bench at ss, 1.5 V started from an operating
  point with one latch node at 0.61 V and the other at 1.49 V, the read mux could not equalize them
  within the read window, and the first read left a latch split of -96 mV as the mux shut (the
  negative ``latch_split_min_mv`` of the sense bench at ss and sf). The latch then decided against
  the bitlines. Every later read started from restored nodes and split by 320 to 370 mV.

  ``pre_n`` is now also held low while ``ready`` is low, through the gate that buffers the pulse,
  so the bitlines and the sense nodes are restored for as long as the sequencer holds the macro
  not ready after power-up and at wake, and ``pre_n`` rises half a clock before the first access.
  The sense bench drives ``ready`` low until after its first edge, as the sequencer does. With the
  change both latch nodes stood at 1.59 and 1.56 V before the first read at ss, and that read split
  by 355 and 333 mV (``signoff sim signoff/basram.toml sense --corner ss --samples 0 --at vdd=1.5``,
  extracted slice). The clean-clone sign-off run prints a least latch split of 289 to 359 mV at
  every corner under mismatch.
  The same bench with the earlier gate still began with the nodes 0.88 V apart.
