# basram

basram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 with a retention mode, for the
frame-statistics buffer of an image-sensor chip. Every circuit is hand-written SPICE on the kit's
nfet_01v8 and pfet_01v8, the sleep and wake sequencer is SystemVerilog, and the bitcell is sized by
a Monte Carlo sweep of read SNM, write margin and read disturb under the kit's mismatch models.
The macro runs from 1.5 to 1.95 V and 0 to 70 C on a 50 MHz clock. The column slice is drawn in
Magic from the kit's device generators, and every bench that holds it simulates its extraction.

The 256 cells are placed as 8 rows of 32 columns. Word w sits on row w[3:1], and its bit b in
column 2b + w[0], so each output bit has one column slice of two columns, with one sense amplifier
and one write driver.

```
 clk ce we addr din                      sleep rst_n
   |   |  |   |   |                         |    |
 +-v---v--v---v---v--+   ready, iso_n +-----v----v------+
 | ctrl (vddp)       |<---------------| basram_seq (SV) |---> ready
 | input registers,  |                +--+---------+----+
 | pre_n wl_en sae   |                   |periph_on|array_on
 +--+------+------+--+            +------v---------v----------+
    |ra3:1 |pre,sel,wen,sae       | pswitch (vdd)             |
 +--v----+ |  +-----------------+ | header vdd->vddp, soft    |
 | rowdec| +->| 16 x colslice   | | header vdd->vdda          |
 | 3->8, |wl  | 8x2 cells, pre, | | NMOS diode clamp vdd->vdda|
 | WL drv|--->| keepers, mux,   | +---------------------------+
 +-------+    | WD, SA (drawn)  |
              +--------+--------+
                       | sa_out, sa_outb [15:0]
              +--------v--------+
              | 16 x iobit      |---> dout[15:0] (0 while isolated)
              | din reg, dout   |
              | latch, iso gate |
              +-----------------+
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads, from one whole
`signoff run` of `.ci/run` on a clean clone (table in `build/signoff/basram/spec/table.md`). None is from an extracted layout yet, since the
column slice is not drawn. "m-4s" is the mean less 4 sigma over 256 cells of one fixed-seed
mismatch run, worst of two runs.

| row | specification's limit | worst figure | where | run |
|---|---|---|---|---|
| pattern_typical, errors | 0 | 0 | tt, 1.5 V | `make pattern` |
| read access, clk to dout | 8 ns | 3.80 ns | ss, 1.5 V, 0 C | access, every corner |
| read SNM, m-4s | 45 mV | 124.7 mV | sf, 1.5 V | rsnm, every corner, 2 samples |
| read flips | 0 | 0 | every corner | rsnm |
| write margin, m-4s | 150 mV | 270.2 mV | fs, 1.5 V, 70 C | wm, every corner, 2 samples |
| hold SNM on the retention rail, m-4s | 60 mV | 468.7 mV | ff, 1.95 V, 70 C | hold, 2 samples |
| wake to first correct read | 6 clocks | 4 clocks, 0 errors | every corner | wake |
| standby current | 200 nA | 8.2 nA | tt, 1.8 V, 27 C | standby |

Own rows and budgets of the design:

| figure | bound | worst figure | where | run |
|---|---|---|---|---|
| march errors (distinct word at every address) | 0 | 0 | tt, 1.5 V | march |
| bitline split over sense amplifier offset sigma | at least 4 | 167.7 (offset sigma 8.9 mV) | fs, 1.5 V | sense, 2 samples |
| write path: cells not written | 0 | 0 | fs, 1.5 V, 70 C | wpath, 256 cells, 2 samples |
| write path: bitline at the flip | 50 mV | 33.0 mV | fs, 1.5 V, 70 C | wpath |
| retention rail vdda | 0.85 to 1.5 V | 0.944 to 1.484 V | ss to ff | hold, runs of `signoff sim` at each corner |
| data loss on vdda, m-4s hold SNM reaches 0 | | 0.43 V | sf | hold, runs of `signoff sim` at each corner |
| peak supply current while the headers open | 5 mA (budget) | 2.08 mA | ff | wake |
| peak supply current in the first two clocks after wake | | 8.6 mA, from the first precharge of all 64 bitlines (an ordinary read peaked at 6.9 mA in a run of `signoff sim` at ff) | ff | wake |
| vddp within 2% of vdd after periph_on rises | 30 ns (budget) | 11.4 ns | ss | wake, a run of `signoff sim` |
| hold SNM at 0.8 V, m-4s (stretch) | 60 mV | 154.8 mV | sf | hold |
| pattern at 1.4 V (stretch) | 0 errors | 0 | every corner | pattern |

The corners of every run and the whole table of rows are printed by `signoff run` in
`build/signoff/basram/spec/table.md`. The stretch rows (pattern at 1.4 V, hold SNM at 0.8 V) are
printed there too and gate nothing.

## Setting up and running

The machine needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` and the `signoff` command, and Debian's `make` and `python3-venv`. Each of the
commands below makes its own Python environment in `build/venv` (numpy, pytest, matplotlib) on
first use.

