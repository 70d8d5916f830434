Bitcell design notes
====================

Write margin lost to a minimum pull-up
--------------------------------------

The first sizing of the half cell used a minimum pull-up (0.42/0.15) beside a 1.0/0.15 pull-down
and a 0.42/0.15 access device. At fs, 70 C and 1.5 V its write margin came out at 97 mV mean less
4 sigma (mean 309 mV, sigma 53 mV, 256 cells, one seed), below the specification's 150 mV. The
fast pull-up holds the 1 node against the access device, and the access device's own threshold
mismatch (about 55 mV at minimum size) sets most of the spread.

Lengthening the pull-up weakens it without touching read stability, which rests on the pull-down
and the access device. In the same run the margin rose to 203 mV at 0.3 um and to 252 mV at
0.5 um. A wider access device with a matching pull-down (0.6/0.15 and 1.4/0.15, pull-up 0.42/0.3)
reached 342 mV, because the spread fell to 32 mV, but it costs cell width. The candidates of the
Vmin sweep (Bitcell Vmin sweep, section Candidates) all keep a long pull-up for this reason.

Butterfly sweep slowed by .nodeset
----------------------------------

With .nodeset lines for the storage nodes of the read-disturb cells, the butterfly DC sweep in the
same deck ran about eight times slower, because ngspice applies the node sets again at every sweep
point. The rsnm bench therefore sets the cell states with .ic only, which acts on the transient
alone, and its post script fails any cell whose nodes start less than half the rail apart.

Memory of the 256-cell decks
----------------------------

An rsnm run holds about 3.6 GB. One run at sf was ended by the kernel's out-of-memory killer while
other simulations shared the machine. Both cell benches now save only the vectors that they write,
which did not lower the footprint measurably, so most of it belongs to the 4,400 device instances
themselves. Runs of rsnm must be scheduled with that memory in mind. A wm run has about a third
of the devices.
