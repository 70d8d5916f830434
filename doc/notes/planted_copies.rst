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

The benches hold the drawn slice extracted with capacitance and the schematics of pswitch, ctrl,
rowdec and iobit, as the last line of every ``signoff sim`` run states.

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

========  ==============  ========  ======  ==========================================
bench     figure          expected  result  ``signoff sim`` on the run
========  ==============  ========  ======  ==========================================
march     march.errors    above 0   123     no figure, 1600 measures found nothing
pattern   pattern.errors  0         0       no figure, 1600 measures found nothing
========  ==============  ========  ======  ==========================================

The target exited 0. Both decks measure the wordline rise of the row of every addressed word and
the bitline levels at that instant (``twl8`` is the rise of wl4 for word 8). Rows 4 to 7 never
rise in the copy, so those measures find nothing and ``signoff sim`` gives no figure for either
run. The bit errors are counted from dout samples at fixed times, which do not use those
measures, so the deck's own ``errors`` line in each run log is still a count of wrong bits.

Note that a whole sign-off on this copy would therefore fail the pattern rows as not measured.
The checkerboard's data do not show the bug, but its wordline timing measures do.
Because signoff accepts neither run, the checkerboard's pass rests on the deck's own count, and
the case is on the open list (``fault_a3_checkerboard``).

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
