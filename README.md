# basram

basram is a 16-word by 16-bit 6T SRAM hard macro on SKY130 with a retention mode, for the
frame-statistics buffer of an image-sensor chip. Every circuit is hand-written SPICE on the kit's
nfet_01v8 and pfet_01v8, the sleep and wake sequencer is SystemVerilog, and the bitcell is sized by
a Monte Carlo sweep of read SNM, write margin and read disturb under the kit's mismatch models.
The macro runs from 1.5 to 1.95 V and 0 to 70 C on a 50 MHz clock. Every block is drawn in
Magic from the kit's device generators and assembled into one macro with its LEF, and every
bench that holds the slice, the row decoder or the data bits simulates its extraction (ctrl's and
the power switch's are not used in the benches yet).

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

Every figure below is from one whole `signoff run` of `.ci/run` on a clean clone of 1136294
(table in `build/signoff/basram/spec/table.md`), six simulations at once on 8 cores, unless the
row says otherwise. In that run the benches held the extractions of the slice, the row decoder,
the data bits and the power switch, with ctrl's schematic and the wires between blocks taken
from the macro's extraction. Every row passed except the two data-loss rows of the model at fs,
which gave no value with the power switch extracted (Layout below), and the planted fault that
rests on them could not be judged; the other five faults were caught. This revision simulates
the power switch's schematic again; on it the model and model_loss benches at every corner, the
hold bench at ff, the wake bench at ss, the standby bench at tt, the access bench at ff, the
pattern bench at tt and 1.5 V (0 errors), and the wpath and sense benches at fs (24.1 mV and
110.2, as in the full run) were run again with `signoff sim` (figures marked "this revision"),
and met every row. The clean-clone run of 5ca09e5, on the switch's schematic and this revision's
circuits, then met all 28 rows and caught all five faults (Simulation time below). Its worst
figures are those of this revision in the table, except read access (4.45 ns at ss),
latch_split (284.3 mV) and the 0.8 V hold stretch row (154.8 mV). Its other figures are not
copied into the tables.
"Extracted" means the drawn blocks, extracted with capacitance, inside the schematic netlists of
the blocks not yet drawn into the benches. "Schematic" means schematic transistors only. "m-4s"
is the mean less 4 sigma over 256 cells of one fixed-seed mismatch run, worst of two runs.

| row | specification's limit | worst figure | where | netlist | bench |
|---|---|---|---|---|---|
| pattern_typical, errors | 0 | 0 | tt, 1.5 V | extracted | pattern |
| pattern, errors | 0 | 0 at all ten points | every corner, 1.5 and 1.95 V | extracted | pattern |
| read access, clk to dout | 8 ns | 4.39 ns with ctrl's schematic, slower with ctrl drawn (below) | ss, 1.5 V, 0 C | extracted, ctrl's schematic | access |
| read SNM, m-4s | 45 mV | 124.7 mV | sf, 1.5 V | schematic | rsnm, 2 samples |
| read flips | 0 | 0, with a 6 ns read and the bitlines 115 to 127 mV above the rail | every corner | schematic | rsnm |
| write margin, m-4s | 150 mV | 270.2 mV | fs, 1.5 V, 70 C | schematic | wm, 2 samples |
| hold SNM on the retention rail, m-4s | 60 mV | 471.2 mV (468.7 mV this revision) | ff, 1.95 V, 70 C | extracted switch (schematic this revision) | hold, 2 samples |
| wake to first correct read | 6 clocks | 4 clocks, 0 errors | every corner | extracted | wake |
| standby current | 200 nA | 6.06 nA (7.74 nA this revision) | tt, 1.8 V, 27 C | extracted | standby |
| pattern at 1.4 V (stretch) | 0 errors | 0 | every corner | extracted | pattern |
| hold SNM at 0.8 V, m-4s (stretch) | 60 mV | 155.7 mV | sf | extracted switch | hold |
| model_access, real-number model from its stage runs against the extracted blocks on read access, ctrl's schematic on both sides | 15% | 2.14% (0.59% to 2.14%); 2.43% (0.87% to 2.43%) this revision | fs; sf this revision; each corner at its own supply | model against extracted | model |
| logic_bench, failures of the sequencer's bench around the model | 0 | 0 of 5,398 checks | no corner | RTL and model in Icarus | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | no corner | RTL and model in Icarus | logic |
| flow_routing, detailed-route violations of the sequencer | 0 | 0, and 0 in the kit's DRC deck | slow and fast | routed layout | flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 4.216 ns, 0.707 ns | ss_n40C_1v44, 5% derate | routed layout | flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 4.861 ns, 0.155 ns | ff_n40C_1v95, 5% derate | routed layout | flow |

The read access and model_access rows hold ctrl's schematic. The macro as drawn is slower, since
ctrl's drawn timing chains are 1.2 to 1.5 times slower than its schematic at tt, ss and ff. On its
whole extraction the slowest `dout` comes 3.12 ns after `clk` at tt, 1.8 V (`signoff sim
signoff/basram_macro.toml macro --corner tt`, extracted layout), where the access bench's supply
sweep gives 2.25 ns at the same corner and supply. At ss, 1.5 V, the 1.17 ns that ctrl's drawing
adds to clk to sae on its own bench brings the 4.39 ns above to an estimated 5.6 ns, within the
specification's 8 ns (datasheet, Clock to dout). The wordline pulse and the charges below, and the
setup and hold at the pins in the datasheet, also hold ctrl's schematic.

Own rows of the design, held in the same run:

| row | bound | worst figure | where | netlist | bench |
|---|---|---|---|---|---|
| march, errors (distinct word at every address) | 0 | 0 | tt, 1.5 V | extracted | march |
| sense_margin, bitline split over sense amplifier offset sigma | at least 4 | 110.2 | fs, 1.5 V, 70 C | extracted, schematic amplifiers for the offset | sense, 2 samples |
| write_path_failures | 0 | 0 | fs, 1.5 V, 70 C | extracted | wpath, 2 samples |
| write_path_bitline, bitline at the flip | 50 mV | 24.1 mV | fs, 1.5 V, 70 C | extracted | wpath, 2 samples |
| register_margin, last register output or write column decode to wl_en | at least 0.1 ns | 0.195 ns (0.193 ns this revision) | ff, 1.5 V, 70 C | extracted | access, 2 samples |
| latch_split, sense latch nodes at sae | at least 40 mV | 281.1 mV | fs, 1.5 V, 70 C | extracted | access, 2 samples |
| entry_write, word written at the entry edge | 0 errors | 0 | ss, 1.5 V, 0 C | extracted | entry |
| model_wake_rail, the model's flag of a periphery rail not settled when ready rises | 0 | 0 (ready rises 40 ns after periph_on) | every corner | model, with the rail from the schematic power switch and bit 0's blocks | model |
| model_loss_rail, power switch at the model's data-loss supply against the loss rail | at most 20 mV | no value at fs with the switch extracted; 3.6 mV this revision | sf, sample 2, this revision | schematic switch | model_loss, 2 samples |
| model_loss_supply, supply below which the model loses the words in retention | at most 1.5 V | no value at fs with the switch extracted; 0.894 V this revision | ss, sample 2, this revision | model, from schematic runs | model_loss, 2 samples |
| decide, sae to the low latch node (slice configuration) | at most 400 ps | 227.7 ps | ss, 1.5 V, 0 C | extracted | colslice, from `signoff run signoff/basram_colslice.toml` on the same layout |

Further figures, printed by the clean-clone run of 3f8ed54 on the schematics of the row decoder,
ctrl, the data bits and the power switch, and not updated from the later run:

| figure | budget | worst figure | where | netlist | bench |
|---|---|---|---|---|---|
| highest read or half-selected bitline over vdda at wordline rise | below the rsnm lift of 75 mV | 26.8 mV | fs, 1.5 V | extracted | pattern |
| peak supply current, through 1 ohm and 1 nH | | 9.46 mA | ff, 1.95 V | extracted | pattern |
| charge per read, per write | | 7.33 pC, 7.53 pC | fs, 1.95 V | extracted | pattern |
| peak supply current while the headers open | 5 mA | 2.76 mA | ff | extracted | wake |
| peak supply current in the first two clocks after wake | 5 mA | 2.99 mA | ff | extracted | wake |
| vddp within 2% of vdd after periph_on rises | 30 ns | 12.8 ns | ss | extracted | wake |
| wordline pulse, longest of the access bench | shorter than the rsnm read of 6 ns | 3.82 ns with ctrl's schematic, and ctrl's drawing stretches it (ctrl's own `wl_en` pulse at ss is 5.25 ns on its extraction, 3.62 ns on its schematic) | ss, 1.5 V | extracted | access, and ctrl for the drawn pulse |
| sae pulse | | 1.32 ns shortest | ff, 1.5 V, sample 2 | extracted | access |
| retention rail vdda | 0.85 to 1.5 V | 0.944 to 1.484 V | ss to ff | schematic | hold |
| loss rail on vdda, m-4s hold SNM reaches 0 | | 0.490 V highest | sf, sample 1 | schematic | model_loss |
| model's access stages at the corner's supply, wl_en to sae | | 2.08 of 4.12 ns | ss, 1.5 V | model, fitted on the extracted slice and schematic ctrl and rowdec | model |
| wl_en to the wordline against wl_en to sae | | 0.24 to 0.28 of it | every corner, 1.4 to 1.9 V | schematic ctrl and rowdec | model |

The stretch rows (pattern at 1.4 V, hold SNM at 0.8 V) are printed and gate nothing. The
crossings of the ranges (ff at 70 C and 1.5 V, ff at 0 C and 1.95 V, the skews at the other end
of temperature, res and cap against the process) are recorded in the design notes, Crossings.

## Setting up and running

The machine needs ngspice, Icarus Verilog, Magic, Netgen, KLayout with its Python module
(`$PYTHON_EXE`), OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, by default
`/opt/orfs/flow`), the SKY130 kit under `$PDK_ROOT` and the `signoff` command, and Debian's
`make` and `python3-venv`. Each of the
commands below makes its own Python environment in `build/venv` (numpy, pytest, matplotlib) on
first use.

```
make pattern    # the main job: checkerboard and its inverse on the whole macro at tt, 1.5 V
make test       # the tests: generated files, pytest, the sequencer's bench and reset test, the layout, then signoff run on every configuration
```

`signoff` is a tool that the project needs. It is the project's sign-off, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list
in `signoff/pending`, which CI prints on every run. `.ci/run` installs the Debian packages and
calls `make test`. `signoff/basram.toml` (kind models) holds every row of the specification on
the whole macro and its blocks. Each drawn block has a configuration of kind analog with its DRC,
LVS, extraction and one row of its own on the extracted block: `signoff/basram_colslice.toml`
(the slice and the array of 16 slices), `basram_rowdec.toml`, `basram_ctrl.toml`,
`basram_iobit.toml` (the data bit and the array of 16) and `basram_pswitch.toml`, and
`signoff/basram_macro.toml` holds the assembled macro's DRC, LVS, extraction and abstract, and two
words written and read back on its whole extraction at tt.

Other targets: `make layout` draws every block, the two arrays and the macro with its LEF into `build/layout/`,
`make bench BENCH=rsnm CORNER=ss` runs one bench at one corner, `make model CORNER=ss` fits the
real-number model at one corner, checks it against the extracted slice and runs the two data-loss samples, `make march`,
`make sequencer` runs the sequencer's bench around the model and its reset test in Icarus,
`make flow` takes the sequencer through the OpenROAD flow (about one CPU minute), the supply
sweeps `make sweep-pattern`, `sweep-access`, `sweep-rsnm` and `sweep-wm` run down to 1.3 V,
`make pin-timing` finds setup and hold at the pins, `make fault-a3` and
`make fault-wake-count` run the two planted copies whose benches are too long for CI (design
notes, Supply sweeps, Pin timing and Planted copies), `make crossings` runs each block's shortest bench at the
crossings of the ranges (about four CPU hours, outside CI, note Crossings), `make vmin` reruns the
bitcell's Monte Carlo sweep (about 160 CPU minutes) and rewrites `doc/vmin.rst`, and
`make generate` types out the generated netlists and decks again.

## Blocks

| cell | file | contents |
|---|---|---|
| basram_half | spice/basram_half.spice | one inverter of the cell and its access device: pull-up 0.42/0.5, pull-down 0.64/0.15, access 0.42/0.15 |
| basram_bitcell | spice/basram_bitcell.spice | two half cells cross-coupled |
| basram_colslice | spice/basram_colslice.spice, layout/basram_colslice.tcl | 16 cells, precharge and equalize, bitline keepers, PMOS read mux, NMOS write mux, cross-coupled write driver, latch sense amplifier |
| basram_rowdec | spice/basram_rowdec.spice, layout/basram_rowdec.tcl | static 3-to-8 NAND decoder, inverter-chain wordline drivers, wordline clamp on iso_n |
| basram_ctrl | spice/basram_ctrl.spice, layout/basram_ctrl.tcl and layout/basram_cells.tcl | clock buffer, master-slave input registers, ready latch, decoder replica, selects, write enable, sense delay chain, stop latch, precharge pulse |
| basram_iobit | spice/basram_iobit.spice, layout/basram_iobit.tcl | din register, dout latch set and reset by the sense amplifier, isolation gate on vdd |
| basram_pswitch | spice/basram_pswitch.spice, layout/basram_pswitch.tcl | soft-start periphery header, array header, diode-connected NMOS clamp |
| basram | spice/basram.spice, spice/basram_loads.spice | top netlist of devices only, the macro's LVS schematic, and the loads that the whole-macro decks add to it (wires between blocks, the rails' n-well junctions), both generated by scripts/gen_top.py |
| basram_seq | rtl/basram_seq.sv | sleep and wake sequencer, co-simulated through d_cosim with Icarus, placed and routed by `scripts/flow.sh` |
| basram_model | rtl/basram_model.sv | real-number model of the macro for the chip's simulations, around the real sequencer (design notes, Real-number model) |
| basram_slicearray | layout/basram_array.tcl, spice/basram_slicearray.spice | the 16 slices abutted as the macro places them, for DRC and LVS across their edges |
| basram_iobitarray | layout/basram_array.tcl, spice/basram_iobitarray.spice | the 16 data bits abutted as the macro places them |

