drc off
units internal
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram.gds"}]
set lef [expr {[info exists env(LAYOUT_LEF)] ? $env(LAYOUT_LEF) : "[file rootname $out].lef"}]
set blocks [file dirname $out]

source [file join [file dirname [info script]] basram_lib.tcl]

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# metal1 up to metal3 on one spot, one metal2 landing over both vias
proc stack {x y} {
    via1h $x $y
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    via2 $x $y
}

# the metal3 between via2 and via3 is widened to the minimum area of 0.24 um2
proc stack4 {x y} {
    stack $x $y
    via3 $x $y
    square metal3 $x $y 0.25
}

# a metal1 stub from x to a block's edge at edge, as wide as the line it continues
proc stub {x edge y half} {
    rect metal1 [expr {min($x - 0.16, $edge)}] [expr {$y - $half}] [expr {max($x + 0.16, $edge)}] [expr {$y + $half}]
}

proc column {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# blocks, read as their own gds files have them
gds readonly true
foreach block {slicearray iobitarray rowdec ctrl pswitch} {
    set path [file join $blocks basram_$block.gds]
    if {![file exists $path]} { error "no $path" }
    gds read $path
}
cellname create basram
load basram

# ctrl is drawn in macro coordinates and moves down and left, which opens a channel above it
# for the address and the supplies of rowdec and one right of it for its outputs
set shift_x -5.0
set shift_y -3.0
foreach {cell instance x y} [list \
    basram_slicearray slices 0 0 \
    basram_iobitarray iobits 0 -51.19 \
    basram_rowdec rowdec -14.05 0 \
    basram_ctrl ctrl $shift_x $shift_y \
    basram_pswitch pswitch 118.72 -33.53] {
    place $cell $x $y
    identify $instance
}

# control lines, each from its port on ctrl's right edge along a metal2 lane to the lines at x = 0
set edge [expr {-0.135 + $shift_x}]
foreach {name x port lines} {
    pre_n   -4.65 -44.935 {-3.68}
    dclk    -4.13 -44.305 {-37.19}
    rsel_n0 -4.13 -18.835 {-4.76}
    wsel1   -3.61 -34.590 {-16.045}
    wen     -3.09 -33.960 {-28.685}
    rsel_n1 -3.09 -16.945 {-4.26}
    wsel0   -2.57 -33.330 {-15.545}
    sae     -2.05 -29.550 {-24.045 -43.33}
} {
    set y [expr {$port + $shift_y}]
    rect metal3 [expr {$edge - 0.05}] [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    via2 $x $y
    set ends [lsort -real [concat $y $lines]]
    column metal2 $x [lindex $ends 0] [lindex $ends end] 0.13
    foreach line $lines {
        via1h $x $line
        stub $x 0 $line 0.115
    }
}

# vss column, the slice's rails at y = -20.71 and -26.93 down to the iobits' rail
column metal4 -0.5 -35.165 -20.51 0.15
foreach y {-20.71 -26.93 -34.965} {
    stack4 -0.5 $y
    stub -0.5 0 $y 0.15
}

# vddp column, from the channel above ctrl to the slice rails and the iobits' rail
column metal4 -1.25 -40.66 -1.5 0.15
via3 -1.25 -2.5
foreach y {-1.70 -7.59 -33.065 -40.46} {
    stack4 -1.25 $y
    stub -1.25 0 $y 0.15
}

# iso_n, from its pin up past rowdec to the header, with a branch to the iobits' line
column metal4 -2.05 -51.19 37.75 0.15
stack4 -2.05 -47.12
stub -2.05 0 -47.12 0.115
rect metal4 -5.25 37.45 -1.9 37.75
via3 -5.05 37.6
lane -5.05 36.7 37.6

# vss in the channel above ctrl, the slice's rail at y = -0.35 carried to rowdec's lane and ctrl's strap
stub -10.25 0 -0.35 0.15
lane -9.92 -0.35 0.1
stack -9.92 -0.35
rect metal2 -7.5 [expr {-0.2 + $shift_y}] -6.5 -0.19
via1h -7.0 -0.35

# vddp in the same channel, rowdec's lane and ctrl's strap to the vddp column
lane -9.29 -2.5 0.1
rect metal3 -9.455 -2.665 -1.05 -2.335
rect metal2 -6.2 [expr {-0.2 + $shift_y}] -5.2 -2.36
via2 -5.7 -2.5

# registered address, ctrl's top edge to the decoder's lanes at its lower edge, ra1 on the lowest track
foreach {port lane track} {-33.0 -13.70 -2.2 -46.3 -12.44 -1.5 -56.1 -11.18 -0.8} {
    set x [expr {$port + $shift_x}]
    column metal4 $x [expr {-0.2 + $shift_y}] [expr {$track + 0.15}] 0.165
    rect metal4 [expr {$x - 0.165}] [expr {$track - 0.15}] $lane [expr {$track + 0.15}]
    via3 $lane $track
    lane $lane $track 0.1
}

# wl_en, up the left side of rowdec and over to its port on the header
set x [expr {-28.1 + $shift_x}]
column metal4 $x [expr {-0.2 + $shift_y}] -2.95 0.165
via3 $x -2.95
lane $x -2.95 38.465
rect metal3 [expr {$x - 0.165}] 38.135 -8.485 38.465
lane -8.65 36.7 38.465

# vdd, the power switch's strap carried over the top to rowdec and down to the iobits' rail
rect metal3 139.72 -51.19 142.72 40.0
rect metal3 -3.015 39.0 142.72 40.0
lane -2.85 36.7 39.0
stub 118.72 141.6 -50.74 0.15
stack 141.22 -50.74

# vss strap right of the power switch, joined to its rail and to the iobits' rail
rect metal3 143.72 -51.19 146.72 32.0
stub 142.72 145.6 -32.73 0.2
stack 145.22 -32.73
stub 118.72 145.6 -34.965 0.15
stack 145.22 -34.965

# vdda rails of the array rows into the power switch's strap
# row 4 is left out because its landing would touch a metal2 plate of the switch, and the slices join the rows anyway
foreach row {0 1 2 3 5 6 7} {
    set y [expr {4 * $row + 3.79}]
    stub 118.72 119.57 $y 0.13
    stack 119.25 $y
}

# vddp rails of the periphery and the iobits into the switch's vddp strap, carried down past the iobits
rect metal3 118.72 -41.0 121.72 -33.53
foreach y {-7.59 -33.065 -40.46} {
    stub 118.72 119.57 $y 0.15
    stack 119.25 $y
}

# wd, sa and sab of each bit, straight down from the slice to its iobit
for {set bit 0} {$bit < 16} {incr bit} {
    set x [expr {7.42 * $bit}]
    rect metal2 [expr {$x + 0.2}] -34.6 [expr {$x + 0.46}] -33.4
    rect metal2 [expr {$x + 1.08}] -34.6 [expr {$x + 1.34}] -33.4
    rect metal3 [expr {$x + 6.485}] -34.6 [expr {$x + 6.815}] -33.45
}

# switch enables down to the lower edge on the metal2 of their gate lines
foreach x {120.72 129.12} { rect metal2 [expr {$x - 0.16}] -51.19 [expr {$x + 0.16}] -33.41 }

# ctrl's pins down to the lower edge
set pins {}
foreach {name x} {clk -51.2 ce -55.4 we -52.6 a0 -50.5 a1 -47.7 a2 -45.6 a3 -42.8 ready -41.4} {
    set x [expr {$x + $shift_x}]
    column metal4 $x -51.19 [expr {-45.1 + $shift_y}] 0.165
    dict set pins $name [list metal4 $x]
}
for {set bit 0} {$bit < 16} {incr bit} {
    dict set pins din$bit [list metal3 [expr {7.42 * $bit + 1.87}]]
    dict set pins dout$bit [list metal2 [expr {7.42 * $bit + 4.34}]]
}
dict set pins iso_n {metal4 -2.05}
dict set pins periph_on {metal2 120.72}
dict set pins array_on {metal2 129.12}

# pins, in the order of the schematic
set order [list clk ce we a0 a1 a2 a3]
for {set bit 0} {$bit < 16} {incr bit} { lappend order din$bit }
for {set bit 0} {$bit < 16} {incr bit} { lappend order dout$bit }
lappend order ready iso_n periph_on array_on vdd vss

set index 0
foreach name $order {
    incr index
    switch $name {
        vdd { tag vdd metal3 141.22 -45.0; set class inout; set use power }
        vss { tag vss metal3 145.22 -45.0; set class inout; set use ground }
        default {
            lassign [dict get $pins $name] layer x
            tag $name $layer $x [expr {-51.19 + ($layer eq "metal3" ? 0.165 : 0.1)}]
            set class [expr {[regexp {^dout\d+$} $name] ? "output" : "input"}]
            set use signal
        }
    }
    findlabel $name
    port make $index
    port class $class
    port use $use
}

select top cell
puts "basram [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um, lower left [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}]"
gds write $out
lef write $lef
quit -noprompt
