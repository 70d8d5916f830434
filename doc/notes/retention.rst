Power switch, sequencer and retention
=====================================

Power switch
------------

``basram_pswitch`` feeds the periphery rail (vddp) and the array rail (vdda) from vdd. Its
controls ``periph_on`` and ``array_on`` are active high, and every gate driver is on vdd, so the
switch is defined whatever vddp and vdda do.

The periphery header has two legs. The trickle leg closes as soon as ``periph_on`` rises, and its
saturation current sets the inrush while the 5 to 7 pF of the periphery charges. A NAND of
``periph_on`` and vddp, with a long pull-down so that it trips well above mid-rail, then lets the
main leg close. The main leg's gate driver pulls down through a weak device and pulls up through
a strong one, so the header opens gently and shuts fast. The array header has a slow gate driver
of its own for the same reason. In retention both headers are off, and the diode-connected NMOS
clamp alone holds vdda at vdd less its gate-source voltage at the array's leakage.

Every PMOS that is off in retention with vdd across it is drawn at 0.18 um. In this kit's models
the 0.15 um pfet leaks about 250 times more when off (110 pA/um against 0.43 pA/um at tt, 27 C,
1.8 V), at 19% more on-resistance.

=====================  ==============  =====================================================
device                 size (um)       reason
=====================  ==============  =====================================================
main periphery header  8 x 50 / 0.18   15 ohm at ss, 0 C, 1.5 V against the precharge peak
trickle header         8 / 0.18        1.7 mA of saturation current at ff, vddp settled in 30 ns at ss
rail sense pull-down   0.42 / 2        puts the trip point well above mid-rail
main gate pull-down    0.42 / 0.5      main leg closes over a few ns
array header           4 x 12 / 0.18   16 cells flipping at once in a write
array gate pull-down   0.42 / 1        limits the inrush into vdda
retention clamp        2 / 0.15        drops 0.46 to 0.56 V at the array leakage, rail 0.94 to 1.48 V
=====================  ==============  =====================================================

Sequencer
---------

``rtl/basram_seq.sv`` keeps its state as the four outputs and a count bit, so every output comes
straight from a flop and the all-zero state is retention, which is also the reset state. Reset is
asserted asynchronously and released through a two-flop synchronizer. Each step takes one clock.

===========  =====  =====  ==========  =========  ============================================
state        ready  iso_n  periph_on   array_on   next (sleep 1 / sleep 0)
===========  =====  =====  ==========  =========  ============================================
RETAIN       0      0      0           0          RETAIN / SUPPLY_ON
SUPPLY_ON    0      0      1           1          PERIPH_OFF / COUNT
COUNT        0      0      1           1          PERIPH_OFF / ACTIVE
ACTIVE       1      1      1           1          NOT_READY / ACTIVE
NOT_READY    0      1      1           1          SUPPLY_ON / READY_COUNT
READY_COUNT  0      1      1           1          SUPPLY_ON / ACTIVE
PERIPH_OFF   0      0      0           1          RETAIN / SUPPLY_ON
===========  =====  =====  ==========  =========  ============================================

Entry runs ACTIVE, NOT_READY, SUPPLY_ON, PERIPH_OFF, RETAIN, and wake runs RETAIN, SUPPLY_ON,
COUNT, ACTIVE. A wake that starts from any step of the entry still passes a count state before
ready rises. The reset test ``tests/basram_seq_tb.sv`` checks both sequences, every turnaround and
reset in either state, and counts every unknown output once reset has been asserted. It runs with
the testbench around the real-number model, ``benches/logic_bench.sv``, from ``scripts/logic.sh``
(``make sequencer``, and the logic bench of the sign-off), as described in the design notes,
Sequencer bench.

The standby and wake benches load the sequencer through d_cosim from
``build/rtl/basram_seq.vvp``, which is built by ``iverilog -g2012 -o build/rtl/basram_seq.vvp
rtl/basram_seq.sv``. The input bridges switch at half the supply with 10 ps of delay, d_cosim adds
0.15 ns and the output bridges ramp in 0.1 ns, so each output moves about 0.2 ns after the clock,
close to a flop's clock-to-output delay. Each output reaches the macro through 300 ohm.

Retention benches
-----------------

The benches are typed out by ``scripts/gen_retention.py``. The hold bench holds the power switch
in retention with the full array of 256 cells on vdda as its load, wordlines and bitlines low as
the collapsed periphery leaves them. It then takes butterfly curves of 256 half-cell pairs (each
half its own mismatch draw, wordline low) on the rail that the clamp gave and at 0.8 V. Before
16b0c82 it also swept the rail from 0.6 V down to 0.15 V and printed the data-loss voltage
``loss_vdda_v``, the highest rail at which hold SNM, mean less 4 sigma, reaches zero. The
model_loss bench now takes that rail by the same definition on a finer grid (design notes,
Real-number model), and the hold bench's sweep, which took about 60% of each hold run, was
dropped.

The standby bench runs the whole macro in retention for 20 clocks with the sequencer held in
retention and averages the vdd current over the last 18. The wake bench starts in retention,
lowers ``sleep`` 1 ns after an edge, requests
word 0 (all ones) for six clocks and then the other 15 words in pair order, each pair
complementary. It then raises ``sleep`` so that the entry edge carries a write of all ones to
word 1, holds retention for two clocks, wakes again and reads word 1 back. Supplies come through
1 ohm and 1 nH.

