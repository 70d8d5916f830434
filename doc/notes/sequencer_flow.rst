Sequencer place and route
=========================

The sleep and wake sequencer (``basram_seq``) is taken from its RTL to a routed block by the
stock OpenROAD flow on sky130hd. It holds five state flops and a two-flop reset synchronizer,
and every output comes straight from a state flop.

=========  =========  ==================================================
port       direction  use
=========  =========  ==================================================
clk        input      the chip's clock, 50 MHz
rst_n      input      asynchronous reset, synchronized inside the block
sleep      input      retention request from the chip's power control
ready      output     macro ready for access
iso_n      output     output isolation, active low
periph_on  output     periphery supply switch
array_on   output     array supply switch
=========  =========  ==================================================

The flow is set up in ``flow/config.mk`` and constrained by ``flow/constraint.sdc``.
``scripts/flow.sh`` runs it from scratch under ``build/flow``, times the final database and
runs the PDK's DRC deck on the final GDS.

Constraints
-----------

Both corners carry a derate of 0.95 early and 1.05 late on cells and nets. The derate is set
in the SDC, and the flow writes it into the SDC of every step, so repair sees it throughout.

======================  ========================  ====================================================
constraint              value                     reason
======================  ========================  ====================================================
clock period            20 ns                     the chip's clock
uncertainty             0.2 ns setup,             jitter and tree mismatch to the chip's other blocks
                        0.05 ns hold
driver                  sky130_fd_sc_hd__buf_2    a small buffer in the chip's logic ahead of each
                                                  input
load                    10 fF                     one gate input and a short route at each output
sleep, max              12 ns                     it leaves a register of the chip's power control
                                                  with 60% of the cycle spent ahead of the block
sleep, min              0.2 ns                    the shortest path is a fast register's
                                                  clock-to-output straight into the block
outputs, max            10 ns                     the receiving registers and switch drivers get
                                                  half the cycle
outputs, min            0 ns                      the receiving registers share the tree, so only
                                                  their own hold time counts
rst_n                   5 ns bound,               asynchronous, cleared at once and released on clk
                        no hold check             by the synchronizer
======================  ========================  ====================================================

Port delays count from the mean clock arrival at the block's registers (``at_mean_arrival``
from signoff's SDC helpers), because the chip's registers on the far side hang on the same
tree. Before the tree is built this is the ideal clock. The flow therefore skips its own timing
repair after clock tree synthesis (``SKIP_CTS_REPAIR_TIMING``), and ``flow/post_cts.tcl`` reads
the SDC again with the tree marked as built, repairs timing and legalizes. ``SDC_FILE`` is no
longer set at that step, so the path is passed as ``SEQUENCER_SDC``.

Corners
-------

The specification's corners run the macro from 1.5 V (slow, 0 C) to 1.95 V (fast, 70 C). The
flow repairs both corners at once (``CORNERS = slow fast``) with a hold margin of 0.1 ns.

======  ================================  ==========================  ==========================
corner  Liberty                           extraction rules            reason
======  ================================  ==========================  ==========================
slow    sky130_fd_sc_hd__ss_n40C_1v44     sky130A max (calibre)       the nearest view below
                                                                      1.5 V, cold
fast    sky130_fd_sc_hd__ff_n40C_1v95     sky130A min (calibre)       the fastest view at 1.95 V
======  ================================  ==========================  ==========================

Floorplan
---------

The die is 60 um by 60 um, with the core from (10.12, 10.88) to (49.68, 48.96) um in 14 rows
and the platform's own power grid. The final block holds 47 instances, 16 of them well taps,
with 345 um\ :sup:`2` of cells, a utilization of 23%. The port buffers are
``sky130_fd_sc_hd__buf_2`` (see below), and the clock tree has four buffers. ``OR_SEED`` is
fixed at 1, and three runs gave the same figures to the last digit.

Sign-off figures
----------------

``scripts/flow.sh`` opens ``6_final.odb`` in a separate openroad session for each corner, with
that corner's Liberty alone. It runs the detailed router's own check on the final database and
counts its markers, extracts the parasitics with the corner's rules, reads the SDC with the tree
marked as built, and reports the worst setup and hold slack with clocks propagated. Any finding of
``check_setup`` (an unconstrained endpoint, a port without a delay), an infinite slack, an error or
a missing figure ends the script with an error.

