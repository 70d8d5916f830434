basram datasheet
================

basram is a 16-word by 16-bit static RAM hard macro on SKY130 with a retention mode. Its 256 6T
cells are placed as 8 rows of 32 columns, and each output bit has a column slice of two columns
with its own latch sense amplifier and write driver. A read or a write is registered at the
rising clock edge and completes within the same cycle on a self-timed wordline. The macro runs
from a single supply (vdd) through two power switches, one for the periphery (vddp) and one for
the array (vdda). In retention the periphery is off and a diode-connected NMOS clamp holds the
array rail below vdd. A small synchronous sequencer (``basram_seq``) steps the switches, the output
isolation and the ready signal on entry to and exit from retention.

The macro is a transistor netlist on the kit's ``nfet_01v8`` and ``pfet_01v8``, with hand-written
blocks under a generated top netlist, and every block is drawn in Magic and assembled into one
macro with its LEF (Layout below). The sequencer is synthesizable SystemVerilog, and a
real-number SystemVerilog model serves the simulations of the chip.

No figure here comes from silicon. Each one names the run that made it and its netlist, in the
following terms.

==========  ====================================================================================
netlist     meaning
==========  ====================================================================================
extracted   the drawn column slice, extracted with capacitance, inside the schematic netlists of
            the row decoder, ctrl, the data bits and the power switch with their estimated wire
            loads. These schematics stand in for the drawings of the four blocks. ctrl's drawing
            is slower than its schematic, so the macro as drawn is slower and draws more charge
            per access than the figures of this sheet.
schematic   schematic transistors only
model       the real-number model's equations with the parameters that the model bench fitted
            at the corner
==========  ====================================================================================

Most figures come from the clean-clone sign-off of 3f8ed54 (``signoff run signoff/basram.toml``
and ``signoff run signoff/basram_colslice.toml`` in ``.ci/run``), which ended SIGNOFF PASS for
both configurations. Figures from single runs give their command.


Pins
----

The macro and the sequencer are separate blocks. The chip drives ``clk``, ``rst_n``, ``sleep``,
``ce``, ``we``, the address and ``din``, and reads ``dout`` and ``ready``. The four outputs of the
sequencer go to the macro pins of the same names, and ``ready`` also goes to the chip.

.. list-table:: Macro pins (``basram``)
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - ``clk``
     - input
     - clock, ``ce``, ``we``, the address and ``din`` are registered at its rising edge
   * - ``ce``
     - input
     - access enable, high at the edge for a read or a write, taken only while ``ready`` is high
   * - ``we``
     - input
     - high for a write, low for a read
   * - ``a0`` to ``a3``
     - input
     - word address, ``a0`` is the least significant bit
   * - ``din0`` to ``din15``
     - input
     - write data, registered at every rising edge
   * - ``dout0`` to ``dout15``
     - output
     - read data, held from one read to the next and driven low while ``iso_n`` is low, powered
       from vdd
   * - ``ready``
     - input
     - from the sequencer, accesses are taken only while it is high
   * - ``iso_n``
     - input
     - from the sequencer, low forces ``dout`` low
   * - ``periph_on``
     - input
     - from the sequencer, high closes the periphery header
   * - ``array_on``
     - input
     - from the sequencer, high closes the array header
   * - ``vdd``
     - supply
     - 1.5 to 1.95 V
   * - ``vss``
     - ground
     -

.. list-table:: Sequencer pins (``basram_seq``)
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - ``clk``
     - input
     - the macro's clock
   * - ``rst_n``
     - input
     - asynchronous reset, low puts every output low (retention), released through a two-flop
       synchronizer
   * - ``sleep``
     - input
     - retention request, sampled at every rising edge
   * - ``ready``
     - output
     - macro ready for access
   * - ``iso_n``
     - output
     - output isolation, active low
   * - ``periph_on``
     - output
     - periphery switch
   * - ``array_on``
     - output
     - array switch

Every sequencer output is low in reset, which is the retention state, so the chip must lower
``sleep`` after reset and wait for ``ready`` before the first access.


Operating conditions
--------------------

==========================  =======================================================
condition                   range
==========================  =======================================================
supply, vdd                 1.5 to 1.95 V
temperature                 0 to 70 C
clock                       50 MHz (20 ns period)
==========================  =======================================================

The benches drive every input through 200 ohm with 0.2 ns edges, load every ``dout`` with 20 fF
and feed the whole-macro benches from 1 ohm and 1 nH. The corners of the sign-off pair each process
with one supply and one temperature, and rows held at 1.5 V are run at that supply instead.

=======  =========  ===========  ======================
corner   vdd (V)    temp (C)     resistors, capacitors
=======  =========  ===========  ======================
tt       1.8        27           typical
ss       1.5        0            high
ff       1.95       70           low
sf       1.5        0            typical
fs       1.5        70           typical
=======  =========  ===========  ======================