At low rails the access device of the high node leaks into its bitline, which the collapsed
periphery leaves low, against the long pull-up of the cell. Below about 0.5 V at ss and sf this
makes hold SNM rise again as the rail falls further, which is why the highest crossing is taken.

Setting the stored states
-------------------------

With nominal devices every cell is symmetric, and an operating point taken from zero lands each
cell on its metastable point. The benches set the states by pinning only the low node of each cell
at 0 V with ``.ic``. The low node sits within nanovolts of 0 V anyway, so vdda, the high nodes and
the clamp stay free, and vdda at time zero is the clamp's DC level under the array's leakage. The
standby post script fails the run if vdda moves more than 0.5 mV over the averaging window (a
start 20 mV off that level moves it about 1 mV), or more than 2 mV as the pinned nodes are
released. Every post script fails on a transient fallback of the operating point.

Results
-------

Figures from the clean-clone sign-off of 16b0c82. The hold bench is schematic transistors and ran
two mismatch samples at every corner, and the table gives the range. The last column is the loss
rail of the model_loss bench's two samples (schematic). The wake and standby benches hold the
drawn and extracted slices.

=======  ==============  ==============  ===============  ===============  ==================
corner   vdda_ret_v      clamp_drop_v    snm_m4s_mv       snm_0v8_m4s_mv   model_loss
                                                                           loss_vdda_v
=======  ==============  ==============  ===============  ===============  ==================
tt       1.290 to 1.292  0.508 to 0.510  417.4 to 419.7   235.2 to 236.8   0.332 to 0.334
ss       0.944 to 0.946  0.554 to 0.556  302.0 to 304.1   246.5 to 247.7   0.428 to 0.432
ff       1.482 to 1.484  0.466 to 0.468  468.7 to 473.5   223.2 to 225.8   0.309 to 0.316
sf       1.026 to 1.027  0.473 to 0.474  239.8 to 242.6   154.8 to 156.7   0.489 to 0.490
fs       1.039 to 1.039  0.461 to 0.461  408.0 to 411.5   298.9 to 302.9   0.196 to 0.201
=======  ==============  ==============  ===============  ===============  ==================

=======  ======  ======  ===========  ===========  =======  ============  ==============
corner   clocks  errors  vdda_wake_v  vddp_wake_v  peak_ma  wake_peak_ma  vddp_settle_ns
=======  ======  ======  ===========  ===========  =======  ============  ==============
tt       4       0       1.292        0.041        2.35     2.35          6.8
ss       4       0       0.945        0.024        1.41     1.41          12.9
ff       4       0       1.507        0.123        2.76     3.00          6.3
sf       4       0       1.028        0.031        1.28     1.37          10.7
fs       4       0       1.040        0.058        1.56     1.56          10.7
=======  ======  ======  ===========  ===========  =======  ============  ==============

The second wake read back the word written at the entry edge with no error, and captured it at
the fourth edge as well (entry bench, ss). ``peak_ma`` is the supply current while the headers
open, in the first half clock after the wake edge. ``wake_peak_ma`` covers the two clocks up to
ready. At tt, ss and fs the highest current of the two clocks is the one while the headers
open. That is expected, because precharge is held on while ready is low, so the bitlines charge
with vddp as the headers open rather than at the first precharge after wake, but no waveform of
the bitlines at wake was read to confirm it. vdda at the wake edge matches the
hold bench's retention rail within 2 mV at tt, ss, sf and fs.

Standby at tt, 27 C, 1.8 V reads 7.83 nA, with vdda at 1.292 V, and vdda moves 0.03 mV over the
averaging window.

Once precharge was held on while ready is low, the clean-clone sign-off of 72785cb read vdda at
the wake edge as 1.507 V at ff (1.5067 V from the operating point to the edge), 23 mV above the
hold bench's rail there (1.482 to 1.484 V). The hold bench's cells carry mismatch and the wake
bench's cells don't. The retention run of the model bench is the hold bench's circuit with
nominal devices, and at ff and 1.95 V it gives 1.496 V
(``signoff sim signoff/basram.toml model --corner ff``, schematic). Mismatch therefore lowers the
rail by 12 to 14 mV, since the leakage of the mismatched cells is larger on average, and the
whole macro raises it by 11 mV through the level of its bitlines and its periphery in retention.
Against the rail of the same nominal devices, vdda at the wake edge is within the 20 mV that the
design review asks of the wake bench (R3).

Failures met
------------

``.nodeset`` lost in gmin stepping
    The first standby and wake decks set all 512 storage nodes with ``.nodeset``. The operating
    point of the whole macro needed dynamic gmin stepping, which drops the node sets, and all 256
    cells landed on their metastable points. Standby at tt, 27 C, 1.8 V then read 1302 nA, with
    vdda at 1.056 V and vddp at 47 mV, against the specification's 200 nA. This is the crowbar
    current of the array through the clamp. The fix is the low-node ``.ic`` above.

``.nodeset`` in dc sweeps
    In the hold bench, node sets on the array made every point of the butterfly dc sweeps slow,
    because ngspice applies them again at each point: 64 cells took 52 s against 5 s without
    them, and the full array ran for more than ten minutes on one sweep. Continuation from a
    written state (a dc sweep of the wordline and bitlines down to 0 V) lost the states where
    Newton failed near the access threshold. The hold bench now pins the low nodes with ``.ic``
    and takes the retention rail from a 2 ps transient, which the later dc sweeps do not see.