The ports are those of the plan, with these differences. The sense amplifier gives both outputs
(sa_out and sa_outb), which set and reset the dout latch in iobit. iobit holds the din register,
so it also takes the buffered data clock dclk from ctrl and gives the registered data wd to the
slice. ctrl gives the registered row address (ra1 to ra3) to rowdec.

The sizes and their reasons are beside each device. The bitcell's sizes come from the Monte Carlo
sweep recorded in Bitcell Vmin sweep (`doc/vmin.rst`), which gives Vmin 1.35 V against the specification's limits for
the chosen cell ratio of 1.5.

An access lasts from the rising edge until a stop latch in ctrl, set six stages past the sense
delay chain, ends the wordline. The wordline pulse lasts about 2.5 to 3.7 ns at 1.5 V on ctrl's
schematic, and ctrl as drawn stretches it to about 5.3 ns at ss (design notes, Control block
layout). Precharge is then a pulse of eleven stages, and weak keepers hold the bitlines at vddp for
the rest of the cycle, so no precharge gate moves near the next wordline (design notes, Self-timed
read cycle). Precharge is also held on while `ready` is low, so the bitlines and the sense nodes
are restored after power-up and wake. A write drives its bitline low before the wordline rises,
because `wen` comes from the decoder replica, and `wsel`, which waits for `wl_en`, is driven hard
enough to be near the full supply when the wordline opens the cell (design notes, Write path
against a strong cell).