In this kit's parameter files sf is fast n with slow p and fs is slow n with fast p.


Access cycle
------------

An access is registered at a rising edge when ``ce`` is high and ``ready`` was high. ``we``
selects a write, and ``din`` is written into the addressed word within the same cycle. A read
sets the ``dout`` latch a clock to dout delay after the edge, and ``dout`` then holds until the
next read, because the sense enable fires on reads only. Writes and idle cycles leave ``dout``
unchanged. With ctrl's schematic the wordline pulse lasts 2.5 to 3.8 ns at 1.5 V (``wl_pulse_ns``
of the access runs), a precharge pulse follows, and weak keepers hold the bitlines for the rest of
the cycle, so no precharge gate moves near the next edge. ctrl as drawn stretches the pulse. Its
own bench gives a ``wl_en`` pulse of 5.25 ns at ss on its extraction against 3.62 ns on its
schematic (design notes, Control block layout), still shorter than the 6 ns read of the rsnm
runs (Margins).

Setup and hold at the pins
~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup and hold of ``ce``, ``we``, the address and ``din`` are measured between the half-supply
crossings of ``clk`` and of the input at the pins. ``make pin-timing SWEEP_JOBS=1`` bisects the
input change time of the pin timing bench (the access bench's circuit, extracted, with ctrl's
schematic) at every corner at 1.5 V, 90 runs of ``signoff sim signoff/basram.toml pin_timing
--corner CORNER --at vdd=1.5 --at tin=TIN``, and records the last passing run of each search
(design notes, Setup and hold at the pins). The table was run again on the circuits of 3f8ed54
(``make pin-timing SWEEP_JOBS=5``) and gave the same figures.

=======  ========  ==========  =========
corner   temp (C)  setup (ns)  hold (ns)
=======  ========  ==========  =========
tt       27        0.100       0.047
ss       0         0.147       0.047
ff       70        0.077       0.063
sf       0         0.124       0.031
fs       70        0.077       0.078
=======  ========  ==========  =========

Each figure is that of a passing run, and the run one step closer to the edge failed, so the
requirement lies within 23 ps (setup) or 16 ps (hold) below it. With ctrl's schematic the inputs
must be stable from 0.15 ns before to 0.08 ns after the ``clk`` crossing at every corner. The
hold of 0.08 ns does not apply to the macro as drawn, where ctrl's drawn wiring slows its clock
buffers (design notes, Control block layout) and ``din`` must be held longer.
No setup or hold figure has been measured on the drawn macro. Its one run, the macro bench at tt
(Clock to dout below), changes every input 0.5 ns after the edge, as the benches of the
sign-off do. No setup or hold figure was taken at other supplies.

The ``sleep`` input of the sequencer was timed in its own place-and-route run with ``sleep``
arriving up to 12 ns after the edge. The slow corner left 4.22 ns of setup slack and 0.71 ns of hold
slack (``signoff sim signoff/basram.toml flow --corner tt``, extracted layout of the sequencer,
design notes, Sequencer place and route).

Clock to dout
~~~~~~~~~~~~~

The time from ``clk`` at half supply to ``dout`` at half supply, from the access bench (the
extracted slice with the decoder, control, one iobit and the rest of the array as loads, fed
through the power switch). The mismatch column is the worse of two fixed-seed samples of the same
bench.

=======  ==========  ========  =============  ===================  ============
corner   temp (C)    vdd (V)   nominal (ns)   under mismatch (ns)  model (ns)
=======  ==========  ========  =============  ===================  ============
tt       27          1.5       3.38           3.41                 3.30
ss       0           1.5       4.17           4.19                 4.12
ff       70          1.5       2.73           2.78                 2.72
sf       0           1.5       3.69           3.71                 3.61
fs       70          1.5       3.29           3.29                 3.22
=======  ==========  ========  =============  ===================  ============

The nominal and mismatch columns are from the access runs of the clean-clone sign-off of 3f8ed54
at 1.5 V (extracted). The specification's limit is 8 ns. Its row gives 4.17 ns at ss as the worst
figure, and the mismatch samples give 4.19 ns. The model column is the slower read polarity of
the model's stage sums with each corner's fitted parameters at 1.5 V, as
``scripts/datasheet_plots.py`` prints it from the same run (model).

