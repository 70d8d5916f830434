Crossings of the operating ranges
=================================

Conditions
----------

The locked corners pair each process with one supply and one temperature. The specification
allows any supply from 1.5 to 1.95 V and any temperature from 0 to 70 C, so the corners alone
leave several combinations unsimulated. Before the corners are closed, the shortest testbench of
every block is run once at the following crossings:

================  =======  =========  ========  ==========
crossing          process  vdd (V)    temp (C)  res, cap
================  =======  =========  ========  ==========
``ss_cold``       ss       1.5        0         high
``ff_hot_low``    ff       1.5        70        low
``ff_cold_high``  ff       1.95       0         low
``sf_hot``        sf       1.5        70        typical
``fs_cold``       fs       1.5        0         typical
``ff_rc_high``    ff       1.95       70        high
``ss_rc_low``     ss       1.5        0         low
================  =======  =========  ========  ==========

``ss_cold`` is the ss corner itself and is run again to keep the table whole. ``ff_cold_high``
is where the control registers come closest to the decoder replica (see Register outputs against
the decoder replica). The last two set the passives against the transistors.

The testbenches are wm and rsnm (bitcell), sense (sense amplifier), wpath (write path), access
(control, decoder, iobit and the drawn slice), hold (power switch and retention rail) and the
drawn slice's own colslice bench. Every one that carries mismatch rows runs with two fixed-seed
samples. The whole-macro pattern bench runs at ``ff_cold_high`` only. Rows that are held at
1.5 V are run at the crossing's supply instead.

Running
-------

``make crossings`` copies the sign-off configurations into ``build/crossings/`` with the
crossings added beside the locked corners, runs every testbench with ``signoff sim`` in a folder
of its own under ``build/crossings/runs/``, and prints the figures of every row and whether its
limit holds. At most three simulations run at once, and a run waits for free memory because the
rsnm and pattern runs hold 3 to 3.6 GB each. A single run is repeated with, for example::

    signoff sim build/crossings/basram.toml access --corner ff_cold_high --at vdd=1.95 \
        --samples 2 -j 1 --out build/crossings/runs/ff_cold_high-access

The figures come from the schematic transistors, except that the column slice is the drawn and
extracted slice (capacitance only) in the access, sense, wpath, pattern and colslice benches, as
the last line of every ``signoff sim`` run states. A run that crashes or prints no figure is
listed as not measured.

Results
-------

Worst value over the two samples where the bench has mismatch. The control block changed while
the crossings were run (the stop latch moved from two to six stages past the sense chain, the
precharge pulse from five to eleven stages, ``wen`` moved to the decoder replica, ``pre_n`` is
held low while ``ready`` is low, and last the write select drivers and the write column decode
NORs were doubled). Every run in the table was made on the final circuit. The benches that hold
ctrl were run again after the last change, on 3f8ed54: access and sense
(``CROSSINGS_JOBS=1 python3 scripts/crossings.py '*-access' '*-sense'``, 14 runs, 28.0 CPU
minutes), wpath and the pattern at ``ff_cold_high`` (``CROSSINGS_JOBS=7 python3 scripts/crossings.py`` with the
six wpath crossings other than ``ff_rc_high`` and ``ff_cold_high-pattern``, 7 runs, 102.1 CPU minutes; ``ff_rc_high``
from ``signoff sim build/crossings/basram.toml wpath --corner ff_rc_high --at vdd=1.95 --samples 2
-j 2``). The rsnm, wm, hold
and colslice benches hold no part of ctrl, so their runs from before that change stand: rsnm and
wm after the ``wen`` change, hold and colslice after the ``pre_n`` change
(``CROSSINGS_JOBS=2 python3 scripts/crossings.py '*-pattern' '*-access' '*-colslice' '*-wm'
'*-hold' '*-sense'``, 36 runs, 116.2 CPU minutes, of which the colslice, wm and hold runs stand).

================  ========  =================================================  ============
crossing          bench     figures                                            limits
================  ========  =================================================  ============
every crossing    access    tcq 1.69 to 4.17 ns, register margin 0.153 to      held
                            0.299 ns, latch split 352 to 637 mV
