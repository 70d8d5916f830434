Supply sweeps down to 1.3 V
===========================

Conditions
----------

The specification's supply range is 1.5 to 1.95 V, and the sign-off runs the pattern bench at
1.4, 1.5 and 1.95 V. These sweeps take the whole macro, the read path and the bitcell down to
1.3 V at the five locked corners. Each corner keeps its own temperature and its res and cap
(tt 27 C, ss 0 C with res and cap high, ff 70 C with res and cap low, sf 0 C, fs 70 C), and only
the supply is set.

Each make target runs one ``signoff sim`` for every corner and supply, in a folder of its own::

    signoff sim signoff/basram.toml BENCH --corner CORNER --at vdd=VDD -j 1 \
        --out build/sweeps/BENCH/CORNER-VDD [--samples N]

``scripts/sweep_record.py`` then reads the figures that each run printed and writes the tables
below to ``build/sweeps/BENCH/table.rst``. A figure beyond the limit of the row that judges it
is marked "fails". The limits are the specification's, which hold from 1.5 V only, so below
1.5 V they serve as a yardstick. A run that gives no figure is listed with its reason and makes
the target exit non-zero. The mismatch benches take the worse of two fixed-seed samples. With
``--record`` the script tables the runs already in ``build/sweeps`` without simulating again.

Whole macro, pattern
--------------------

Target ``make sweep-pattern``, bench pattern (checkerboard and its inverse on all 256 cells,
66 clocks), ``--at vdd=1.3`` and ``--at vdd=1.35``. The drawn slice is extracted with
capacitance, and pswitch, ctrl, rowdec and iobit are schematic. Figure: bits read wrong
(``pattern.errors``), limit 0. The ten runs are the commands of the target, started one by one
with at most four at once, and were tabled with
``python3 scripts/sweep_record.py pattern --vdd 1.3 1.35 --figure errors --record``.

==========  ==  ==  ==  ==  ==
supply (V)  tt  ss  ff  sf  fs
==========  ==  ==  ==  ==  ==
1.30        0   0   0   0   0
1.35        0   0   0   0   0
==========  ==  ==  ==  ==  ==

No bit is read wrong at 1.3 or 1.35 V at any corner. These ten runs were made on the circuits
before 3f8ed54 doubled the write select drivers, and were not repeated on it.

Read path, access
-----------------

Run ``make sweep-access``, bench access with ``--samples 0`` (nominal devices).
The drawn slice is extracted with capacitance, and rowdec, ctrl, iobit and pswitch are
schematic. Figures: clock
to dout at the pin (``access.tcq_ns``, ns, limit 8 ns) and the bench's own count of wrong reads
and wrong stored cells (``access.read_errors``, limit 0). Each cell gives the two figures in that
order.

==========  ========  ========  ========  ========  ========
supply (V)  tt        ss        ff        sf        fs
==========  ========  ========  ========  ========  ========
1.30        5.07 / 0  6.82 / 0  3.85 / 0  6.30 / 0  4.59 / 0
1.35        4.47 / 0  5.87 / 0  3.50 / 0  5.36 / 0  4.18 / 0
1.40        4.02 / 0  5.11 / 0  3.19 / 0  4.63 / 0  3.80 / 0
1.50        3.38 / 0  4.17 / 0  2.73 / 0  3.69 / 0  3.29 / 0
1.60        2.91 / 0  3.47 / 0  2.44 / 0  3.07 / 0  2.87 / 0
1.70        2.56 / 0  3.02 / 0  2.19 / 0  2.68 / 0  2.53 / 0
1.80        2.25 / 0  2.66 / 0  1.96 / 0  2.35 / 0  2.30 / 0
1.90        2.07 / 0  2.39 / 0  1.83 / 0  2.11 / 0  2.12 / 0
1.95        1.99 / 0  2.28 / 0  1.76 / 0  1.97 / 0  2.05 / 0
==========  ========  ========  ========  ========  ========

The access time stays within the 8 ns limit at every point, and ss at 1.3 V is the slowest with
6.82 ns. Every read and every stored cell is right. This table was run on the circuits of
3f8ed54 (write select drivers doubled, ``make sweep-access SWEEP_JOBS=3``); before that change ss
at 1.3 V read 6.78 ns.

Bitcell, read SNM and read flips
--------------------------------

Run ``make sweep-rsnm SWEEP_JOBS=2``, bench rsnm with ``--samples 2``, schematic half cells under the
kit's mismatch models. Figures: read SNM, mean less 4 sigma over 256 cells (``rsnm.snm_m4s_mv``,
mV, limit at least 45 mV), and cells flipped by their own read with the bitlines above the rail
(``rsnm.flips``, limit 0).

==========  =========  =========  =========  =========  =========
supply (V)  tt         ss         ff         sf         fs
==========  =========  =========  =========  =========  =========
1.30        138.7 / 0  164.3 / 0  107.5 / 0  85.0 / 0   189.8 / 0
1.35        149.2 / 0  175.8 / 0  115.2 / 0  95.4 / 0   199.0 / 0
1.40        159.2 / 0  187.4 / 0  122.0 / 0  105.7 / 0  207.7 / 0
1.50        177.3 / 0  209.8 / 0  133.0 / 0  124.7 / 0  223.2 / 0
1.60        191.8 / 0  229.8 / 0  140.8 / 0  140.1 / 0  236.1 / 0
1.70        202.7 / 0  246.0 / 0  145.9 / 0  151.3 / 0  246.3 / 0
1.80        210.5 / 0  258.3 / 0  148.7 / 0  159.0 / 0  254.1 / 0
1.90        215.8 / 0  267.4 / 0  149.7 / 0  163.9 / 0  259.7 / 0
1.95        217.7 / 0  271.0 / 0  149.5 / 0  165.5 / 0  261.8 / 0
==========  =========  =========  =========  =========  =========

Read SNM holds above 45 mV and no cell flips at any point. The lowest margin is at sf (fast n,
slow p, 0 C), 85.0 mV at 1.3 V. At ff it levels off near 150 mV above 1.8 V.

Bitcell, write margin
---------------------

Run ``make sweep-wm SWEEP_JOBS=1``, bench wm with ``--samples 2``, schematic half cells under the kit's
mismatch models. Figure: bitline voltage at which the cell flips, mean less 4 sigma over 256
cells (``wm.wm_m4s_mv``, mV, limit at least 150 mV).

==========  =====  =====  =====  =====  ===========
supply (V)  tt     ss     ff     sf     fs
==========  =====  =====  =====  =====  ===========
1.30        256.7  184.8  322.2  381.5  141.0 fails
1.35        288.7  216.0  355.3  413.2  173.1
1.40        321.1  247.6  388.8  444.5  205.3
1.50        386.7  311.8  456.3  507.1  270.2
1.60        453.6  377.3  523.8  570.5  335.4
1.70        521.0  443.6  591.0  633.4  400.9
1.80        588.2  510.1  658.1  698.0  466.9
1.90        655.1  576.9  725.3  764.2  533.2
1.95        688.6  610.3  758.8  797.5  565.8
==========  =====  =====  =====  =====  ===========

The write margin falls by about 65 mV for every 0.1 V of supply at every corner. Only fs (slow
n, fast p, 70 C) at 1.3 V falls below the 150 mV limit, with 141.0 mV, and it holds 173.1 mV at
1.35 V.
