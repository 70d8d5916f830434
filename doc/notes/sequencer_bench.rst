Sequencer testbench and reset test
==================================

Testbench
---------

The logic bench (``benches/logic_bench.sv``) drives the real-number model of the macro, which
contains the sequencer, on a 50 MHz clock in Icarus. Sleep and the access inputs change 1 ns after
each rising edge, dout is captured at the edge, and the four sequencer outputs are checked 0.5 ns
after it. A monitor also fails any change of the outputs that is neither at a rising edge nor at
the assertion of reset.

The expected outputs come from a reference inside the bench that knows only the order of the
steps. An edge that samples sleep high drops the highest output still on (ready, then iso_n, then
periph_on, then array_on). An edge that samples sleep low raises both rails if either is off,
otherwise counts once, then raises iso_n and ready. While reset is asserted, and for two edges
after its release, the reference holds retention. One entry and one wake are also checked
against the sequence table (README, Sequencer), which does not depend on the reference.

The reference also carries the 16 words, the dout latch and ``data_lost``. An access is taken
when the reference had ready high before the edge. At each edge dout must be 0 while iso_n was low,
unknown after the periphery was off until the first read, and otherwise the word of the read
taken at the previous edge. Even words hold 5a3c and odd words a5c3, and every read sequence
alternates between them, so a dout that does not move fails.

The model's parameters are stimuli of the bench, not figures of the macro.

======================================================  =======
parameter                                               value
======================================================  =======
``*_VT_V`` of every stage                               0.45
``*_ALPHA`` of every stage                              1.3
CLK_WLEN_SCALE_NS                                       0.5
WLEN_SAE_SCALE_NS                                       1.0
SAE_OUT1_SCALE_NS, SAE_OUT0_SCALE_NS                    0.25
OUT_DOUT1_SCALE_NS, OUT_DOUT0_SCALE_NS                  0.25
CLAMP_DROP_V                                            0.45
CLAMP_LOG_SLOPE_V                                       0.05
LOSS_VDDA_V                                             0.3
VDDP_SETTLE_NS                                          10, and 50 in the second, slow-rail model
======================================================  =======

At vdd = 1.8 V they give an access of about 2.4 ns. The sequencer's checks hold for any access
shorter than a clock. The loss cases lower vdd in 5 mV steps and expect the loss from the model's
own vdda output, so the clamp's law is not repeated in the bench.

Cases
-----

=================================  ==============================================  ==============================================
case                               stimulus                                        checked
=================================  ==============================================  ==============================================
power-up                           reset asserted with every flop unknown and      retention at the assertion, in reset and for
                                   sleep high, released after three edges          five edges after the release
first wake                         sleep low, all 16 words written and read        wake steps, every read
entry                              sleep high from active, a read registered at    outputs against the sequence table, the read
                                   entry edge 0                                    captured at entry edge 1
wake                               sleep low from retention, word 0 presented      outputs against the sequence table, first read
                                   from wake edge 0                                captured at edge 4, all words after retention
access at the entry edge           write to word 6 at entry edge 0, writes to      word 6 reads the new word after retention and
                                   words 9 and 11 at entry edge 1 and at wake      wake, words 9 and 11 keep their old words
                                   edges 0 to 2
wake turned around (12)            sleep high after wake edge 0, 1 or 2 for 1 to   every edge, with a read presented at each
                                   4 edges, then low, then high to retention
entry turned around (16)           sleep low after entry edge 0 to 3 for 1 to 4    every edge, with a read presented at each
                                   edges, then high to retention
sleep toggled (3)                  at every edge from retention and from active,   every edge, with a read presented at each
                                   and every second edge
retention above the loss level     vdd lowered until vdda is less than 20 mV       ``data_lost`` stays 0, all 16 words read back
                                   above ``LOSS_VDDA_V``, then restored
retention below the loss level     vdd lowered until vdda is 20 mV below           ``data_lost`` set at the crossing and held
                                   ``LOSS_VDDA_V``, then restored                  through the wake, every read differs from the
                                                                                   stored word
reset after the loss, rewrite      reset with sleep low, then all 16 words         ``data_lost`` held through the reset and every
                                   written and read                                write but the last, cleared after it
slow periphery rail                a second model beside the first, with           ``vddp_late`` of the first model stays 0 at
                                   ``VDDP_SETTLE_NS`` of 50 ns, more than the two  every edge; the second raises it at the edge at
                                   clocks from ``periph_on`` to ``ready``, driven  which ``ready`` rises and clears it at the next
                                   by the same stimulus                            wake that settles in time
reset in every state (16)          retention, wake edges 0 and 1, active, entry    retention at the assertion and while held, two
                                   edges 0 to 2 and the count after a turnaround   edges of the synchronizer, then retention
                                   at entry edge 0, each with sleep high and low   (sleep high) or the wake sequence (sleep low)
=================================  ==============================================  ==============================================

Reset test
----------

The reset test is ``tests/basram_seq_tb.sv``. It places the same model around the sequencer and
counts every unknown value of the four sequencer outputs and of the model's ``ready`` at every
change and every rising edge, from the first assertion of reset. It first walks both sequences,
the turnarounds and reset in retention and in active, with the outputs checked at each step.
It then runs 4000 clocks with sleep drawn at every edge and reset asserted or released in one
clock of eight, 0 to 19 ns after the edge (the edge itself included), from fixed seeds. Every
state reached in this walk must have been reset with sleep high and with sleep low, or the test
counts a failure.

Running
-------

``scripts/logic.sh`` compiles both tops with ``iverilog -g2012 -Wall``, runs them with ``vvp`` in
``$SIGNOFF_DIR`` (``build/logic`` when unset) and prints ``checks``, ``failures`` and
``reset_unknowns``. Failures are those of both runs. The script exits non-zero only when a
compile or a run fails or a count is missing. ``make sequencer`` runs it, and the sign-off bench
``logic`` runs it once, with no corner. A run takes about a second.

Results
-------

The figures come from the RTL and the real-number model in Icarus 13.0.

==========================================================  ======  ========  ==============
run                                                         checks  failures  reset_unknowns
==========================================================  ======  ========  ==============
logic bench of the clean-clone sign-off of 16b0c82          5398    0         0
the planted fault ``wake_count`` of the same sign-off       5418    913       0
==========================================================  ======  ========  ==============

In the first run the bench held retention at vdd = 0.755 V (vdda 0.319 V) and saw the loss at
vdd = 0.730 V (vdda 0.296 V). With the planted fault, ready rises one edge late. Both benches
count failures, among them the first read after wake captured late and the slow rail's
``vddp_late`` not raised where the bench expects it, and the reset test's directed walk counts 9.
The row of the bench is missed, as it must be, and the reset row is met.

Not covered
-----------

The supply is not changed while reset is asserted, and no read is in flight when reset is asserted,
because the reset cases keep the accesses idle. The model loses its words in retention whether
or not reset is asserted, and drops a read whose periphery turned off before it landed, but the
bench drives neither case. Sleep always changes 1 ns after the edge, so its
setup and hold at the sequencer's flops are left to the timing of the synthesized block.