These figures hold ctrl's schematic. The macro as drawn is slower, because ctrl's drawn timing
chains are 1.2 to 1.5 times slower than its schematic at tt, ss and ff (design notes, Control
block layout). The macro bench on the whole extraction, every block drawn and the wires between them
included, reads the slowest ``dout`` 3.12 ns after ``clk`` at tt, 1.8 V, 27 C (``signoff sim
signoff/basram_macro.toml macro --corner tt``, extracted layout), where this sheet's access bench
gives 2.25 ns at the same corner and supply (Access time against supply). No other corner has
been run on the whole extraction. At ss, 1.5 V, ctrl's own bench puts ``sae`` 1.17 ns later on
its extraction than on its schematic (4.26 against 3.10 ns). Added to the 4.39 ns of the access
run at ss in the clean-clone run of 1136294, which held the extractions of the other blocks, it
gives an estimate of about 5.6 ns, within the specification's 8 ns.

The model bench runs the access circuit once more at the corner's own supply, which none of its
fit points uses, and compares each read polarity of the model with it.

=======  ========  ====================  ====================  ===============
corner   vdd (V)   read of 1, extracted  read of 0, extracted  error, worse
                   / model (ns)          / model (ns)          read
=======  ========  ====================  ====================  ===============
tt       1.8       2.205 / 2.257         2.248 / 2.299         2.34 %
ss       1.5       4.101 / 4.069         4.171 / 4.121         1.19 %
ff       1.95      1.714 / 1.722         1.764 / 1.788         1.36 %
sf       1.5       3.616 / 3.584         3.690 / 3.614         2.07 %
fs       1.5       3.201 / 3.161         3.293 / 3.217         2.32 %
=======  ========  ====================  ====================  ===============

Each row is the model run of the clean-clone sign-off of 3f8ed54 at that corner (extracted slice
against the model). The specification's limit on the error is 15 %. The model's time is the sum
of the read path's four stages, each fitted from its own deck, so a slip in one stage run shows
as an error here: a stage timed from the wrong edge read 23.1 to 30.9 % in the planted fault of
the same sign-off.

Access time against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply sweep of the access bench gives clock to dout from 1.3 to 1.95 V at every corner
(extracted, nominal devices), each point one run of ``signoff sim signoff/basram.toml access
--corner CORNER --at vdd=VDD -j 1 --out build/sweeps/access/CORNER-VDD`` from ``make
sweep-access`` (design notes, Supply sweeps down to 1.3 V). Every read and every stored cell was
right at every point. The sweep holds ctrl's schematic, and the macro as drawn is slower, as at
tt, 1.8 V, where its whole extraction reads 3.12 ns against this table's 2.25 ns (Clock to dout
above).

==========  ========  ========  ========  ========  ========
vdd (V)     tt (ns)   ss (ns)   ff (ns)   sf (ns)   fs (ns)
==========  ========  ========  ========  ========  ========
1.30        5.07      6.82      3.85      6.30      4.59
1.35        4.47      5.87      3.50      5.36      4.18
1.40        4.02      5.11      3.19      4.63      3.80
1.50        3.38      4.17      2.73      3.69      3.29
1.60        2.91      3.47      2.44      3.07      2.87
1.70        2.56      3.02      2.19      2.68      2.53
1.80        2.25      2.66      1.96      2.35      2.30
1.90        2.07      2.39      1.83      2.11      2.12
1.95        1.99      2.28      1.76      1.97      2.05
==========  ========  ========  ========  ========  ========

.. image:: access_model.png
   :alt: clock to dout against supply, model curves with the extracted runs, ctrl's schematic

The curves are the model's access time, the slower read polarity of its stage sums, with each
corner's parameters from the model runs of the clean-clone sign-off of 3f8ed54 (model). The crosses
are the access runs of the same sign-off at 1.5 V and the squares the supply sweep above (both
extracted). The curves, the crosses and the squares all hold ctrl's schematic, and the macro as
drawn lies above them. The shaded band is the operating range. From 1.4 to 1.95 V the model is
within 2.4 % of every sweep point except sf at 1.95 V, where the sweep reads 1.97 ns against the
model's 2.07 ns (5.3 %). Below 1.4 V it extrapolates the stage laws and stays within 5.9 %, the
largest difference being at sf, 1.3 V.

The three plots of this sheet are drawn by ``python3 scripts/datasheet_plots.py --spec
build/signoff/basram/spec --access-sweep TABLE``, where TABLE holds the access sweep's table as
``make sweep-access`` writes it. The script reads the model and model_loss runs' parameters, the
values table and the wake trace of tt that a sign-off run leaves in its spec folder, here those of
the clean-clone run of 3f8ed54, and the sweep of ``make sweep-access`` run on the same circuits.


Supply current and energy
-------------------------

The pattern bench writes a checkerboard and its inverse into all 256 cells of the whole macro and
reads them back, one access every clock (extracted). It integrates the supply current over each 20
ns cycle, which includes leakage and the clock buffers, and averages it over the 33 reads and the 32
writes of the run. Energy is that charge times the supply, and the average current at 50 MHz with an
access in every cycle is the charge over 20 ns.

