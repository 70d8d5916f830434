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