```
make pattern    # the main job: checkerboard and its inverse on the whole macro at tt, 1.5 V
make test       # the tests: generated files, pytest, the sequencer's test, the layout, then signoff run on every configuration
```

`signoff` is a tool that the project needs. It is the project's sign-off, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list
in `signoff/pending`, which CI prints on every run. `.ci/run` installs the Debian packages and
calls `make test`. There are two configurations: `signoff/basram.toml` (kind models) holds every
row of the specification on the whole macro and its blocks, and `signoff/basram_colslice.toml`
(kind analog) holds the drawn slice's DRC, LVS, extraction and its own row.

Other targets: `make layout` draws the slice into `build/layout/basram_colslice.gds`,
`make bench BENCH=rsnm CORNER=ss` runs one bench at one corner, `make march`, `make sequencer`
runs the sequencer's own Icarus test, `make crossings` runs each block's shortest bench at the
crossings of the ranges (about four CPU hours, outside CI, note Crossings), `make vmin` reruns the
bitcell's Monte Carlo sweep (about 160 CPU minutes) and rewrites `doc/vmin.rst`, and
`make generate` types out the generated netlists and decks again.

## Blocks

| cell | file | contents |
|---|---|---|
| basram_half | spice/basram_half.spice | one inverter of the cell and its access device: pull-up 0.42/0.5, pull-down 0.64/0.15, access 0.42/0.15 |
| basram_bitcell | spice/basram_bitcell.spice | two half cells cross-coupled |
| basram_colslice | spice/basram_colslice.spice, layout/basram_colslice.tcl | 16 cells, precharge and equalize, bitline keepers, PMOS read mux, NMOS write mux, cross-coupled write driver, latch sense amplifier |
| basram_rowdec | spice/basram_rowdec.spice | static 3-to-8 NAND decoder, inverter-chain wordline drivers, wordline clamp on iso_n |
| basram_ctrl | spice/basram_ctrl.spice | clock buffer, master-slave input registers, ready latch, decoder replica, selects, write enable, sense delay chain, stop latch, precharge pulse |
| basram_iobit | spice/basram_iobit.spice | din register, dout latch set and reset by the sense amplifier, isolation gate on vdd |
| basram_pswitch | spice/basram_pswitch.spice | soft-start periphery header, array header, diode-connected NMOS clamp |
| basram | spice/basram.spice | top netlist with estimated wire loads and the rails' n-well junctions, generated by scripts/gen_top.py |
| basram_seq | rtl/basram_seq.sv | sleep and wake sequencer, co-simulated through d_cosim with Icarus |

The ports are those of the plan, with these differences. The sense amplifier gives both outputs
(sa_out and sa_outb), which set and reset the dout latch in iobit. iobit holds the din register,
so it also takes the buffered data clock dclk from ctrl and gives the registered data wd to the
slice. ctrl gives the registered row address (ra1 to ra3) to rowdec.

The sizes and their reasons are beside each device. The bitcell's sizes come from the Monte Carlo
sweep recorded in Bitcell Vmin sweep (`doc/vmin.rst`), which gives Vmin 1.35 V against the specification's limits for
the chosen cell ratio of 1.5.

An access lasts from the rising edge until a stop latch in ctrl, set six stages past the sense
delay chain, ends the wordline about 2.5 to 3.7 ns later at 1.5 V. Precharge is then a pulse of
eleven stages, and weak keepers hold the bitlines at vddp for the rest of the cycle, so no
precharge gate moves near the next wordline (design notes, Self-timed read cycle).

## Layout

![column slice](doc/colslice_layout.png)

The column slice is drawn by `layout/basram_colslice.tcl`, a Magic script that places the kit's
device generators and paints the wiring. The bitcell is drawn once and placed 16 times, and the
sense amplifier's input pair and the write driver's pull-down pair are drawn as common centroids
with dummy poly (design notes, Column slice layout).

| cell | size (um) | area (um2) |
|---|---|---|
| basram_bitcell | 3.71 x 4.00 | 14.84 |
| basram_colslice | 7.42 x 65.53 | 486.2 |

The slice is two cells wide, and 16 slices abut side by side into an array about 119 um wide.
Its configuration passes DRC in the kit's KLayout deck and Magic's full rules, matches
`spice/basram_colslice.spice` in LVS (142 devices), and extracts 189 fF of wiring
(`signoff run signoff/basram_colslice.toml` in the clean-clone run). The planted layout fault,
the sense amplifier's second input row drawn with its gates in the first row's order, fails LVS.

## Sequencer