=======  ========  =========  ==========  ==========  ===========  ===========  ==========
corner   vdd (V)   read (pJ)  write (pJ)  read (mA)   write (mA)   peak (mA)    errors
=======  ========  =========  ==========  ==========  ===========  ===========  ==========
tt       1.5       7.42       7.50        0.247       0.250        3.75         0
tt       1.95      13.31      13.51       0.341       0.346        7.58         0
ss       1.5       7.32       7.48        0.244       0.249        3.04         0
ss       1.95      13.13      13.33       0.337       0.342        6.43         0
ff       1.5       7.75       7.76        0.258       0.259        4.85         0
ff       1.95      14.01      13.97       0.359       0.358        9.46         0
sf       1.5       6.96       7.00        0.232       0.233        3.16         0
sf       1.95      12.56      12.78       0.322       0.328        7.11         0
fs       1.5       8.07       8.31        0.269       0.277        4.55         0
fs       1.95      14.30      14.69       0.367       0.377        8.02         0
=======  ========  =========  ==========  ==========  ===========  ===========  ==========

The figures are from ``charge_read_pc``, ``charge_write_pc`` and ``peak_ma`` of the pattern runs
of the clean-clone sign-off of 3f8ed54, one run for each row (extracted, the corner's temperature
and the row's supply). The peak is the highest supply current of the run through the bench's
1 ohm and 1 nH. The same bench read every word right at every corner at 1.4 V in the same
sign-off, and at 1.3 V in the supply sweep (``make sweep-pattern``, extracted, run on the circuits
before the write select drivers were doubled in 3f8ed54).

The sequencer and its clock tree are not included. The figures hold ctrl's schematic. ctrl's
drawn wiring, 599 fF on the block alone (design notes, Control block layout), adds switched
capacitance, so the macro as drawn draws more charge per access than this table gives. The
pattern bench has not been run with ctrl drawn.


Retention
---------

Entry and wake
~~~~~~~~~~~~~~

The sequencer moves one step at each rising edge. Edge 0 is the edge that samples ``sleep`` high
for entry, or low for wake.

======  ====================================================  =========================================
edge    entry (``sleep`` sampled 1)                           wake (``sleep`` sampled 0)
======  ====================================================  =========================================
0       ``ready`` 0, the access registered at this edge       ``array_on`` 1, ``periph_on`` 1
        completes
1       ``iso_n`` 0                                           count
2       ``periph_on`` 0                                       ``iso_n`` 1, ``ready`` 1
3       ``array_on`` 0, retention                             first access registered
4                                                             first read captured by the chip
======  ====================================================  =========================================

A wake that starts part way through an entry still passes a count step before ``ready`` rises.
After a wake the ``dout`` latch holds no defined value until the first read lands.

The wake bench starts the whole macro in retention with the sequencer co-simulated, wakes it and
reads all 16 words. The entry bench writes a word at the edge that samples ``sleep`` high, holds
retention for two clocks, wakes the macro again and reads the word back. The table gives the wake
runs of the clean-clone sign-off of 3f8ed54 (extracted), each corner at its own supply and
temperature.

=======  ======  ======  ==================  =================  ==================
corner   clocks  errors  headers open (mA)   first two clocks   vddp settled (ns)
                                             (mA)
=======  ======  ======  ==================  =================  ==================
tt       4       0       2.35                2.35               6.9
ss       4       0       1.41                1.41               12.8
ff       4       0       2.76                2.99               6.4
sf       4       0       1.29                1.42               10.7
fs       4       0       1.56                1.56               10.8
=======  ======  ======  ==================  =================  ==================

``clocks`` counts the rising edges from the wake edge to the edge that captures the first correct
word, against the specification's 6, and ``errors`` counts the bits read wrong over all 16 words.
The current columns are the wake bench's ``peak_ma`` (the first half clock after the wake edge,
while the headers open) and ``wake_peak_ma`` (the first two clocks), against a design budget of
5 mA. ``vddp settled`` is the time from ``periph_on`` rising to vddp within 2 % of vdd, against a
design budget of 30 ns. The entry run at ss read the word written at the entry edge with no error
and captured it at the fourth edge.

.. image:: wake.png
   :alt: vdda, vddp, periph_on, dout0 and supply current through a wake at tt

The plot is drawn from the ``wake.dat`` of the wake run at tt (1.8 V, 27 C, extracted) of the same
sign-off. vdda rises from the clamp's 1.29 V to within 2 % of vdd 2.4 ns after the wake edge.
vddp rises to about 1.2 V through the trickle leg of its header within 3 ns, and the main leg then
brings it to vdd. The largest current spike, 7.0 mA at 127 ns (read from the trace), comes with
the first read after wake, as all 16 ``dout`` pins rise together. It lies between the pattern
runs' peaks at tt, 1.5 V (3.75 mA) and 1.95 V (7.58 mA).