## Layout

![macro layout](doc/macro_layout.png)

The macro is assembled by `layout/basram.tcl` from the GDS of its drawn blocks, placed as the
floorplan plans them, with the wires between blocks in straight metal runs and every pin on the
lower edge (design notes, Macro layout). `make layout` writes `build/layout/basram.gds` and its
abstract `build/layout/basram.lef`. Every block is drawn in Magic by a script under `layout/`
that places the kit's device generators and paints the wiring with the shared procedures of
`layout/basram_lib.tcl`. The bitcell is drawn once and placed 16 times in the slice, the sense
amplifier's input pair and the write driver's pull-down pair are common centroids with dummy
poly, the row decoder's row cell sits at the bitcell's 4.00 um row pitch, the iobit at the
slice's 7.42 um pitch, and ctrl is laid out from its own schematic by a gate placer and channel
router (`layout/basram_cells.tcl`). Each block has its own design note.

| cell | size (um) | area (um2) | wiring extracted (fF) | devices in LVS |
|---|---|---|---|---|
| basram_bitcell | 3.71 x 4.00 | 14.84 | | |
| basram_colslice | 7.42 x 65.53 | 486.2 | 188.5 | 142 |
| basram_slicearray, 16 slices | 118.72 x 65.53 | 7,779.7 | 2,961.4 | 2,272 |
| basram_rowdec | 13.89 x 36.75 | 510.3 | 173.5 | 148 |
| basram_ctrl | 64.60 x 45.30 | 2,898.4 | 598.7 | 326 |
| basram_iobit | 7.42 x 16.66 | 123.6 | 43.9 | 46 |
| basram_iobitarray, 16 iobits | 118.72 x 16.66 | 1,977.9 | 690.9 | 736 |
| basram_pswitch | 24.00 x 65.53 | 1,572.7 | 313.5 | 22 after merging fingers |
| basram, the macro | 216.12 x 91.19 | 19,708 (outline) | 4,819 | 3,492 |

