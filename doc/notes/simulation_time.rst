Whole-macro simulation time
===========================

Netlist expansion of parameterised gates
----------------------------------------

The first 4-cycle run of the whole macro at tt, 1.5 V took 124 CPU s, of which 74 s went to
ngspice's subcircuit and parameter expansion before the transient started. Removing blocks one at
a time showed that the 16 iobits alone cost about 60 s, while the 256 bitcells cost about 3 s.
The iobit and ctrl gates are subcircuits with width parameters (``wp``, ``wn``, ``l``) and
expressions for the junction areas, and every instance of them is expanded against the kit's
large table of global parameters. A copy of the two files with each gate written at fixed sizes
expanded in 11 s, and the 66-cycle pattern on that copy read 0 errors at tt, 1.5 V.

The gates of ctrl and iobit were therefore rewritten as fixed-size subcircuits, named after the
sizes that differ from the base gate (``basram_ctrl_inv_wn1p5_wp3`` is the inverter with a 3 um
pull-up and a 1.5 um pull-down). The access bench gave the same clock-to-dout time to five digits
(3.0793 ns at tt, 1.5 V) before and after.

Time steps
----------

On a 2,600-device stand-in for the array at tt, 4 cycles took 58 s of transient with ngspice's
default solver, 29 s with KLU and 21 s with KLU and device bypass (``klu bypass=1``). On the
whole macro a TMAX of 0.5 ns in place of 0.2 ns cut the 4-cycle transient from 48 s to 41 s.

Six whole-macro runs in parallel on 8 cores each took about 25 minutes of wall time, against 14
CPU minutes for one run alone, and each holds about 2.8 GB. With 21 whole-macro runs in the
sign-off (15 pattern, march, standby and 5 wake), the whole-macro decks (pattern, march, wake)
were moved to a TMAX of 0.5 ns to keep CI within its time limit.

Step control of the whole-macro decks
-------------------------------------

The cost of a whole-macro run is its transient. On the first 20 cycles of the pattern deck at
tt, 1.5 V (16 writes and 3 reads, the first cut's circuit, one ngspice thread each, several runs
sharing the machine) the options gave:

=========================================  ==========  ==========  ========
options beside ``klu bypass=1``            timepoints  iterations  rejected
=========================================  ==========  ==========  ========
TMAX 0.5 ns (the first cut)                3969        16300       849
trtol=15, TMAX 0.5 ns                      2940        12347       525
trtol=15, TMAX 1 ns                        2861        12257       610
trtol=15, TMAX 2 ns                        2782        12066       615
trtol=15, no TMAX                          8682        29866       64
trtol=15, reltol=2e-3, TMAX 0.5 ns         1852        8702        168
=========================================  ==========  ==========  ========

Without a TMAX ngspice limits the step to TSTEP (0.05 ns), which more than doubles the work.
A reltol of 2e-3 moved the clock-to-dout time of one read by 0.35 ns, so it was dropped.
ngspice started by hand without the compatibility mode that signoff sets (``ngbehavior=hsa``)
spent 260 s expanding the netlist before the transient, against 12 s with it.

Failure met
-----------

With trtol=15 and a TMAX of 1 ns the pattern deck at tt, 1.5 V read 160 wrong bits, where the
same circuit with the first cut's step control read none. The waveforms showed that ``sae``
never reached half the supply in five reads. The first version of the stop latch in ctrl was
set two stages after ``sd6``, the stage that also starts ``sae``, and ``sae`` rises slowly because
it drives 16 tails and 32 iobit gates. The latch ended ``wl_en`` while ``sae`` was still rising,
so the sense pulse was a few hundred picoseconds at best and the larger steps lost it. The
stop latch is now set six stages after ``sd6``, which leaves a sense pulse of 1.3 ns at ff and
2.1 ns at ss (access bench, 1.5 V).

The comparison was then made again on the mended circuit, the full 66-cycle pattern deck at tt,
1.5 V, with the extracted slice, two runs side by side on the loaded machine
(``signoff sim signoff/basram.toml pattern --corner tt --at vdd=1.5`` on two copies of the project):

=================================  ======  ================  ==============  =========  ========
step control                       errors  ``split_min_mv``  ``bl_over_mv``  peak (mA)  CPU (s)
=================================  ======  ================  ==============  =========  ========
TMAX 0.5 ns                        0       1337              40.6            3.56       1299
trtol=15, TMAX 1 ns                16      1227              46.8            3.82       990
=================================  ======  ================  ==============  =========  ========

The looser step control still read one word wrong in all 16 bits. Its waveforms traced the
miss to a sense amplifier latch node left at 0.65 V by a precharge pulse that was too short (note
Self-timed read cycle, Failures met), a fault of the circuit that the default step control had
passed by a small margin. The pulse was lengthened.