Standby current
~~~~~~~~~~~~~~~

Supply current of the whole macro in retention, sequencer excluded, with the clock running at
50 MHz, ``sleep`` and ``rst_n`` high and every other input low, averaged over 18 clocks
(extracted). Each row is one run of ``signoff sim signoff/basram.toml standby --corner CORNER --out
build/signoff/ds_standby_CORNER``, and the tt rows at 0 and 70 C add ``--at temp=0`` or
``--at temp=70``.

=======  ========  ========  ==============  ==========  ==========
corner   vdd (V)   temp (C)  standby (nA)    vdda (V)    vddp (V)
=======  ========  ========  ==============  ==========  ==========
tt       1.8       27        7.74            1.292       0.039
tt       1.8       0         2.10            1.258       0.058
tt       1.8       70        78.2            1.336       0.046
ss       1.5       0         0.79            0.945       0.023
ff       1.95      70        830             1.507       0.121
sf       1.5       0         0.77            1.028       0.030
fs       1.5       70        159             1.040       0.057
=======  ========  ========  ==============  ==========  ==========

The specification holds standby at typical, 1.8 V and 27 C, where its limit is 200 nA and the
macro draws 7.74 nA (the same figure as the standby run of the clean-clone sign-off of 3f8ed54; the
rows were run on that commit's circuits). At ff, 70 C,
1.95 V the macro draws 830 nA, which is above that limit. The row is not held there, and the
run's own check reports it as missed. Leakage rises about tenfold from 27 to 70 C at tt.

Retention rail
~~~~~~~~~~~~~~

In retention the clamp holds vdda at vdd less its gate-source voltage at the array's leakage.
The hold bench holds the power switch in retention with the 256 cells of the array on vdda
(schematic, with mismatch). Its rail agrees with the standby runs above (whole macro, nominal
devices) within 2 mV, except at ff, where the standby run reads 1.507 V, 23 to 25 mV above it, as
the wake bench does. The design notes attribute that difference to the larger average leakage of
mismatched cells and to the macro's bitlines and periphery in retention (Power switch, sequencer
and retention, Results).

=======  ========  =====================  ===================  ======================
corner   vdd (V)   vdda, hold (V)         clamp drop (V)       hold SNM, mean less
                                                               4 sigma (mV)
=======  ========  =====================  ===================  ======================
tt       1.8       1.290 to 1.292         0.508 to 0.510       417.4 to 419.7
ss       1.5       0.944 to 0.946         0.554 to 0.556       302.0 to 304.1
ff       1.95      1.482 to 1.484         0.466 to 0.468       468.7 to 473.5
sf       1.5       1.026 to 1.027         0.473 to 0.474       239.8 to 242.6
fs       1.5       1.039                  0.461                408.0 to 411.5
=======  ========  =====================  ===================  ======================

Two fixed-seed mismatch samples of the hold bench at each corner, clean-clone sign-off of 3f8ed54
(schematic, the same figures as in 16b0c82, since the hold bench holds no part of ctrl). The specification's limit on hold SNM is 60 mV at ff.

Data-loss supply
~~~~~~~~~~~~~~~~

The stored words are lost when vdd falls so far in retention that vdda drops below the loss rail,
the highest rail at which hold SNM, mean less 4 sigma over 256 cells under mismatch, reaches
zero. The model_loss bench finds that rail in each of two fixed-seed mismatch samples at every
corner, fits the clamp law from 0.4 to 1.95 V, lowers vdd in the model in retention until
``data_lost`` rises, and then simulates the power switch with the whole array at that supply to
check the law where it is used.

=======  ================  ================  ===================  ==================
corner   data-loss         loss rail (V)     rail of the switch   nominal cell's
         supply (V)                          at that supply (V)   rail (V)
=======  ================  ================  ===================  ==================
tt       0.686             0.334             0.331                0.352
ss       0.894             0.432             0.429                0.446
ff       0.601             0.316             0.312                0.300
sf       0.878             0.490             0.487                0.498
fs       0.454             0.201             0.198                0.226
=======  ================  ================  ===================  ==================

Each row is the sample with the higher data-loss supply, from the model_loss runs of the clean-clone sign-off of 3f8ed54.
The data-loss supply is the model's (model, with the clamp law and loss rail fitted in the same
run); the loss rail and the switch's rail are schematic runs under mismatch. The last column is
the rail at which one pair drawn without mismatch falls to 60 mV of hold SNM (schematic), printed
for comparison, since a nominal cell's margin need not reach zero. vdd must stay above the
highest data-loss supply, 0.89 V at ss, throughout retention. The specification's lowest supply
of 1.5 V lies well above it at every corner, which the own row model_loss_supply holds.