every crossing    colslice  decide 84.5 to 227.7 ps                            held
every crossing    wm        write margin 256.3 to 758.8 mV                     held
``ff_cold_high``  pattern   0 errors, also at 1.4 V                            held
``ss_cold``       sense     split over offset 151.6                            held
``ff_hot_low``    sense     157.7                                              held
``ff_cold_high``  sense     187.3                                              held
``sf_hot``        sense     163.5                                              held
``ff_rc_high``    sense     185.4                                              held
``ss_rc_low``     sense     151.6                                              held
``fs_cold``       sense     119.0                                              held
``ss_cold``       hold      hold SNM 302.0 mV, 246.5 mV at 0.8 V               held
``ss_rc_low``     hold      302.0 mV, 246.5 mV at 0.8 V                        held
``ff_hot_low``    hold      326.9 mV, 223.2 mV at 0.8 V                        held
``ff_cold_high``  hold      455.8 mV, 212.6 mV at 0.8 V                        held
``sf_hot``        hold      258.3 mV, 164.8 mV at 0.8 V                        held
``fs_cold``       hold      372.3 mV, 309.6 mV at 0.8 V                        held
``ff_rc_high``    hold      468.7 mV, 223.2 mV at 0.8 V                        held
every crossing    rsnm      read SNM 104.3 to 233.6 mV, 0 flips                held
every crossing    wpath     0 write failures                                   held
``ss_cold``,      wpath     bitline at flip 21.4 mV                            held
``ss_rc_low``
``fs_cold``       wpath     22.9 mV                                            held
``sf_hot``        wpath     27.0 mV                                            held
``ff_hot_low``    wpath     29.1 mV                                            held
``ff_cold_high``  wpath     36.8 mV                                            held
``ff_rc_high``    wpath     42.5 mV                                            held
================  ========  =================================================  ============

The limits are those of the specification's table and the project's own rows: read SNM at
least 45 mV, no read flips, no pattern errors, no write failures, bitline at flip at most 50 mV,
tcq at most 8 ns, register margin at least 0.1 ns, latch split at least 40 mV, split over offset
at least 4, write margin and hold SNM as the specification's, and decide at most 400 ps.
``ss_rc_low`` gives the same
figures as ``ss_cold`` in every bench run at both, because none of these benches holds a kit
resistor or capacitor.

Misses
------

An earlier pattern run at ``ff_cold_high``, on the first stop latch and with a looser step control,
read five whole words wrong. The bitlines were split by 1.5 V at ``sae``, and dout kept the word
of the read before, because the sense pulse was lost (design notes, Self-timed read cycle). With
the stop latch six stages past the sense chain the same crossing reads no error.

At ``fs_cold`` the sense bench printed no figure. Its offset sweep fired every amplifier once every
3.5 ns with a 1.2 ns enable pulse on a slow input ramp, and two of the 32 amplifiers (``out3``
and ``out6``) left more than four firings undecided when the outputs were sampled, which the
measurement refuses. With slow n devices and a cold junction the latch regenerates slowest from
a small input. The bench now fires every 4.5 ns with a 2.2 ns pulse (design notes, Sense
amplifier), and the crossing reads 119.0 on the final circuit.

On the earlier control block the write path's bitline stood at 140 to 240 mV at the flip at three
crossings, because the driver reached the bitline after the wordline had risen and the cell
flipped while its bitline was still falling. With ``wen`` taken from the decoder replica (note
Write path against a strong cell) every crossing wrote every cell, and the bitline at the flip
read 22 to 44 mV except at ``ff_rc_high`` (ff, 70 C, 1.95 V), where it read 51.2 mV against the
50 mV budget. There the write select was still near 1.5 V when the wordline opened the cell, so
the cell's current pushed the bitline up through a mux not yet fully on, and the cell flipped on
that bump. With the select drivers doubled the select stands at 1.88 V at that moment and the
crossing reads 42.5 mV; the note Write path against a strong cell has the changes that were tried.