The comparison was repeated on the mended circuit with ``wen`` taken from the replica (note Write
path against a strong cell), two copies of the project, four whole-macro runs side by side, each
with the extracted slices (``signoff sim signoff/basram.toml pattern --corner tt --samples 0 --at
vdd=1.5``):

=================================  ======  ================  ==============  =========  ===============  ========
step control                       errors  ``split_min_mv``  ``bl_over_mv``  peak (mA)  charge r/w (pC)  CPU (s)
=================================  ======  ================  ==============  =========  ===============  ========
TMAX 0.5 ns                        0       1418.7            11.8            3.72       4.92 / 4.91      1332
trtol=15, TMAX 1 ns                0       1418.6            20.4            3.87       4.83 / 4.73      928
=================================  ======  ================  ==============  =========  ===============  ========

The read split agrees to 0.1 mV, charge and peak current within 4%, and the bitline level at the
wordline's rise within 9 mV.

After ``pre_n`` took ``ready`` (note Self-timed read cycle), which in these decks, whose ``ready``
is tied high, only puts a gate of the same function in place of an inverter, the looser step
control read the word of the edge at 1065 ns wrong in all 16 bits at tt, 1.5 V, in the clean-clone
sign-off run and again in a repeat with more nodes saved. In the repeat the sense latch's low node
stood at -0.3 V for 1 ns after ``sae``, and ``dout0`` fell to 0.12 V and rose back once ``sae``
fell, over time steps of up to 0.35 ns. The same deck with the default step control read no error
(CPU 1327 s, against 928 s for the looser one above). The looser step control is therefore not
used, and the whole-macro decks keep ngspice's default truncation error and a TMAX of 0.5 ns.

The wake deck at tt, 1.5 V on the final circuit gave 4 clocks, no error and a peak current of 1.46
and 1.48 mA with the two step controls, and the looser one saved only 2% of its CPU time (816 s
against 801 s), so the wake and entry decks keep the default.

Run order, the model benches and the planted faults
---------------------------------------------------

signoff starts the runs of the spec check in the order of the rows that need them, the locked
rows first, six at once here. In the clean-clone run of 185dc17 the own rows ended the check
with march and the two wpath runs nearly alone. The own rows were then ordered march first and the
write path second, ahead of the short own runs (sense, the access samples, model_loss). In the
clean-clone run of 1b1eeab march and wpath started at 60 minutes, and only march and one wpath
run were left for the last 4 minutes of a 76-minute check (5,443 s before, 4,582 s after).

The new model benches, measured in the same run with five others beside each: a model run took
1.1 to 1.4 minutes and a model_loss sample 0.6 to 0.7 minutes. The faults took 794 s, all five at
once. The longest was the clamp's gate on hold_snm, 13.2 minutes: its two hold samples at ff ran
one after the other there, and under the fault each hold run swept eight loss rails of 256 pairs
(4.3 of its 7.3 minutes). The hold bench's loss rail duplicated the one that the model_loss bench
takes by the same definition on a finer grid, so the hold deck stopped after the butterflies on
the retention rail and at 0.8 V (16b0c82). Before and after, at ss with two samples, every figure
that the hold bench still prints agreed to the last printed digit:

========  ============  ============  ==============  ===============  =========
sample    vdda_ret_v    snm_m4s_mv    snm_0v8_m4s_mv  run (minutes)    deck
========  ============  ============  ==============  ===============  =========
1         0.944299      304.134       247.729         2.9              before
1         0.944299      304.134       247.729         1.4              after
2         0.945963      301.976       246.476         3.4              before
2         0.945963      301.976       246.476         1.4              after
========  ============  ============  ==============  ===============  =========

The before rows are the spec check of 1b1eeab (with five other runs beside each), the after rows
``signoff sim signoff/basram.toml hold --corner ss --samples 2``, its two samples side by side and
beside the two hold runs of the fault check below, nothing else on the machine (schematic). Under
the clamp-gate fault, the same command at ff in a patched copy printed
33.89 mV of hold SNM for sample 2, as the fault run of 1b1eeab did, in 3.65 minutes for both
samples.

In the clean-clone run of 16b0c82 the hold runs took 0.9 to 1.3 minutes, the wake runs started
10 minutes sooner, march and wpath at 53 minutes, and the spec check took 4,198 s. The faults
took 370 s: the model rerun of the sense-stage fault took 1.4 to 2.5 run-minutes a corner, the
model_loss rerun of the clamp fault 1.2 to 2.6 a corner for both samples, and the clamp fault's
hold runs 3.1 and 5.4 minutes side by side. The whole ``.ci/run`` took 4,599 s. A repeat on
cdfefdf, the same circuits, took 4,942 s (spec check 4,462 s, faults 450 s).

