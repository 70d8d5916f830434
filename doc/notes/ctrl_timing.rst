Register outputs against the decoder replica
============================================

Design
------

Every access signal in ctrl is opened by ``wl_en``, or by the NOR stage just ahead of it, and
``wl_en`` rises only after a replica of the path from a register through the row decoder. Every
register output must therefore settle before the replica fires. The registers are
master-slave, with the slave switching on ``ck`` and ``ckb`` and the master one stage later,
so their clock-to-output delay is a transmission gate and an inverter.

The order at the rising edge, taken from the access testbench at ss, 0 C, 1.5 V
(times after clk crosses half the supply):

=====================================  ==========
event                                  time (ns)
=====================================  ==========
``we_q`` and ``a0_q`` settled          0.6
``pre_n`` high, precharge off          0.69
``wl_en`` high                         1.05
``wen`` high                           1.12
``wsel0`` or ``wsel1`` high            1.35
selected wordline at half supply       1.62
=====================================  ==========

At the falling edge ``wen``, the selects and the wordline fall in that order, and ``pre_n``
falls 0.65 ns after the wordline.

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
prints 3.165 ns at ss). No pulse is left on ``wen`` or the selects. The tightest
case is ff, 70 C, 1.95 V, where the write enable register settles 0.14 ns before the NOR stage
rises and ``wr0`` and ``wr1`` settle 0.2 ns before ``wl_en``.