.. image:: retention_model.png
   :alt: retention rail against supply from the model, with each corner's loss rail

The curves are the model's retention rail at each corner and the dotted lines its loss rails
(model, the same runs). Each dot marks the data-loss supply.


Margins
-------

Bitcell margins under mismatch at 1.5 V, mean less 4 sigma over 256 cells, the worse of two
fixed-seed samples, from the rsnm and wm runs of the clean-clone sign-off of 3f8ed54 (schematic).
The read-disturb runs hold each read for 6 ns with the bitlines 115 to 127 mV above the rail.
That is longer than the macro's wordline pulse, 3.82 ns at most with ctrl's schematic and about
5.3 ns at ss with ctrl as drawn (Access cycle), and higher than any bitline that the pattern runs
print (26.8 mV at most).

=======  ========  =============  ===================  ===========
corner   temp (C)  read SNM (mV)  write margin (mV)    read flips
=======  ========  =============  ===================  ===========
tt       27        177.3          386.7                0
ss       0         209.8          311.8                0
ff       70        133.0          456.3                0
sf       0         124.7          507.1                0
fs       70        223.2          270.2                0
=======  ========  =============  ===================  ===========

The specification's limits are 45 mV of read SNM and 150 mV of write margin. The sense amplifier
saw a bitline split of at least 100.8 times its offset sigma and the sense latch a split of at
least 354 mV, both under mismatch at every corner at 1.5 V (sense and access runs of the
clean-clone sign-off of 3f8ed54, extracted).

The supply sweep of the wm bench (``make sweep-wm``, two samples, schematic, design notes, Supply
sweeps down to 1.3 V) gives the write margin against supply. It falls by about 65 mV for every
0.1 V at every corner.

==========  =====  =====  =====  =====  =====
vdd (V)     tt     ss     ff     sf     fs
==========  =====  =====  =====  =====  =====
1.30        256.7  184.8  322.2  381.5  141.0
1.35        288.7  216.0  355.3  413.2  173.1
1.40        321.1  247.6  388.8  444.5  205.3
1.50        386.7  311.8  456.3  507.1  270.2
1.95        688.6  610.3  758.8  797.5  565.8
==========  =====  =====  =====  =====  =====

Write margin in mV, mean less 4 sigma, the worse of the two samples. At fs and 1.3 V it falls below
the 150 mV that the specification holds from 1.5 V.

.. image:: vmin.png
   :alt: worst-corner read SNM and write margin against supply

The plot gives the worst corner's read SNM and write margin against supply for each candidate
cell of the bitcell's Monte Carlo sweep (schematic, ``make vmin``, document Bitcell Vmin sweep).
The macro uses the cell of ratio 1.5 (cr1.5), whose Vmin against the specification's limits is
1.35 V and against the tighter design budgets 1.45 V.


Layout
------

.. image:: macro_layout.png
   :alt: the assembled macro, ctrl on the left, the bit array and the slices in the middle, the data bits under them and the power switch on the right

The macro is assembled from its drawn blocks: the 16 column slices abutted side by side, the 16
data bits under them at the same 7.42 um pitch, the row decoder left of the array rows at the
bitcell's row pitch, ctrl left of the periphery and the data bits, and the power switch right of
the array, joined by straight metal runs (design notes, Layout and Macro layout).

========================  ================  ===========
cell                      size (um)         area (um2)
========================  ================  ===========
``basram_bitcell``        3.71 x 4.00       14.84
``basram_colslice``       7.42 x 65.53      486.23
``basram_slicearray``     118.72 x 65.53    7779.7
``basram_rowdec``         13.89 x 36.75     510.3
``basram_ctrl``           64.60 x 45.30     2898.4
``basram_iobit``          7.42 x 16.66      123.6
``basram_iobitarray``     118.72 x 16.66    1977.9
``basram_pswitch``        24.00 x 65.53     1572.7
``basram``                216.12 x 91.19    19708
========================  ================  ===========

The block areas are the ``signoff run`` figures of each block's configuration at this revision,
which also passed DRC in the kit's KLayout deck and Magic's full rules and LVS against each
block's schematic. The macro's area is its outline, and its configuration passed DRC, LVS
against the devices-only top netlist (3,492 devices) and the check of its abstract
``build/layout/basram.lef``. The 256 bits come to about 13,000 bits per mm2, against about
43,000 bits per mm2 for the kit's OpenRAM macro sky130_sram_1kbyte_1rw1r_32x256_8 (8,192 bits in
479.78 x 397.5 um in its LEF), whose dual-port foundry cell and 32 times more bits spread its
periphery thinner.

Every pin ends on the macro's lower edge, y = -51.19 um, with the origin at the lower left
corner of the bit array. The supplies are vertical straps on the right.