Areas and wiring are the figures of `signoff run` on each block's configuration
(`signoff/basram_colslice.toml`, `basram_rowdec.toml`, `basram_ctrl.toml`, `basram_iobit.toml`,
`basram_pswitch.toml`, `basram_macro.toml`) at this revision. Each configuration runs DRC in the kit's KLayout deck
and Magic's full rules (0 errors in every cell), LVS against the block's schematic (every cell
matches), capacitance extraction and one short row on the extracted block at tt, ss and ff:

| configuration | row | limit | schematic at ss | extracted at ss |
|---|---|---|---|---|
| basram_colslice | decide, sae to the low latch node | 400 ps | 139 ps | 227.7 ps |
| basram_rowdec | wordline, wl_en to the far end of wl0 | 887 ps | 504 ps | 690 ps |
| basram_ctrl | clk_to_sae, read | 3,478 ps | 3,095 ps | 4,261 ps, open |
| basram_iobit | read, sae to dout | 800 ps | 592 ps | 784 ps |
| basram_pswitch | retention_rail, vdda in retention | at least 800 mV | 945.6 mV | 945.8 mV |

The macro's outline is 216.12 x 91.19 um, 19,708 um2 for 256 bits, about 13,000 bits per mm2
(the blocks alone cover 14,739 um2). The kit's OpenRAM macro sky130_sram_1kbyte_1rw1r_32x256_8
holds 8,192 bits in 479.78 x 397.5 um (about 43,000 bits per mm2), with a dual-port foundry cell
and 32 times more bits to spread its periphery over. The macro's configuration
(`signoff/basram_macro.toml`) passes DRC in both decks, LVS against the devices-only
`spice/basram.spice` (3,492 devices, 45 pins) and the LEF check, and reads two words back on
its whole extraction (the macro bench below). The planted layout fault, the sense amplifier's
second input row drawn with its gates in the first row's order, fails LVS.

