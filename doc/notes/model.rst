Real-number model
=================

``rtl/basram_model.sv`` is the macro as the chip's own simulations see it. It holds the real
sequencer (``rtl/basram_seq.sv``), sixteen words of storage and its equations in the supply,
which is a real input (``vdd``). It is written for simulation only and is not synthesised.

Equations
---------

Read access, clock to dout, is the sum of the read path's stages, each named by the nets that
bound it, and each following the alpha-power law of a gate delay:

.. math::

   t_{stage} = K \frac{V_{DD}}{(V_{DD} - V_T)^{\alpha}}

.. math::

   t_{access} = t_{clk \to wl\_en} + t_{wl\_en \to sae} + t_{sae \to out} + t_{out \to dout}

A read of 1 takes the sense amplifier's ``sa_out`` and a rising ``dout``, a read of 0 its
``sa_outb`` and a falling ``dout``, so the last two stages have a law for each polarity. Bits that
read 1 land after the first sum and bits that read 0 after the second, and the output
``access_ns`` gives the slower one. The wordline is not a stage. ``wl_en`` starts the decoder and
the sense delay chain together, and the wordline is up long before ``sae`` (``wlen_wl`` against
``wlen_sae`` in the model bench's figures).

In retention the clamp holds the array rail one gate-source voltage below the supply. That
voltage is set by the array's leakage, which falls with the rail, so the drop is logarithmic in
the supply:

.. math::

   V_{DDA} = V_{DD} - (D + S \ln V_{DD})

A written word is lost when ``vdda`` falls below the loss rail while ``array_on`` is low. It
becomes unknown, and ``data_lost`` stays high until each lost word has been written again. A word
that was never written holds nothing to lose.

Wake latency is the sequencer's own count, so the model gives the same four clocks as the
transistor runs. The periphery rail must also have settled when ``ready`` rises. The model
compares the time since ``periph_on`` rose with the settling time of the rail, and raises
``vddp_late`` at that edge when the rail is still moving.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - block run
   * - ``CLK_WLEN_*``
     - K, V\ :sub:`T` and alpha of clk to ``wl_en``
     - control deck of the model bench at 1.4, 1.65 and 1.9 V
   * - ``WLEN_SAE_*``
     - the same for ``wl_en`` to ``sae``, the sense delay chain and the sense-enable gates
     - control deck
   * - ``SAE_OUT1_*``, ``SAE_OUT0_*``
     - ``sae`` to ``sa_out`` (read of 1) and to ``sa_outb`` (read of 0)
     - read deck of the model bench at 1.4, 1.65 and 1.9 V
   * - ``OUT_DOUT1_*``, ``OUT_DOUT0_*``
     - ``sa_out`` to a rising ``dout`` and ``sa_outb`` to a falling one, 20 fF on the pin
     - read deck
   * - ``CLAMP_DROP_V``, ``CLAMP_LOG_SLOPE_V``
     - D and S of the clamp drop
     - the power switch in retention with the 256 cells of the array on its rail, swept from
       1.95 V down to 0.4 V in 50 mV steps, least squares
   * - ``LOSS_VDDA_V``
     - loss rail
     - model_loss bench, the highest rail at which hold SNM, mean less 4 sigma over 256 cells,
       reaches zero under the kit's mismatch
   * - ``VDDP_SETTLE_NS``
     - vddp within 2% of vdd after ``periph_on`` rises
     - wake-rail deck of the model bench

The parameters have no usable defaults. Each group is checked where the model first uses it: the
access laws at the first read, the clamp law whenever the array is in retention, the loss rail
once a written word is held in retention, and the settling time when ``ready`` rises. A group that
is missing stops the simulation, so no figure comes from numbers that belong to no corner.

Model benches
-------------

Two command benches fit the parameters at each corner of the sign-off. Both simulate through the
corner's header and the bench's netlist, in which the column slice is the drawn and extracted
one.

The ``model`` bench (``basram/model.py``) runs on nominal devices. Its control deck holds ctrl and
rowdec, fed through the power switch from 1 ohm and 1 nH, with the clock through 200 ohm and a
read of word 10 registered at one edge. Every ctrl output carries the gates of 16 slices and 16
iobits as kit devices, with the widths summed from the slice's and the iobit's netlists, and the
wire of the access bench scaled from 15 slices to 16. The selected wordline carries 32 cells. The
deck gives clk to ``wl_en`` and ``wl_en`` to ``sae``, and ``wl_en`` to the wordline as a side
figure. The read deck is the access bench's circuit (extracted slice, rowdec, ctrl, one iobit and
the rest of the array as loads), reading a 1 at the first edge and a 0 at the second with the
sense nodes and the dout latch set as an access before would leave them. It gives the two later
stages of each polarity and the bitline split at ``sae``. Both decks run at 1.4, 1.65 and 1.9 V,
and each stage's law goes through its three times. The bench then runs the wake-rail deck
(``basram/model_wake.py``), the power switch opening from retention into the top netlist with bit
0's blocks in place and current-controlled sources that draw fifteen times bit 0's current at
every port the bits share, runs the model in Icarus (``benches/model_figures.sv``) at the corner's
own supply, and runs the access bench's deck at that supply. ``access_error_pct`` is the worse of
the two polarities' errors against it.