=========================  ======  ==============================================
pin                        layer   place (um)
=========================  ======  ==============================================
``clk``, ``ce``, ``we``    metal4  x = -56.2, -60.4, -57.6
``a0`` to ``a3``           metal4  x = -55.5, -52.7, -50.6, -47.8
``ready``                  metal4  x = -46.4
``din0`` to ``din15``      metal3  x = 1.87 + 7.42 i for bit i
``dout0`` to ``dout15``    metal2  x = 4.34 + 7.42 i for bit i
``iso_n``                  metal4  x = -2.05
``periph_on``              metal2  x = 120.72
``array_on``               metal2  x = 129.12
``vdd``                    metal3  strap x = 139.72 to 142.72, y = -51.19 to 40.00
``vss``                    metal3  strap x = 143.72 to 146.72, y = -51.19 to 32.00
=========================  ======  ==============================================

The extractions of the slice, the row decoder and the data bits are simulated in every bench of
the sign-off that holds them. The power switch's is not, because the model's retention law fitted
on it never reaches the data-loss rail at fs (open items below), and ctrl's is not, because its timing
chains run about 1.4 times slower on the drawn wiring than on the schematic (clk to sae at ss
4.26 against 3.10 ns on the block alone). The figures of this sheet, from the sign-off of
3f8ed54, hold the slice's extraction only (extracted, at the top of this sheet), and those of
benches that hold ctrl are figures of its schematic. The only run on the macro as drawn is its
read-back at tt (Clock to dout).


Real-number model
-----------------

``basram_model`` (in ``rtl/basram_model.sv``) contains the real sequencer, the 16 words and its
equations in the supply, which is a real input. It is for simulation only. The design notes,
Real-number model, give the equations, the stage runs and their results at every corner.

=====================  ========================================================
behaviour              equation or rule
=====================  ========================================================
read access            the sum of four stages, clk to ``wl_en``, ``wl_en`` to ``sae``,
                       ``sae`` to the amplifier's output and that output to ``dout``, each
                       :math:`t = K \, V_{DD} / (V_{DD} - V_T)^{\alpha}`; bits of 1 land after
                       the sum through ``sa_out``, bits of 0 after the sum through ``sa_outb``;
                       fitted on ctrl's schematic, so shorter than the clock to dout of the
                       macro as drawn
retention rail         :math:`V_{DDA} = V_{DD} - (D + S \ln V_{DD})` while ``array_on`` is low
data loss              a written word becomes unknown and ``data_lost`` rises once vdda falls
                       below the loss rail in retention; cleared word by word as each is written
wake latency           the sequencer's own steps, four clocks
wake rail              ``vddp_late`` rises at the edge at which ``ready`` rises if less than
                       ``VDDP_SETTLE_NS`` has passed since ``periph_on`` rose
=====================  ========================================================

The model has no default parameters. Each group stops the simulation with a fatal message where
it is first needed and missing: the 18 stage parameters at the first read, the clamp law in
retention, the loss rail once a written word is held in retention, and the settling time when
``ready`` rises. Each set belongs to one corner and its temperature.

.. list-table::
   :header-rows: 1

   * - parameters
     - block run that fits them
   * - ``CLK_WLEN_*``, ``WLEN_SAE_*`` (each ``SCALE_NS``, ``VT_V``, ``ALPHA``)
     - control deck of the model bench: ctrl (schematic) and the extracted rowdec with the gates of 16 slices and 16 iobits on their outputs, at 1.4, 1.65 and 1.9 V
   * - ``SAE_OUT1_*``, ``SAE_OUT0_*``, ``OUT_DOUT1_*``, ``OUT_DOUT0_*``
     - read deck of the model bench: the access bench's circuit with the extracted slice, rowdec and iobit, at 1.4, 1.65 and 1.9 V
   * - ``CLAMP_DROP_V``, ``CLAMP_LOG_SLOPE_V``
     - the power switch in retention with the whole array, 0.4 to 1.95 V
   * - ``LOSS_VDDA_V``
     - model_loss bench, hold SNM of 256 cells under mismatch, mean less 4 sigma, reaching zero
   * - ``VDDP_SETTLE_NS``
     - wake-rail deck of the model bench

Each model bench run writes its parameters to ``parameters.txt`` in its run folder
(``spec/model/CORNER`` and ``spec/model_loss/CORNER_sample_N``). They are fitted again at one
corner, for example after a circuit change, with::

    signoff sim signoff/basram.toml model --corner CORNER --out build/signoff/model-CORNER
    signoff sim signoff/basram.toml model_loss --corner CORNER --samples 2 --out build/signoff/model-loss-CORNER

