Design review
=============

The plan was reviewed before any circuit existed, by reading it and working cases by hand against
the specification and the kit. A second reading of the plan added three cases (R11 to R13), and a
review of the first cut of the macro added R14 to R21. The
table keeps each finding with its failing case, the fix and the run that covers it. Where the run
is not built yet, the item is on the open list in ``signoff/pending``.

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
       and hold at the pins (at most 0.147 ns and 0.078 ns at 1.5 V, design notes, Setup and hold
       at the pins).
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
       wen raised ahead of the wordline, from the decoder replica since the slice was drawn.
     - wpath, 256 cells under mismatch written through the real ctrl, rowdec, driver and the
       extracted slice.
   * - R9
     - The checkerboard can't see an address line or a data lane, since every bit of a word is
       equal and words w, w^4 and w^8 hold the same data.
     - moderate
     - An own bench with a distinct word at every address, each bit at both polarities.
     - march at tt. ``make fault-a3`` runs a copy of the decoder with a3 tied low, which reads
       123 wrong bits in march and none in the checkerboard (design notes, Planted copies).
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
     - hold (loss_vdda_v, clamp_drop_v), and the model bench, which fits the clamp drop against
       the supply and finds the loss rail at every corner (design notes, Real-number model).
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
     - The wordline now ends from the sense timing (R17), 2.5 to 3.7 ns at 1.5 V, and the rsnm read pulse
       is 6 ns.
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
