Planted copies of the decoder and the sequencer
================================================

Method
------

Two bugs that the checkerboard and the specification's rows could miss are planted in a copy of
the project, never in the product. Each make target copies the project into its own folder under
``build/faults/`` (without ``build/`` and the git metadata), applies the patch with
``patch -p1``, builds the sequencer and the drawn slice there with ``make cosim layout``, and
runs the benches at tt and 1.5 V with ``signoff sim`` inside the copy. The figures are read from
the ``name = number`` lines that each deck and its post script print in the run folder, and the
target exits 0 only when every expected figure is found and holds. A missing figure fails the
target.

The runs below held the drawn slice extracted with capacitance and the schematics of pswitch,
ctrl, rowdec and iobit, as the last line of every ``signoff sim`` run stated. The benches now hold
the extractions of rowdec, iobit and pswitch as well.

Decoder with a3 tied low
------------------------

The patch ``tests/faults/rowdec_a3_low.patch`` feeds vss to the decoder's a3 complement inverter
and to the a3 inputs of rows 4 to 7, so those rows are never selected. Word w is placed on row
w[3:1], so words 8 to 15 are written to and read from the rows of words 0 to 7. The checkerboard
gives word w the value w[1] xor w[0], which words w and w + 8 share, and every checkerboard read
is still right. The march bench gives every address its own word and must read wrong bits.

Run: ``make fault-a3``, which runs, inside ``build/faults/a3``::

    signoff sim signoff/basram.toml march --corner tt --at vdd=1.5 -j 1 --out build/signoff/march
    signoff sim signoff/basram.toml pattern --corner tt --at vdd=1.5 -j 1 --out build/signoff/pattern

========  ==============  ========  ======  ==========================
bench     figure          expected  result  ``signoff sim`` on the run
========  ==============  ========  ======  ==========================
march     march.errors    above 0   123     figures given
pattern   pattern.errors  0         0       figures given
========  ==============  ========  ======  ==========================

The target exited 0, first on c2fbd91's circuits with the wordline measures below, and again on
the circuits of 3f8ed54 with the same figures (about 15 minutes of wall time for the two runs side
by side). The target fails when ``signoff sim`` gives
no figure for a run, so both counts are figures that signoff accepts.

The patch edits the decoder's schematic only. Since the drawn decoder's extraction replaced its
schematic in the benches, the copy no longer reaches the circuit that is simulated, and the
target would read 0 errors in both benches; it was not run on this revision, and it stands on
the open list. A bridge on metal4 from the a3 lane to the vss lane in the drawing was tried in a
copy, but it ties the a3 port to vss, which the patched schematic leaves open, so the copy fails
LVS and gives no netlist to simulate. The drawn counterpart has to move the a3 gates of rows 4
to 7 and of the complement inverter onto the vss lane.

Both decks measure the bitline levels at the instant the wordline of each access rises. They
used to take the wordline of the addressed row, so in this copy, where rows 4 to 7 never rise,
1,600 of those measures found nothing and ``signoff sim`` gave no figure for either run; the bit
counts then rested on the decks' own lines only. The decks now take the highest of the eight
wordlines (a behavioural source ``wl_any`` that only the measures read). In a working macro only
the addressed row rises, so the instant is the same; in this copy the measures take the row that
did rise, and every figure is given.

Wake count one step long
------------------------

The patch ``tests/faults/wake_count.patch`` sends the wake count from COUNT into READY_COUNT in
place of ACTIVE, so ready rises one edge late and the first word is captured at edge 5 instead
of 4 (see the sequencer table in the README). The wake bench must then read 5 clocks and still
read every word right.

Run: ``make fault-wake-count``, which runs, inside ``build/faults/wake_count``::

    signoff sim signoff/basram.toml wake --corner tt --at vdd=1.5 -j 1 --out build/signoff/wake

========  ==============  ========  ======  ==========================
bench     figure          expected  result  ``signoff sim`` on the run
========  ==============  ========  ======  ==========================
wake      wake.clocks     5         5       figures given
wake      wake.errors     0         0       figures given
========  ==============  ========  ======  ==========================

The target exited 0. The specification's wake_clocks row (at most 6 clocks) is still met by the
copy, so it is this target that tells 4 clocks from 5.