or ``make model CORNER=CORNER``. A model run took 1.2 minutes and a model_loss
sample 0.5 to 0.7 minutes in that clean-clone sign-off, each on one thread beside five other runs. The
retention parameters of a chip's simulation are those of the sample with the higher data-loss
supply. The model is compiled with the sequencer's RTL (``iverilog -g2012 rtl/basram_seq.sv
rtl/basram_model.sv`` and the chip's bench) and instantiated as follows, with the parameters of
tt: the model run and the model_loss sample with the higher data-loss supply of the clean-clone
sign-off of 3f8ed54.

.. code-block:: systemverilog

   basram_model #(
       .CLK_WLEN_SCALE_NS(0.588381),
       .CLK_WLEN_VT_V(0.486),
       .CLK_WLEN_ALPHA(1.89159),
       .WLEN_SAE_SCALE_NS(0.466095),
       .WLEN_SAE_VT_V(1.057),
       .WLEN_SAE_ALPHA(1.08928),
       .SAE_OUT1_SCALE_NS(0.176213),
       .SAE_OUT1_VT_V(0.595),
       .SAE_OUT1_ALPHA(2.43002),
       .SAE_OUT0_SCALE_NS(0.192137),
       .SAE_OUT0_VT_V(0.5255),
       .SAE_OUT0_ALPHA(2.63069),
       .OUT_DOUT1_SCALE_NS(0.119934),
       .OUT_DOUT1_VT_V(0.951),
       .OUT_DOUT1_ALPHA(1.21983),
       .OUT_DOUT0_SCALE_NS(0.189086),
       .OUT_DOUT0_VT_V(0.767),
       .OUT_DOUT0_ALPHA(1.39225),
       .CLAMP_DROP_V(0.412831),
       .CLAMP_LOG_SLOPE_V(0.161699),
       .LOSS_VDDA_V(0.334277),
       .VDDP_SETTLE_NS(6.88079)
   ) sram (
       .vdd(vdd), .clk(clk), .rst_n(rst_n), .sleep(sleep),
       .ce(ce), .we(we), .addr(addr), .din(din),
       .dout(dout), .ready(ready),
       .access_ns(access_ns), .vdda(vdda), .data_lost(data_lost), .vddp_late(vddp_late)
   );

``vdd``, ``access_ns`` and ``vdda`` are ``real``, ``addr`` is 4 bits and ``din`` and ``dout`` 16.
``access_ns`` is the slower read polarity. Its stage laws are fitted on ctrl's schematic, so it is
shorter than the clock to dout of the macro as drawn (Clock to dout above). The model gives
``dout`` low while the outputs are isolated and unknown after the periphery was off until the first
read. A read in flight when the periphery turns off never lands. ``vddp_late`` is the model's flag
of a wake whose periphery rail has not settled when ``ready`` rises; a chip bench that changes the
wake timing, or drives the model with a clock faster than 50 MHz, should check that it stays low.
The model has no bit-level timing, no setup or hold check, no read disturb, no write failure and no
supply current. Its stage laws are fitted between 1.4 and 1.9 V and extrapolate outside that range.


Open items
----------

The figures of this sheet name their runs. Most come from the clean-clone sign-off of 3f8ed54,
which ended SIGNOFF PASS on the schematics of the row decoder, the data bits and the power switch.
The clean-clone run of 1136294 held the extractions of the slice, the row decoder, the data bits
and the power switch: every row passed (access at ss 4.39 ns, every pattern run 0 errors, wake in
4 clocks at every corner) except the model's two data-loss rows at fs, which gave no value with
the switch extracted, so the benches simulate the switch's schematic again (README, Results). The following items bear on the use of the macro.

* ctrl's and the power switch's extractions are not used in the figures of this sheet, only in
  the macro's own read-back on its whole extraction (Layout above). With the switch extracted,
  the model's clamp law at fs never falls to the data-loss rail, so the data-loss supply at fs
  could not be given.
* Setup and hold at the pins are recorded at 1.5 V and with ctrl's schematic only, and no hold
  figure is given for the macro as drawn (Setup and hold at the pins above).
* The crossings of the supply and temperature ranges (the corners' processes at the other ends of
  supply, temperature and the passives) held every limit (design notes, Crossings of the operating
  ranges). The write path's bitline at the flip is closest at ff, 70 C, 1.95 V with resistors and
  capacitors high: 42.5 mV against the design's own 50 mV budget, every cell written.
* Standby at ff, 70 C, 1.95 V is 830 nA, above the 200 nA that the specification holds at typical
  conditions only (Standby current above).
* The data-loss supply is the model's. The power switch with the whole array, simulated at that
  supply, lands within 4 mV of the loss rail, but no whole-macro transient at those supplies was
  made for this sheet.
* Below the operating range the write margin at fs misses the specification's 150 mV at 1.3 V
  (141.0 mV).