The figures below are from the extracted layout, from
``signoff sim signoff/basram.toml flow --corner tt --out build/signoff/flow``, run with the
environment that CI has (only ``PATH``, ``PDK_ROOT``, ``PYTHON_EXE``, an empty ``HOME``, ``CI``
and ``JOBS`` set). Every row was met.

=====================  ========  ==========================================================
figure                 value     worst path
=====================  ========  ==========================================================
violations             0
setup_slack_slow_ns    4.2161    sleep to state[1]
hold_slack_slow_ns     0.7066    sleep to state[0]
setup_slack_fast_ns    4.8613    rst_n to reset_sync[1], against the 5 ns bound
hold_slack_fast_ns     0.1553    reset_sync[0] to reset_sync[1]
=====================  ========  ==========================================================

The last run took 78 s of wall time and 75 CPU s (63 s user, 12 s system) on one thread
(``NUM_CORES`` = 1, the script's default), as measured by ``/usr/bin/time`` around the command
above on a machine shared with other jobs. The flow's steps took 47 s of it, global and
detailed routing 19 s, and the DRC step 5 s. The detailed router's peak memory was 0.59 GB and
KLayout's 0.4 GB.

Layout DRC
----------

After the timing checks, ``scripts/flow.sh`` runs the PDK's own KLayout deck
(``sky130A_mr.drc`` in the PDK's KLayout set-up, release 2024.2.11_01.09) on ``6_final.gds``,
on one thread. The front-end, back-end and off-grid groups are enabled. The seal ring and
floating metal groups are left off, as the deck has them by default.

The flow writes the block's own pins on the pin purpose (datatype 16) alone, and the deck reads
metal from the drawing purpose (datatype 20) only. Magic reads both as metal. The step
therefore copies the top cell's pin shapes on li1 to met5 onto drawing, in a copy of the GDS
under ``build/flow/klayout_drc``, and runs the deck on that copy. The flow's own GDS is left as
it is. Run on the unchanged GDS, the deck reported one violation of m3.6 (metal3 area) at the
``periph_on`` pin, whose route ends 0.66 um short of the die edge. The command was run from
the top of the checkout::

   klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
     -rd input=build/flow/results/sky130hd/basram_seq/base/6_final.gds -rd top_cell=basram_seq \
     -rd report=$PWD/build/flow/klayout_drc/unchanged.lyrdb -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1

The script stops with a message on stderr, before the figures are printed, when the deck finds
any violation, when KLayout or the pin copy exits with an error, or when the report is missing,
cannot be read, names another top cell or lacks one rule of each enabled group (npc.2, m3.6,
m1_OFFGRID). The failing rules are listed on stderr with their counts, and the markers are in
``build/flow/klayout_drc/drc.lyrdb``.

The result below is from the routed layout, in the same run of
``signoff sim signoff/basram.toml flow --corner tt --out build/signoff/flow`` as the figures
above.

===================  =====
DRC result           value
===================  =====
rules in the report  236
violations           0
===================  =====

The reset synchronizer's constant input is the tie cell ``sky130_fd_sc_hd__conb_1``
(``reset_sync[0]$_DFF_PN0__1``). Beside some cells it breaks rule npc.2 (signoff's help on
closing, sky130hd section). In this placement it abuts the ``rst_n`` input buffer (``input2``,
``sky130_fd_sc_hd__buf_2``) on one side and a filler on the other, and the deck finds no npc.2
violation, so no placement padding is set. If a later placement breaks the rule, the DRC step
fails. The cure given there is ``set_placement_padding -left 1 -right 1`` on the tie cell before
each legalization.

Flow traps
----------

Without a named cell, the flow's port buffering put the delay cell
``sky130_fd_sc_hd__clkdlybuf4s50_1`` on both data inputs and all four outputs. On the inputs it
took 1.7 ns and 1.8 ns at the slow corner. ``BUFFER_PORTS_ARGS`` now names
``sky130_fd_sc_hd__buf_2``, and the worst slow setup slack, with the same checks, rose from
2.61 ns to 4.22 ns.

The flow passes the number after ``-period`` in the SDC to abc as a target in picoseconds, so
the 20 ns clock would have asked abc for 20 ps. ``ABC_CLOCK_PERIOD_IN_PS`` is set to 20000. This
was found by reading the flow's make variables, and no run was made without the setting.
