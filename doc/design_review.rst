Design review
=============

The plan was reviewed before any circuit existed, by reading it and working cases by hand against
the specification and the kit. A second reading of the plan added three cases (R11 to R13), a
review of the first cut of the macro added R14 to R21, and a review of the drawn slice, the model
and the flow added R22 to R27. The plan for the model rebuild and the drawn macro was read before
that work started, and its findings are P1 to P5. A reading of the datasheet against the drawn
macro added D1. The table keeps each finding with its failing case, the fix and the run that
covers it. Where the run is not built yet, the item is on the open list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transparent input latches let the next word's address and data reach the write mux while the
       old wordline is still high, overwriting half the words of every write pass.
     - serious
     - Master-slave input registers in ctrl and iobit, wordline enable from a replica of the
       decoder path, write enable and column selects inside the wordline pulse, precharge only
       after the wordline falls.
     - pattern and pattern_typical, every input changing 0.5 ns after each rising edge, and
       ``make pin-timing``, which bisects the input change time at every corner and records setup
       and hold at the pins (at most 0.147 ns and 0.078 ns at 1.5 V with ctrl's schematic, design
       notes, Setup and hold at the pins).
   * - R2
     - The wake count ended at the launch of the first read, and an address-order checkerboard read
       lets a refused read or a dead sense enable pass, since isolated dout reads 0000.
     - serious
     - The count ends at the edge that captures the first correct word. Consecutive reads expect
       complementary words, so every checked read moves dout, and a missing measure fails the run.
     - wake (wake_clocks, wake_data) and the read order of pattern. ``make fault-wake-count`` runs
       wake on a copy of the sequencer with one more count step and reads 5 clocks, and the logic
       bench fails on the same patch (design notes, Planted copies).
   * - R3
     - A wake bench priced like a pattern run never reaches the retention rail, because vdda falls
       only through leakage.
     - serious
     - wake starts in retention from its operating point with every storage node set, and prints
       vdda and vddp at the wake edge.
     - wake at every corner, against the retention rail that hold prints.
   * - R4
     - The operating point leaves symmetric cells metastable (crowbar current, false rail), and
       d_cosim holds every digital output at 0 through it.
     - serious
     - Active-high sequencer outputs whose all-zero vector is retention and reset. Storage nodes
       are set before the operating point (the low node of each cell pinned with ``.ic``), and a
       fallback to a transient operating point fails the run.
     - standby, hold and wake. The standby run with unset cells (1302 nA, vdda 1.056 V at tt) is
       recorded in the retention notes.
   * - R5
     - A 64-cycle whole-macro run was priced at 8 CPU minutes with no measurement.
     - serious
     - Measured first (README, section Simulation time). TSTEP and TMAX are set in every deck.
     - The measured table and the CPU minutes of each bench in the README.
   * - R6
     - ready falls a clock-to-Q after the entry edge while ctrl closes its register after its own
       clock buffer, so the entry access is launched or dropped by corner.
     - moderate
     - ctrl takes ready through a latch that is open while clk is low, so the access registered at
       the entry edge always completes. Co-simulation delays are 0.2 ns.
     - entry at ss, own row entry_write (a write at the entry edge, read back after retention and
       a second wake).
   * - R7
     - The periphery header charging 5 to 7 pF in under 1 ns draws 60 to 100 mA through the supply
       inductance.
     - moderate
     - Soft-start driver on the periphery header, a 5 mA peak budget.
     - wake, peak supply current through 1 ohm and 1 nH.
   * - R8
     - The write path (driver and mux in series) against a 4-sigma cell's pull-up was never
       simulated.
     - moderate
     - A 50 mV budget on the bitline at the flip, fs, 70 C, 1.5 V. Driver and mux widened, and
       wen raised ahead of the wordline, from the decoder replica since the slice was drawn. The
       write select drivers were doubled, so the mux gates are near the full supply when the
       wordline opens the cell at ff, 70 C, 1.95 V too.
     - wpath, 256 cells under mismatch written through the real ctrl, rowdec, driver and the
       extracted slice; every crossing of the ranges (design notes, Crossings).
   * - R9
     - The checkerboard can't see an address line or a data lane, since every bit of a word is
       equal and words w, w^4 and w^8 hold the same data.
     - moderate
     - An own bench with a distinct word at every address, each bit at both polarities.
     - march at tt. ``make fault-a3`` runs a copy of the decoder with a3 tied low, which reads
       123 wrong bits in march and none in the checkerboard, both figures given by ``signoff sim``
       since the decks take the highest wordline for their timing measures (design notes, Planted
       copies).
   * - R10
     - The kit's skew names are the reverse of its library comment.
     - moderate
     - sf (fast n, slow p) is held cold and fs (slow n, fast p) hot.
     - The crossings run before the corners close, on the open list.
   * - R11
     - No bench runs the sense amplifier or the bitline split under mismatch. A sense enable that
       fires at a 90 mV split against a pair sigma near 36 mV misreads on a few percent of
       amplifiers while the matched pattern passes.
     - serious
     - sense bench: offset sigma from 32 amplifiers under mismatch and the split at sense enable
       from the weakest cell, with an own row requiring the split to exceed 4 sigma of offset.
     - sense at every corner, 1.5 V.
   * - R12
     - ``.ic`` on the storage nodes holds them through the operating point, so 256 forced nodes set
       vdda and supply the array leakage, hiding the clamp from standby and wake.
     - serious
     - Only the low node of each cell is pinned at 0 V with ``.ic``, which leaves vdda and the
       clamp free to settle. ``.nodeset`` was tried first and is dropped during gmin stepping in the
       whole macro, so every cell lands on its metastable point. The standby post script fails when
       vdda moves over its averaging window or when the pins release, and when any cell is wrong.
     - standby and wake.
   * - R13
     - The data-loss threshold of the model had no defined rail, and no bench measured it.
     - moderate
     - Loss is defined on vdda, which the model computes as vdd less the clamp drop in sleep. hold
       sweeps the rail down and prints the loss voltage and the clamp drop at each corner.
     - hold (clamp_drop_v), and the model_loss bench, which fits the clamp drop against the
       supply and finds the loss rail under mismatch at every corner (design notes, Real-number
       model). The hold bench swept the loss rail itself until the model_loss bench took it by the
       same definition.
   * - R14
     - ``pre_n`` and ``wsel`` couple the floating bitlines up to 300 mV above vdd, so the rsnm
       bench, which reads with its bitlines at vdd, holds read SNM and read flips under a milder
       condition than the macro applies.
     - serious
     - Precharge is a pulse of eleven stages after each access, held on while ``ready`` is low,
       and weak always-on keepers (0.42/0.5 um pfet on every bitline) hold the bitlines at vddp
       for the rest of the cycle, so no precharge gate moves near the next wordline. The rsnm bench reads with its bitlines
       75 mV above the rail, more than the 52 mV that the pattern runs print at worst.
     - pattern (``bl_over_mv``, the highest bitline level at wordline rise over the supply, at
       every corner) and rsnm (``bitline_over_mv``). The note Self-timed read cycle gives the
       levels before and after.
   * - R15
     - The wordline stays high for the whole high phase of the clock (about 10 ns), while the
       rsnm read pulse is 4 ns, so a cell whose low node creeps can pass rsnm and flip in use.
     - serious
     - The wordline now ends from the sense timing (R17), 2.5 to 3.7 ns at 1.5 V on ctrl's
       schematic, and the rsnm read pulse is 6 ns.
     - rsnm prints ``read_pulse_ns`` beside the flips, and access prints the macro's
       ``wl_pulse_ns`` at every corner.
   * - R16
     - One whole sign-off took 358 run-minutes, about three hours on a 2-core machine, beyond
       CI's limit.
     - serious
     - The entry case of the wake bench moved to a bench of its own at ss, and the planted
       bitcell fault aimed at the write-margin bench. A looser step control (trtol=15, TMAX 1 ns)
       cut a pattern run by 30%, but on the final circuit it read one word wrong at tt through
       an integration artifact that the default step control does not show, so it is not used
       (design notes, Whole-macro simulation time).
     - The CPU table in the README and the clean-clone CI run. The sum is still above 200 CPU
       minutes, so ``ci_time`` stays on the open list with its figure.
   * - R17
     - The read is full swing and the wordline pulse lasts the clock's high phase, so precharge
       restores 32 full-swing bitlines after every read (6.9 mA peak, 8.6 mA after wake).
     - moderate
     - A stop latch in ctrl, set two stages after ``sae`` and cleared while the clock is low, ends
       ``wl_en`` for reads and writes alike.
     - pattern (``peak_ma``, ``charge_read_pc``, ``charge_write_pc``) and wake (``peak_ma``,
       ``wake_peak_ma``) at every corner.
   * - R18
     - The access bench runs on ideal rails, so the header's drop under the precharge current of
       16 slices never reaches the read path.
     - moderate
     - The access bench is fed through ``basram_pswitch`` from a supply behind 1 ohm and 1 nH,
       with the other slices' bitlines as a lumped load precharged from vddp.
     - access at every corner.
   * - R19
     - The registers race the decoder replica fastest at ff, 0 C, 1.95 V, where no bench ran.
     - moderate
     - The access bench prints the margin from the last register output to ``wl_en`` under
       mismatch, with an own row, and the crossings run includes ff, 0 C, 1.95 V.
     - access (``reg_margin_ns``, own row) and the note Crossings.
   * - R20
     - The top netlist gives vddp and vdda no rail capacitance beyond device junctions.
     - minor
     - The slice's own rails come from its extraction. The n-well junctions of the array and the
       periphery are added in the top netlist as the kit's well diode, with the areas of the
       drawn slice, and 50 fF of rail metal outside the slices.
     - wake (``vddp_settle_ns``, ``peak_ma``) and standby.
   * - R21
     - pattern.sp, march.sp, access_loads.spice and sense_amps.spice are generated but do not say
       so in their first lines.
     - minor
     - Every generated netlist and deck says so in its first comment line, and
       ``make check-generated`` compares each with a fresh copy.
     - ``make check-generated`` in CI.
   * - R22
     - The model's access law (K, V\ :sub:`T`, alpha) was fitted through the access bench's own
       circuit at three supplies and compared with the same circuit at a fourth, so model_access
       read 0.2 to 1.1% whatever the read path did.
     - serious
     - The model's access time is the sum of the read path's stages, clk to ``wl_en``, ``wl_en``
       to ``sae``, ``sae`` to the sense amplifier's output and that output to ``dout``, one read
       polarity at a time. Each stage has its own alpha-power law, fitted at 1.4, 1.65 and 1.9 V
       from two block decks of the model bench: ctrl and rowdec loaded with the gates and wire of
       16 slices and 16 iobits, and the extracted slice with rowdec, ctrl and one iobit reading a
       1 and a 0.
     - model_access at every corner, the stage times printed beside the sum, and the planted
       fault ``sense_stage_trigger.patch``, which fails model_access.
   * - R23
     - The loss rail was where the nominal cell's hold SNM falls to 60 mV, not where the weakest
       cell loses its data, and it read 11 mV low at ff. The clamp law was fitted from 0.6 V up,
       so the loss supplies at ff and fs extrapolated it.
     - serious
     - A second command bench, ``model_loss``, runs under two mismatch samples and takes the loss
       rail by the hold bench's definition (hold SNM, mean less 4 sigma over 256 cells, reaching
       zero). The clamp law is fitted from 0.4 to 1.95 V, and the power switch with the whole
       array in retention is simulated again at the model's data-loss supply.
     - model_loss_rail (``loss_rail_error_mv``, at most 20 mV) at every corner, 2 samples.
   * - R24
     - No check showed a circuit fault moving a model figure. The clamp fault failed hold_snm
       only, and its move of the model was a hand run.
     - moderate
     - An own row on the model's data-loss supply, at most the specification's lowest supply of
       1.5 V, and a second fault entry of ``clamp_gate.patch`` on it.
     - model_loss_supply at every corner, 2 samples, and the fault ``clamp_gate_loss_supply``.
   * - R25
     - The model's wake latency was the sequencer's count alone, while vddp settles 6.3 to 12.9 ns
       after ``periph_on``.
     - moderate
     - The model bench runs the power switch's wake with the blocks on vddp at the corner and
       passes the settling time to the model, which raises ``vddp_late`` when ready rises before
       the rail has settled. The sequencer's bench covers a rail slower than two clocks.
     - model_wake_rail at every corner and logic_bench.
   * - R26
     - CI had no room left: the clean-clone run took 4,852 to 6,056 s, and the wpath runs started
       last and ran alone at the end of the spec check.
     - moderate
     - The own rows are ordered so that march and the two wpath runs start ahead of the short
       own runs. The model benches and the new faults were measured in run-minutes before they
       were added.
     - the CPU table in the README and ``ci_time`` on the open list.
   * - R27
     - The README's further figures did not say model, schematic or extracted, several ctrl gates
       had no size reason, the sense chain's comment gave a target instead of the access run's
       figure, and the logic bench and the reset test typed in model values without saying that
       they belong to no corner.
     - minor
     - Each of these is mended in place.
     - reading of the README, ``spice/basram_ctrl.spice`` and the two benches.
   * - P1
     - The planned access stages were the wrong ones: ``sae`` is started by ``wl_en`` through the
       sense chain, so the decoder runs beside it, and four gates after the chain sit on the path.
     - serious
     - Stages by their nets (clk to ``wl_en``, ``wl_en`` to ``sae`` with the full ``sae`` load,
       ``sae`` to the amplifier's outputs, the outputs to ``dout`` with 20 fF), with ``wl_en`` to
       the wordline printed beside them.
     - model (``wlen_wl_*_ns`` against ``wlen_sae_*_ns`` at each fit supply).
   * - P2
     - With the stage runs on schematics and the access bench on extracted blocks, the check
       could not have reached 15%, and a block's later extraction could fail a met row.
     - serious
     - The stage decks simulate the netlists that the sign-off gives the bench, so the slice in
       them is the extracted one, and the planted fault sits on the stage-run side.
     - model at every corner. The stage table is to be printed again once the other blocks are
       drawn.
   * - P3
     - A command bench with no samples runs with mismatch off, so a loss rail under mismatch in
       the model bench would have been the nominal cell's.
     - serious
     - The loss rows are on their own bench with 2 samples at every corner, and model_access
       stays on the nominal run.
     - model_loss (it stops when its 256 cells show no spread).
   * - P4
     - The macro's LVS would compare against ideal elements, since the top netlist holds rail
       capacitors, well diodes and wire loads.
     - serious
     - ``scripts/gen_top.py`` writes a devices-only top netlist for LVS and a separate loads file
       for the whole-macro decks.
     - the macro's LVS in ``signoff/basram_macro.toml`` (3,492 devices).
   * - P5
     - The CI budgets did not add up: the 22 whole-macro runs are 372 of 497 run-minutes.
     - serious
     - The new benches and faults were measured before they were added, and a fault's rerun is
       kept under about 3 run-minutes a corner.
     - the CPU table in the README.
   * - D1
     - Clock to dout, wordline pulse, charge and pin hold of ctrl's schematic stood as the drawn
       macro's, which is slower and needs a longer hold.
     - serious
     - Each figure says that it holds ctrl's schematic.
     - macro bench at tt, open list.