The clean-clone run of 3f8ed54 (write select drivers doubled in ctrl, and the whole-macro decks'
bitline measures timed on the highest wordline through a behavioural source that only the
measures read) took 4,371 s: spec check 3,988 s with 375 run-minutes (pattern 227.8, wake 51.5),
faults 354 s, 397 CPU minutes. For its first 40 minutes one more single-thread simulation ran beside
it at the lowest priority.

The pattern deck keeps its 4,950 measures and the breakpoints that its input edges add.

Extracted blocks in the whole-macro runs
----------------------------------------

Every whole-macro run holds the blocks that are drawn as their capacitance extraction, so each
drawn block was timed in a 4-cycle run of the pattern deck (the deck's first 105 ns, at tt,
1.8 V, with the real sequencer) before it was switched over. Pairs of runs were started
together, one on the schematic blocks and one with the drawn blocks extracted, so both saw the
same load on the machine. The times are ngspice's user time under ``signoff sim``.

=================================================  ==================================  =========
blocks extracted beside the slice                  user time (s), runs side by side    change
=================================================  ==================================  =========
none (schematic rowdec, ctrl, iobit, pswitch)      145.1
rowdec                                             146.5                               +1.0%
none, three repeats                                134.6, 138.2, 140.0
rowdec, iobit and pswitch, three repeats           146.1, 149.5, 152.1                 +8.4%
=================================================  ==================================  =========

The spread between repeats of the same netlist is about 4%, so rowdec alone costs nothing that
can be measured, and the three blocks together add about 8% to a whole-macro run. The
whole-macro runs were 302 of the 375 run-minutes of the clean-clone run of 3f8ed54, so the three
blocks were projected to add about 25 run-minutes, 4 to 5 minutes of wall time with six runs at
once, which keeps ``.ci/run`` near 78 minutes on 8 cores. ctrl is drawn but its extraction is
not used in the whole-macro runs, and the power switch's was dropped again after the
clean-clone run of 1136294 (design notes, Layout, Drawn blocks in the whole-macro runs).

The assembled macro's whole extraction, ctrl and the wires between blocks included, was run once
as the macro bench at tt (``signoff sim signoff/basram_macro.toml macro --corner tt``, four
clocks in 83 ns, with the six simulations of a sign-off run beside it). It took 867 s of CPU time,
10.4 s for each ns simulated against 1.38 s for the 4-cycle runs above with the three blocks
extracted, so about 7.5 times as much. Its netlist holds 17,138 capacitors, most of them
coupling between nets. At that ratio the 22 whole-macro runs of the sign-off would need some
2,200 run-minutes, so the whole extraction is held to the macro's own bench at one corner, and
the whole-macro rows keep the extracted blocks with the wires between them as lumped loads.

CI over its limit on a slower machine
-------------------------------------

On a clean clone of 6753306, whose circuits are those of 995dc64, on an 8-core AMD EPYC at
2.45 GHz, the spec check of ``signoff/basram.toml`` took 6,255 s with 543.8 run-minutes in its
decks (``scripts/run_minutes.py``, command benches not counted), where the run of 1136294 took
4,226 s with 404. Each run was about 1.45 times slower: a pattern run took
19 to 24 minutes with six at once, and the macro bench alone took about 19 minutes against 806 s.
Nothing else ran on the machine (load 6.0 throughout, no steal time). The faults, five
single-thread sub-runs of which the slowest reruns the model bench at five corners one after
another, were stopped after about 10 minutes (634 s in the later run below), and the block and
macro configurations, which then ran one after the other behind them, come to some 25 minutes
on this machine. The whole ``.ci/run`` would have come to about 140 minutes, over CI's 120.

Two changes were made, neither of which alters a netlist, a deck or a limit.

* The block and macro configurations run as one chain of single-thread runs beside the
  whole-macro sign-off, a seventh simulation on the 8 cores, and their output is printed after
  it. The macro bench's time-out went from 30 to 60 minutes for the slowing that the runs beside
  it cause. The peak is six whole-macro runs and the macro bench, about 21 GB of the 24 GB by
their resident sizes (2.9 and 3.1 GB), which was not logged through the run.
* Every tool that the Makefile starts runs with ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, so
  malloc places its arenas on transparent huge pages (the machine's setting is ``madvise``).
  Three copies of the pattern deck at tt, 1.5 V cut to its first 120 ns and run beside three
  without it took 143 to 149 s against 153 to 164 s, 9% less, and the 4,958 printed values of
  each pair were identical.

The clean-clone run of 5ca09e5 on the same machine took 6,299 s: spec check 5,629 s with 517.2
run-minutes in its decks, faults 634 s, and the macro bench 1,192 s beside the spec check's first
wave of pattern runs, which it slowed to about 24 minutes each. Every row and every fault passed.