The ``model_loss`` bench (``basram/model_loss.py``) runs under the kit's mismatch, two fixed-seed
samples at every corner. It sweeps 32 half-cell pairs on a coarse grid to find the loss rail
roughly and then all 256 pairs on four rails 20 mV apart around it, and takes the rail at which
hold SNM, mean less 4 sigma, reaches zero. It fits the clamp law from 0.4 to 1.95 V, runs the
model in Icarus (``benches/model_loss_figures.sv``) with every word written and the supply lowered
in retention in 1 mV steps until ``data_lost`` rises, and simulates the power switch with the
whole array at that supply. ``loss_rail_error_mv`` is the difference between that rail and the
loss rail. It also prints the nominal cell's rail, where one pair drawn without mismatch falls to
60 mV of hold SNM, because a nominal cell's hold SNM need not reach zero at all. At tt it fell
to 13 mV at 0.25 V and rose again below (butterflies of one nominal pair from 0.6 to 0.1 V in the
model bench of b738b40, schematic).

Results
-------

Model benches of the clean-clone sign-off of 3f8ed54. Access is the model against the extracted
slice at the corner's supply (own supply of each corner, extracted slice, schematic rowdec, ctrl
and iobit); the loss figures are the worse of the two mismatch samples (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - read of 1, model / bench (ns)
     - read of 0, model / bench (ns)
     - error, worse read
     - data-loss supply
     - loss rail
     - rail at that supply
     - vddp settles
   * - tt
     - 1.8 V
     - 2.257 / 2.205
     - 2.299 / 2.248
     - 2.34 %
     - 0.686 V
     - 0.334 V
     - 0.331 V
     - 6.88 ns
   * - ss
     - 1.5 V
     - 4.069 / 4.101
     - 4.121 / 4.171
     - 1.19 %
     - 0.894 V
     - 0.432 V
     - 0.429 V
     - 12.90 ns
   * - ff
     - 1.95 V
     - 1.722 / 1.714
     - 1.788 / 1.764
     - 1.36 %
     - 0.601 V
     - 0.316 V
     - 0.312 V
     - 6.35 ns
   * - sf
     - 1.5 V
     - 3.584 / 3.616
     - 3.614 / 3.690
     - 2.07 %
     - 0.878 V
     - 0.490 V
     - 0.487 V
     - 10.71 ns
   * - fs
     - 1.5 V
     - 3.161 / 3.201
     - 3.217 / 3.293
     - 2.32 %
     - 0.454 V
     - 0.201 V
     - 0.198 V
     - 10.75 ns

The bench prints the model's stage times at the corner's own supply beside the sum
(``stage_*_ns``). In the same runs (model, in ns):

=======  ========  ==========  ===========  ==============  ===============  ==============  ===============
corner   supply    clk to      ``wl_en``    ``sae`` to      ``sa_out`` to    ``sae`` to      ``sa_outb`` to
                   ``wl_en``   to ``sae``   ``sa_out``      rising dout      ``sa_outb``     falling dout
=======  ========  ==========  ===========  ==============  ===============  ==============  ===============
tt       1.8 V     0.632       1.160        0.202           0.264            0.183           0.325
ss       1.5 V     1.065       2.081        0.444           0.479            0.406           0.570
ff       1.95 V    0.497       0.920        0.130           0.175            0.119           0.253
sf       1.5 V     0.863       1.960        0.361           0.400            0.325           0.465
fs       1.5 V     0.895       1.571        0.323           0.372            0.283           0.468
=======  ========  ==========  ===========  ==============  ===============  ==============  ===============

At ss, 1.5 V the chain from ``wl_en`` to ``sae`` is half the access time and the clock stage a
quarter. ``wl_en`` to the wordline took 0.24 to 0.28 of the time from ``wl_en`` to ``sae`` at
every corner and fit supply (for example 0.702 against 2.647 ns at ss, 1.4 V, control deck,
schematic), so the decoder finishes well inside the sense chain's delay. The bitline split at
``sae`` on the read deck was 1.21 to 1.36 V at 1.4 V and grows with the supply (extracted slice),
so the cell has discharged its bitline nearly to ground when the amplifier fires.

Planted faults
--------------

``tests/faults/sense_stage_trigger.patch`` times the stage from ``wl_en`` to ``sae`` from the
rising clock, a measure line copied from the clock stage above it, so the clock stage is counted
twice. In the clean-clone sign-off of 3f8ed54 it failed model_access at every corner, with errors
of 23.1 % to 30.9 % (tt) (16b0c82: 24.2 to 31.0 %).

``tests/faults/clamp_gate.patch`` puts the clamp's gate on its source, so the clamp never conducts
as a diode. Since the power switch's extraction is simulated, the patch edits the drawing as well
as the schematic, and the fault rebuilds the layout before its runs. It fails hold_snm at ff and, through the model's data-loss supply, model_loss_supply.
With the law fitted down to 0.4 V the bench printed a loss supply of 1.632 and 1.651 V at ff and
0.953 and 0.971 V at fs, and at tt, ss and sf the words were lost already at 1.95 V, the top of the
range, which the bench prints as 1.95 V with ``loss_at_start = 1`` (the fault's runs in the
clean-clone sign-off of 16b0c82, schematic). So the row is missed at four corners by a figure, and
at fs the loss supply moves from 0.45 to 0.97 V. Its reruns took 1.2 to 2.6 run-minutes a corner
for the two samples.

Limits
------

The stage laws are fitted between 1.4 and 1.9 V. ff's own supply of 1.95 V and the curve down to
1.3 V in the datasheet extrapolate them. The control deck's slice loads are the schematic's gate
widths with the access bench's wire, not the extraction. Both decks simulate ctrl's schematic,
which is faster than its drawing, so ``access_ns`` is shorter than the clock to dout of the macro
as drawn. The stage laws must be fitted again once ctrl's extraction is in the decks. The model has
no bit-level timing, no read disturb, no write failure and no supply current. It gives dout as
unknown after the periphery was off until the first read, and a read that is in flight when the
periphery turns off never lands.