| edge | entry (sleep sampled 1) | wake (sleep sampled 0) |
|---|---|---|
| 0 | ready 0, the access registered at this edge completes | array_on 1, periph_on 1 |
| 1 | iso_n 0 | count |
| 2 | periph_on 0 | iso_n 1, ready 1 |
| 3 | array_on 0, retention | first read registered |
| 4 | | first read captured |

All four outputs are active high, so the all-zero vector is retention, which is also the reset
state. In retention the clamp holds vdda at vdd less its gate-source voltage at the array leakage.
The wake bench starts in retention and reads all 16 words after the wake. The entry bench writes
a word at the edge that samples sleep high, the first access after a wake, and reads it back
after retention and a second wake.

## Benches

| bench | circuit | figures |
|---|---|---|
| pattern | whole macro, checkerboard and its inverse, 66 clocks | errors, split_min_mv, bl_over_mv, peak_ma, charge_read_pc, charge_write_pc |
| march | whole macro, a distinct word at every address and its inverse | the same |
| access | one slice with rowdec, ctrl and one iobit, the rest of the array as loads, fed through pswitch from 1 ohm and 1 nH | tcq_ns, wl_pulse_ns, sae_pulse_ns, reg_margin_ns, latch_split_mv, supply_peak_ma |
| rsnm | 256 half-cell pairs in read condition, then 256 cells read with their bitlines 75 mV above the rail | snm_m4s_mv, flips, read_pulse_ns |
| wm | 256 cells, bitline lowered with the wordline on | wm_m4s_mv |
| sense | 32 sense amplifiers and the weakest cell's split under mismatch | split_over_offset |
| wpath | 256 cells written through ctrl, rowdec, driver and mux under mismatch | write_failures, bl_flip_worst_mv |
| hold | pswitch in retention with the array, 256 half-cell pairs on that rail and at 0.8 V, rail swept down | snm_m4s_mv, snm_0v8_m4s_mv, loss_vdda_v |
| standby | whole macro in retention, sequencer in d_cosim | idd_na |
| wake | whole macro, sequencer in d_cosim, retention, wake and 16 reads | clocks, errors, peak_ma, wake_peak_ma |
| entry | whole macro, sequencer in d_cosim, a write at the entry edge, retention and a second wake | errors, clocks |
| colslice | the drawn slice alone, a 0 and a 1 written and read (configuration basram_colslice) | decide_ps, errors |

Every deck sets TSTEP and TMAX, feeds its inputs through a series resistance with 0.2 ns edges
that change 0.5 ns after each rising edge, and loads dout with 20 fF. The pattern reads expect
complementary consecutive words, so every checked read moves dout. The benches that hold the
slice (pattern, march, access, sense, wpath, standby, wake, entry) simulate its extraction.

## Simulation time

A 4-cycle run of the whole macro was measured before the long benches were written (tt and ss at
1.5 V, single thread, with the options `klu bypass=1` that the configuration sets).

| run | CPU s | netlist expansion s | transient s |
|---|---|---|---|
| 4 cycles, tt, 1.5 V, gates with size parameters | 124 | 74 | 50 |
| 4 cycles, tt, 1.5 V, gates at fixed sizes | 61 | 11 | 49 |
| 4 cycles, ss, 1.5 V, 0 C, fixed sizes | 60 | 11 | 47 |
| 66-cycle pattern, tt, 1.5 V, fixed sizes, TMAX 0.2 ns | 855 | not split | not split |

The pattern run took 14 CPU minutes at first and 11 to 14 minutes in the final sign-off run, over
the plan's 8. The transient costs about 50 ms a timepoint for some 3,400 kit devices, and the
4-cycle runs took about 11 timepoints a nanosecond. KLU and device bypass cut the transient of a 2,600-device stand-in to about a third
of ngspice's default, and a TMAX of 0.5 ns, which the whole-macro decks now use, saved about 15%
more (design notes, Whole-macro simulation time). Parameterised gate subcircuits in ctrl and
iobit cost about a minute of netlist expansion in every whole-macro run, so they were rewritten at
fixed sizes. A whole-macro or mismatch run holds about 3 GB, so `make test` runs at most six
simulations at once.

| run | wall time |
|---|---|
| `make test` inside `.ci/run` on a clean clone, 8 cores, six simulations at once | 61 min (3,687 s) |
| of which `signoff run`, its spec check | 59 min (3,516 s) |
| of which the planted fault, read_snm rerun at five corners | 2.6 min |

That run ended SIGNOFF OPEN, with every failing row on the open list. It is over the 30 minutes
that CI aims at, because of the 21 whole-macro runs. On a machine with 2 cores the same run
would take about three hours, over CI's limit, which is on the open list.

## Open items

`signoff/pending` lists every row that is not met and every part that is not built yet: the
real-number model and its row, the sequencer's own bench, reset test and flow rows, the drawn
slice and its configuration of kind analog, and the planted faults that come with those parts.
Design notes, one for each failure met along the way, are in `doc/notes/`, and the review of the
plan with the run that covers each finding is in `doc/design_review.rst`.
