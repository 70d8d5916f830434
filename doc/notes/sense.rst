Sense amplifier offset and bitline split
========================================

Design
------

The sense amplifier of each column slice is a cross-coupled latch whose nodes are the read mux
outputs. The PMOS read mux connects the selected bitline pair to the latch after the wordline
rises and opens again a few stages before ``sae`` fires, so the latch resolves on the charge it
holds and never drives a bitline. The latch NMOS are 2/0.45 um to keep the offset small against
the kit's threshold mismatch.

The sense bench measures two things in one transient, under mismatch:

* 32 separately instanced amplifiers are fired every 4.5 ns while a shared differential input
  ramps from -90 to +90 mV around vdd less 100 mV. The offset of each amplifier is the input
  at which its decision steps from 0 to 1, placed where the fewest decisions disagree.
* Two column slices with ctrl and rowdec read eight rows, so 32 cells discharge their bitlines.
  The split of each pair is taken when ``sae`` crosses half the supply, and on the latch nodes
  when the read mux shuts.

========================  ======================================================
figure                    meaning
========================  ======================================================
``sa_offset_sigma_mv``    sample sigma of the 32 offsets
``sa_offset_mean_mv``     mean offset, the systematic part
``sa_offset_worst_mv``    largest offset magnitude
``split_min_mv``          least bitline split at ``sae`` over the reads
``split_over_offset``     ``split_min_mv`` over ``sa_offset_sigma_mv``
``latch_split_min_mv``    least split on the latch nodes as the mux shuts
========================  ======================================================

The bitlines hold eight cells, so the selected one is fully discharged well before ``sae`` and
the bitline split is close to the supply at every corner. The latch sees less, because the
PMOS mux passes the low bitline only down to about its threshold, so the latch split is the
figure that bounds the read margin.

Results of two mismatch samples at each corner, at the corner's own supply:

================  ======================  ================  ======================
corner            ``sa_offset_sigma_mv``  ``split_min_mv``  ``latch_split_min_mv``
================  ======================  ================  ======================
tt, 27 C, 1.8 V   5.7 and 9.0             1790 and 1793     741 and 744
ss, 0 C, 1.5 V    5.2 and 8.3             1505 and 1509     495 and 500
ff, 70 C, 1.95 V  6.2 and 8.9             1927              845 and 855
fs, 70 C, 1.5 V   5.5 and 8.9             1498 and 1500     589 and 598
================  ======================  ================  ======================

The worst single offset in these runs was 19 mV. The ramp moved 3 mV between firings in these
runs, so each offset was known to within 1.5 mV (1.9 mV with the 4.5 ns firing period of the
bench now). Note that a sigma taken from 32 amplifiers has a standard
error of about 13%, and one outlier moves it further, so the two samples differ.

Failure met
-----------

At ss, 0 C the first version of the bench fired ``sae`` for 0.7 ns. Amplifiers whose input was
within about 6 mV of their offset had not resolved when the decision was sampled, and the
measurement refused the run. The ``sae`` pulse of the bench became 1.2 ns, and up to four
undecided firings per amplifier are left out of the fit. More than four still fail the run.

At fs, 0 C (a crossing of the ranges, design notes, Crossings) the same happened with the 1.2 ns
pulse. Amplifier ``out6`` of the first sample left five firings undecided, at inputs from 12 to
24 mV below zero, with its outputs still within 0.6 V of each other when sampled. Slow n devices
at 0 C regenerate slowest from an input a few mV off the offset. The bench now fires every 4.5 ns
with a 2.2 ns pulse, over the same 216 ns ramp, so a step of the input between firings is 3.8 mV
instead of 2.9 mV. The crossing then read a split over offset sigma of 118.1
(``python3 scripts/crossings.py fs_cold-sense``, extracted slices, schematic amplifiers).