| pin | layer | place on the macro (um, origin at the bit array's lower left corner) |
|---|---|---|
| clk, ce, we | metal4 | lower edge y = -51.19, x = -56.2, -60.4, -57.6 |
| a0 to a3 | metal4 | lower edge, x = -55.5, -52.7, -50.6, -47.8 |
| ready | metal4 | lower edge, x = -46.4 |
| din0 to din15 | metal3 | lower edge, x = 1.87 + 7.42 i for bit i |
| dout0 to dout15 | metal2 | lower edge, x = 4.34 + 7.42 i for bit i |
| iso_n | metal4 | lower edge, x = -2.05 |
| periph_on, array_on | metal2 | lower edge, x = 120.72, 129.12 |
| vdd | metal3 | strap x = 139.72 to 142.72, y = -51.19 to 40.00 |
| vss | metal3 | strap x = 143.72 to 146.72, y = -51.19 to 32.00 |

The rowdec and iobit extractions are simulated in every bench that holds them, as the slice's
is. ctrl's extraction is not: its chains, sized on schematic loads, run 1.4 times slower on the
drawn wiring (clk to sae 4.26 against 3.10 ns at ss), so the whole-macro rows still run its
schematic. The power switch's extraction was simulated in the clean-clone run of 1136294, where
every row passed except the model's data-loss rows at fs, which gave no value: the clamp law that
the model fits on the drawn switch never falls to the loss rail at fs. The benches therefore
simulate the switch's schematic again. All three items stand on the open list.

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
| hold | pswitch in retention with the array, 256 half-cell pairs on that rail and at 0.8 V | snm_m4s_mv, snm_0v8_m4s_mv, vdda_ret_v, clamp_drop_v |
| standby | whole macro in retention, sequencer in d_cosim | idd_na |
| wake | whole macro, sequencer in d_cosim, retention, wake and 16 reads | clocks, errors, peak_ma, wake_peak_ma |
| entry | whole macro, sequencer in d_cosim, a write at the entry edge, retention and a second wake | errors, clocks |
| colslice | the drawn slice alone, a 0 and a 1 written and read (configuration basram_colslice) | decide_ps, errors |
| model | command: a control deck (ctrl and rowdec with the gates of 16 slices and 16 iobits on their outputs) and a read deck (the access circuit) at 1.4, 1.65 and 1.9 V, the power switch's wake from retention, the model in Icarus at the corner's supply, and the access deck at that supply | access_error_pct, access1_ and access0_ model_ns and extracted_ns, stage_*_ns, wlen_wl_*_ns, split_at_sae_*_mv, wake_clocks, vddp_late, vddp_settle_ns |
| model_loss | command, 2 mismatch samples: 256 half-cell pairs on four rails around the loss rail, the power switch in retention with the array from 0.4 to 1.95 V, the model in Icarus lowering vdd in retention, and the switch again at the model's data-loss supply | loss_vdda_v, loss_vdda_nominal_v, loss_supply_v, loss_rail_error_mv |
| logic | command: the sequencer's bench around the model and its reset test, in Icarus | failures, reset_unknowns, checks |
| flow | command: the sequencer through the OpenROAD flow on sky130hd, the kit's DRC deck on its GDS, and a timing session per corner | violations, setup and hold slack at the slow and fast corners |

Every deck sets TSTEP and TMAX, feeds its inputs through a series resistance with 0.2 ns edges
that change 0.5 ns after each rising edge, and loads dout with 20 fF. The pattern reads expect
complementary consecutive words, so every checked read moves dout. The benches that hold the
slice (pattern, march, access, sense, wpath, standby, wake, entry) simulate its extraction.

## Simulation time

The whole sign-off is dominated by the 22 whole-macro runs (15 pattern, march, 5 wake and entry),
each a single-thread ngspice transient of some 3,400 kit devices with the extracted slices. The
table gives the run-minutes of each bench in the clean-clone run of `.ci/run` of 3f8ed54 behind
the results above, six simulations at once on 8 cores, summed by `python3 scripts/run_minutes.py`
from the times of each run's deck and log. A run-minute is wall time of one single-thread run, so
it includes the slowing from the runs beside it. The command benches are timed from their header
file to their log, since `scripts/run_minutes.py` reads only the decks' runs. For its first 40
minutes one more single-thread simulation ran beside that `.ci/run` at the lowest priority (the
access and sense benches at the crossings of the ranges, 28 CPU minutes), so seven of the eight
cores were busy.

| bench | runs | run-minutes |
|---|---|---|
| pattern | 15 | 227.8 |
| wake | 5 | 51.5 |
| march | 1 | 15.3 |
| sense | 10 | 14.6 |
| wpath | 2 | 14.3 |
| rsnm | 10 | 13.3 |
| hold | 10 | 10.5 |
| model_loss (command, five corners, 2 samples) | 10 | 6.2 |
| model (command, five corners) | 5 | 6.0 |
| access | 15 | 5.6 |
| entry | 1 | 5.4 |
| wm | 10 | 2.0 |
| standby | 1 | 1.7 |
| flow (command) | 1 | 1.0 |
| logic (command) | 1 | under 0.1 |
| all | 97 | 375.1 |

| run | 185dc17 | 1b1eeab | 16b0c82 | 3f8ed54 | 1136294 | 6753306, slower machine | 5ca09e5, slower machine |
|---|---|---|---|---|---|---|---|
| spec check of `signoff/basram.toml`, six simulations at once | 5,443 s | 4,582 s | 4,198 s (70 min) | 3,988 s (66 min) | 4,226 s (70 min) | 6,255 s (104 min) | 5,629 s (94 min) |
| run-minutes of the spec check, summed | 497 | 439 | 407 | 375 | 404 | 544 | 517 |
| planted faults of `signoff/basram.toml`, all at once | 576 s (3 faults) | 794 s (5 faults) | 370 s (5 faults) | 354 s (5 faults) | 1,109 s (5 faults) | stopped after about 10 minutes | 634 s (5 faults) |
| `signoff/basram_colslice.toml`, DRC, LVS and extraction of the slice and the slice array, its row and its fault | under 1 minute | under 1 minute | under 1 minute | under 1 minute | under 1 minute | not reached | under 1 minute, beside the spec check |
| the configurations of rowdec, ctrl, iobit and pswitch, each | | | | | under 1 minute | not reached | under 1 minute, beside the spec check |
| `signoff/basram_macro.toml`, DRC, LVS, extraction and LEF of the macro, and its bench at tt | | | | | 842 s, of which 806 s the bench | not reached | bench 1,192 s, beside the spec check |
| `.ci/run`, whole, wall time | 6,056 s | 5,420 s | 4,599 s (77 min) | 4,371 s (73 min) | 6,230 s (104 min), failed | stopped at about 115 minutes, on course for about 140 | 6,299 s (105 min), exit 0 |
| `.ci/run`, CPU time of every process it started | 521 CPU minutes | 470 CPU minutes | 430 CPU minutes | 397 CPU minutes | not printed | not printed | 597 CPU minutes |

The last two columns were run on an 8-core AMD EPYC at 2.45 GHz, on which every run took about
1.45 times as long as on the machine of 1136294 (the macro bench alone 19 minutes against 806 s).
There the clean-clone run of 6753306, the circuits of 995dc64, ran the block and macro
configurations after the whole-macro sign-off and was stopped in its faults, on course for about
140 minutes, over CI's 120. Since 5ca09e5 those configurations run as one chain of
single-thread runs beside the sign-off, a seventh simulation on the 8 cores, and every tool that
the Makefile starts allocates on transparent huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`),
which made a pattern deck 9% faster with the same 4,958 printed values (design notes,
Whole-macro simulation time). The clean-clone run of 5ca09e5 took 105 minutes on the slower
machine and 597 CPU minutes. Every row of `signoff/basram.toml` passed (28 of 28, the
model's data-loss rows on the switch's schematic) and so did its five faults, and every
configuration ended SIGNOFF PASS except ctrl's, which stays OPEN on its own row.

The run of 1136294 held the extractions of the row decoder, the data bits and the power switch
in every bench, and the macro's configuration with its bench on the whole extraction (806 s at
the end of the run, alone). It failed on the model's data-loss rows at fs, so `make test` stopped
before printing its CPU time. Its planted faults took 1,109 s, because the clamp fault's hold runs
on the extracted switch took about 5 minutes each and the fault that rests on the failing row was
judged as well. For its last 30 minutes (the faults and the block configurations) up to six more
single-thread runs went beside it (the reruns of this revision on the switch's schematic), so its
104 minutes are not a measurement on a quiet machine. The spec check's run-minutes grew by 8%
over 3f8ed54, as the 4-cycle runs projected (design notes, Whole-macro simulation time).

The runs of 185dc17 to 16b0c82 had nothing else on the machine. A repeat of the clean-clone
`.ci/run` on cdfefdf, on the circuits of 16b0c82, took 4,942 s (spec check 4,462 s, faults 450 s,
460 CPU minutes) and also ended SIGNOFF PASS for both configurations, so the wall time moved by
about 7% between two runs of the same circuits. 3f8ed54 changed the write select drivers and the
column decode NORs in ctrl and the wordline instant of the whole-macro decks' bitline measures
(a behavioural source that only the measures read); its run-minutes are 8% below
16b0c82's, about the spread between two runs of the same circuits, and no integration setting
changed.

The faults of `signoff/basram.toml` are the bitcell's pull-up length on write_margin (wm at five
corners, 2 samples), the clamp's gate on hold_snm (hold at ff, 2 samples), the wake count on
logic_bench, the sense stage timed from the clock on model_access (model at five corners, 1.4 to
2.5 run-minutes a corner) and the clamp's gate on model_loss_supply (model_loss at five corners,
2 samples, 1.2 to 2.6 run-minutes a corner).

From 185dc17 to 1b1eeab the own rows were ordered so that march and the two wpath runs start
ahead of the short own runs, and the model bench was rebuilt and joined by model_loss; the spec
check ended 14 minutes sooner. In that run the clamp-gate fault took 13 minutes, two hold runs at
ff one after the other, each sweeping eight loss rails of 256 pairs. Since the model_loss bench
now takes the loss rail by the same definition, the hold bench stopped sweeping it in 16b0c82: its
printed figures are unchanged, a hold run takes about 1 instead of 2.3 to 3.4 minutes, the wake
runs start 10 minutes sooner, and the faults take 6 minutes. The 15 pattern runs that the
specification's rows name (five corners at 1.4, 1.5 and 1.95 V) still cost 233 run-minutes with
six at once (228 in the run of 3f8ed54). A run alone took 14 of the 25 minutes that it took with six at once in the first cut
(design notes, Whole-macro simulation time), so the pattern runs alone still come to about 155
CPU minutes, and with the five wake runs one whole sign-off stays above the 200 CPU minutes that
fit CI's limit on a 2-core machine (397 CPU minutes in the whole `.ci/run` of 3f8ed54), which is
on the open list. The looser step control that was tried (trtol=15, TMAX 1 ns) read one word wrong at tt,
1.5 V through an integration artifact, so every whole-macro deck keeps the default (design notes,
Whole-macro simulation time). The deck-side causes of rejected timepoints were not changed, and
the pattern deck keeps its 4,950 measures; only the instant that its bitline measures take is now
the highest wordline's rise in place of the addressed row's.

## Open items

`signoff/pending` lists what is not met, with its best figure and the attempts made: the CI time,
which stays above the 200 CPU minutes that fit CI's limit on a 2-core machine; ctrl's own row
(clk to sae at ss 4.26 ns on its extraction against 3.48 ns) and its extraction, which the
whole-macro benches do not use yet; the power switch's extraction, with which the model's
data-loss rows at fs give no value; and the planted a3 decoder copy, which patches only the
decoder's schematic that the benches no longer simulate. Design notes, one for each failure met along the way,
are in `doc/notes/`, the review of the plan and of the first cut, with the run that covers each
finding, is in `doc/design_review.rst`, and the reference manual of the macro is
`doc/datasheet.rst`.
