Real-number model
=================

``rtl/basram_model.sv`` is the macro as the chip's own simulations see it. It holds the real
sequencer (``rtl/basram_seq.sv``), sixteen words of storage and three equations in the supply,
which is a real input (``vdd``). It is written for simulation only and is not synthesised.

Equations
---------

Read access, clock to dout, follows the alpha-power law of a gate delay:

.. math::

   t_{access} = K \frac{V_{DD}}{(V_{DD} - V_T)^{\alpha}}

In retention the clamp holds the array rail one gate-source voltage below the supply. That
voltage is set by the array's leakage, which falls with the rail, so the drop is logarithmic in
the supply:

.. math::

   V_{DDA} = V_{DD} - (D + S \ln V_{DD})

The words are lost when ``vdda`` falls below the loss rail while ``array_on`` is low. They become
unknown, and ``data_lost`` stays high until each lost word has been written again.

Wake latency is not an equation. It is the sequencer's own count, so the model gives the same
four clocks as the transistor runs, and a change to the sequencer changes both.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - block run of the model bench
   * - ``ACCESS_SCALE_NS``, ``ACCESS_VT_V``, ``ACCESS_ALPHA``
     - K, V\ :sub:`T` and alpha of the access law
     - the access bench's circuit (extracted slice, decoder, control, one iobit, the rest of the
       array as loads) at 1.4, 1.65 and 1.9 V
   * - ``CLAMP_DROP_V``, ``CLAMP_LOG_SLOPE_V``
     - D and S of the clamp drop
     - the power switch in retention with the 256 cells of the array on its rail, at 0.6, 1.0,
       1.5 and 1.95 V, least squares
   * - ``LOSS_VDDA_V``
     - loss rail
     - butterflies of one nominal cell on rails from 0.6 V down to 0.1 V, the rail at which its
       hold SNM falls to 60 mV (the specification's hold SNM limit)

The parameters have no usable defaults. The model stops at time zero unless all six are given,
so a simulation can't run on numbers that belong to no corner.

Model bench
-----------

The ``model`` bench (``basram/model.py``) runs at each corner of the sign-off. Its access runs
are the access bench's own deck, circuit and measures, read from ``benches/access.sp`` with only
the supply changed, so the extracted time is the access row's ``tcq_ns``. It simulates the
blocks above through the corner's header and the bench's netlist, in which the column slice is
the drawn and extracted one, fits the parameters, and runs the model in Icarus
(``benches/model_figures.sv``) at the corner's own supply. Its Icarus top reads the access time
from a read of a word after its complement, counts the wake clocks exactly as the wake bench
does, and lowers the supply in retention until the words are lost. The bench then runs the
access circuit once more at the corner's supply, a supply that none of the fit points uses, and
prints the model's error against it.

The nominal cell defines the loss rail because the bench draws no mismatch. The hold bench gives
the rail at which mean less 4 sigma of hold SNM reaches zero, which is the stricter figure for a
part (0.457 V at sf, the highest, in the clean-clone sign-off of 72785cb).

Results
-------

Model bench of the clean-clone sign-off of 185dc17 (the same figures as single runs of
``signoff sim signoff/basram.toml model --corner C``), model against the extracted slice at the
corner's supply:

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - model
     - extracted
     - error
     - clamp drop
     - loss rail
     - data-loss supply
   * - tt
     - 1.8 V
     - 2.260 ns
     - 2.255 ns
     - 0.23 %
     - 0.507 V
     - 0.351 V
     - 0.707 V
   * - ss
     - 1.5 V
     - 4.193 ns
     - 4.148 ns
     - 1.07 %
     - 0.554 V
     - 0.443 V
     - 0.906 V
   * - ff
     - 1.95 V
     - 1.739 ns
     - 1.721 ns
     - 1.07 %
     - 0.452 V
     - 0.299 V
     - 0.564 V
   * - sf
     - 1.5 V
     - 3.631 ns
     - 3.645 ns
     - 0.37 %
     - 0.471 V
     - 0.498 V
     - 0.882 V
   * - fs
     - 1.5 V
     - 3.251 ns
     - 3.262 ns
     - 0.33 %
     - 0.459 V
     - 0.226 V
     - 0.488 V

The clamp drop was fitted with a line in the supply first. Over 0.6 to 1.95 V the drop runs from
0.33 to 0.52 V at tt and is not linear, but it is close to logarithmic (0.18 mV worst residual at
tt, 3.4 mV at ff), so the law was changed before any data-loss figure was used.

Planted fault
-------------

``tests/faults/clamp_gate.patch`` puts the clamp's gate on its source. The clamp then never
conducts as a diode. In a patched copy the model bench at ff read a clamp drop of 1.436 V at
1.95 V (0.452 V unpatched) and a data-loss supply of 1.534 V. The hold bench at ff read hold SNM,
mean less 4 sigma, of 33.9 and 53.9 mV in its two samples, below the specification's 60 mV, so
the fault fails the hold_snm row. Both runs were
``signoff sim signoff/basram.toml model --corner ff`` and
``signoff sim signoff/basram.toml hold --corner ff --samples 2`` in the patched copy, on
schematic transistors for hold and the extracted slice for access.

Limits
------

The access law is fitted between 1.4 and 1.9 V. Below 1.4 V it extrapolates, and the datasheet's
curve down to 1.3 V says so. The clamp law is fitted from 0.6 to 1.95 V, so the data-loss
supplies at ff and fs, below 0.6 V, extrapolate it. The model has no bit-level timing, no read disturb, no write
failure and no supply current. It gives dout as unknown after the periphery was off until the
first read, and a read that is in flight when the periphery turns off never lands.
