Setup and hold at the pins
==========================

Testbench
---------

The inputs ce, we, a0 to a3 and din are captured by the master-slave registers in ctrl and iobit
on the rising edge of clk. The pin_timing testbench is the access testbench (one drawn and
extracted column slice with rowdec, ctrl and one iobit, the other slices as loads, fed through
pswitch from 1 ohm and 1 nH) with every input changing ``tin`` ns after each rising edge in place
of 0.5 ns. The edges rise every 20 ns, and edges 1 to 5 write 0 to word 5, write 1 to word 10 and
read words 10, 5 and 10. Every input keeps the series resistance and the 0.2 ns edges of the
access testbench.

A change at ``tin`` after edge k holds the old value for ``tin`` after edge k and sets the new
one up ``20 - tin`` ns before edge k + 1. A small ``tin`` therefore probes hold, and a ``tin``
near the period probes setup. An access is right when dout is within 10% of the expected rail
8 ns after each read edge (the specification's access time) and the two written cells and their
two half-selected neighbours hold their values before the edge at 122 ns. The testbench prints
the number of those seven checks that fail as ``errors``.

Setup and hold are stated between the half-supply crossings at the pins, after the series
resistors. Setup is the clk crossing less the latest crossing of we and din (changing after
edge 2) and of a0 to a3 (changing after edge 3) ahead of the next edge. Hold is the earliest
crossing of those inputs and of ce (falling after edge 5) less the clk crossing of the edge
before. A negative setup or hold means that the input may change after, or before, the edge.

Search
------

``make pin-timing`` runs ``scripts/pin_timing.py``, which bisects ``tin`` at each corner and
1.5 V. Each step is one run of::

    signoff sim signoff/basram.toml pin_timing --corner CORNER --at vdd=1.5 --at tin=TIN -j 1 \
        --out build/pin_timing/CORNER/SIDE-NN

Hold is searched between ``tin`` = 0.5 ns (the access testbench's own timing) and -1.5 ns, and
setup between 18 and 21 ns. Both ends are run first. A passing end that fails is recorded as a
failure, and a failing end that passes leaves only a bound. Seven steps follow, so the
resolution is 16 ps for hold and 23 ps for setup. The figures below are those of the last
passing run of each search.

Results
-------

Run: ``make pin-timing SWEEP_JOBS=1`` at 1.5 V, 90 runs, on the drawn slice extracted with
capacitance and the schematics of rowdec, ctrl, iobit and pswitch. Every search ended between a
passing and a failing run, and the target exited 0. Setup and hold are in ns at the pins. The
change times are those of the last passing runs after the edge, on the setup and the hold side.
After the write select drivers and the write column decode NORs were doubled (3f8ed54), ``make
pin-timing SWEEP_JOBS=5`` was run again on those circuits and gave the same table to the last
digit, every search again ending between a passing and a failing run.

======  ========  ==========  =========  ==================  ==================
corner  temp (C)  setup (ns)  hold (ns)  change times (ns)   resolution (ns)
======  ========  ==========  =========  ==================  ==================
tt      27        0.100       0.047      19.8984, 0.0469     0.023, 0.016
ss      0         0.147       0.047      19.8516, 0.0469     0.023, 0.016
ff      70        0.077       0.063      19.9219, 0.0625     0.023, 0.016
sf      0         0.124       0.031      19.8750, 0.0312     0.023, 0.016
fs      70        0.077       0.078      19.9219, 0.0781     0.023, 0.016
======  ========  ==========  =========  ==================  ==================

Each figure is that of a passing run, and the run one resolution step closer to the edge failed, so
the true requirement lies within one step below the figure. At every corner the inputs must
therefore be stable from 0.15 ns before to 0.08 ns after the clk crossing, with ctrl's schematic.
The pin crossings differ from the source timing by under 2 ps. The testbench has not been run with
ctrl's extraction, whose wiring loads the clock buffers, so these figures do not hold for the macro
as drawn, where din needs a longer hold.

The runs with a change inside that window failed one to three of the seven checks. Which
register took the wrong value was not traced. The testbenches of the sign-off change every input
0.5 ns after the edge, which is 0.42 ns clear of the longest hold (fs) and 19.35 ns clear of the
longest setup (ss).
