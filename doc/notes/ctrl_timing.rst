Register outputs against the decoder replica
============================================

Design
------

Every access signal in ctrl is opened by ``wl_en``, or by the NOR stage just ahead of it, and
``wl_en`` rises only after a replica of the path from a register through the row decoder. Every
register output, and the column decode of a write formed from them (``wr0``, ``wr1``), must
therefore settle before the replica fires. The registers are master-slave, with the slave
switching on ``ck`` and ``ckb`` and the master one stage later, so their clock-to-output delay is
a transmission gate and an inverter.

The order at a write edge, taken from the access testbench at ss, 0 C, 1.5 V without mismatch
(times after clk crosses half the supply, the two write edges of the bench; run with
``signoff sim signoff/basram.toml access --corner ss --samples 0`` on a copy of the deck that
also wrote these nodes out, ctrl and rowdec schematic, slice extracted):

=====================================  ==============
event                                  time (ns)
=====================================  ==============
``we_q`` and ``a0_q`` settled          0.47 to 0.58
``wr0`` or ``wr1`` settled             0.56 to 0.74
``wle_p`` high                         0.82 to 0.84
``wen`` high                           0.88 to 0.94
``wl_en`` high                         1.08
``wsel0`` or ``wsel1`` high            1.33 to 1.34
selected wordline at half supply       1.65 to 1.66
=====================================  ==============

``pre_n`` is already high at the edge, since the precharge pulse of the previous access ended
about 8.4 ns after its own edge and the keepers hold the bitlines since (note Self-timed read
cycle).

At the end of a write in the same run ``wl_en`` falls first (4.72 to 4.74 ns), then ``wen``
(4.89 to 4.91 ns), the select (5.09 to 5.11 ns) and the wordline (5.36 to 5.37 ns), and ``pre_n``
falls 0.97 ns after the wordline.

Failure met
-----------

After ``wen`` was moved ahead of ``wl_en`` (see the write path note), a read that followed a
write showed a 50 ps pulse on ``wen`` at ss. The write enable register drove the write
select NAND gates directly, about 20 fF, through a minimum transmission gate, and its output
settled 0.1 ns after the replica had fired. A pulse on ``wsel`` at that edge would have put the
write driver, still holding the last write data, on the bitlines of a read.

Fix
---

The slave transmission gate and master inverter of the registers were widened, the column
decode of a write (``wr0``, ``wr1``) is now formed from the registers by small NOR gates ahead
of ``wl_en``, so the registers see light loads, and the replica has four more inverters. The
clock to wordline delay grew by 0.2 ns to 1.62 ns at ss, 1.5 V, and the sense delay chain was
shortened to keep ``sae`` near 3.0 ns (the access bench of the clean-clone sign-offs of 185dc17 and 16b0c82
prints 3.165 ns at ss, and 3.20 to 3.21 ns in the run of the table above, after the write select
drivers were doubled). No pulse is left on ``wen`` or the selects.

The own row register_margin (at least 0.1 ns, two mismatch samples at every corner, 1.5 V) is the
time from the last of the register outputs and ``wr0``, ``wr1`` to ``wl_en`` at half supply.
``wr0`` and ``wr1`` were added to the measure when the write select NAND gates were doubled
(note Write path against a strong cell), and their NOR gates were doubled with them (0.84/2.4 um)
for the larger load. ``signoff sim signoff/basram.toml access --corner CORNER --samples 2`` on
those circuits (ctrl and rowdec schematic, slice extracted) then gave 0.227 ns at tt, 0.299 at ss,
0.191 at ff, 0.240 at sf, 0.225 at fs, the same figures as the clean-clone sign-off of 3f8ed54,
and 0.153 ns at the ``ff_cold_high`` crossing (ff, 0 C, 1.95 V), the tightest case.
