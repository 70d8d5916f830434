drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram_iobit.gds"}]

source [file join [file dirname [info script]] basram_lib.tcl]

# fingers on shared contacts from the contact at x, each given as {w l shift}, with the diffusion
# edge that faces the gate lines at edge
proc fingers {type x edge side specs} {
    set gates {}
    foreach spec $specs {
        lassign $spec w l shift
        if {$shift eq ""} { set shift 0 }
        set gx [expr {$x + $shift + $l / 2.0 + 0.145}]
        lappend ::fets [device $type $w $l topc 0 botc 0] $gx [mirror [expr {$edge + $side * $w / 2.0}]]
        lappend gates $gx
        set x [expr {$gx + $l / 2.0 + 0.145}]
    }
    return $gates
}

# the core is drawn with the latch row above the register and placed upside down, so its devices
# are placed at mirrored heights
set flip 0
proc mirror {y} { return [expr {$::flip ? $::axis - $y : $y}] }
proc mirror_core {y} { return [expr {$::axis - $y}] }

# via1 on a source or drain contact, both metals running vertically
proc via1v {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc wire {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc column {x l y1 y2} { rect poly [expr {$x - $l / 2.0}] $y1 [expr {$x + $l / 2.0}] $y2 }

# two gate contacts of one net at the same level on adjacent fingers
proc bridge {x1 x2 y} {
    rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    line $x1 $x2 $y
}

# a source or drain contact taken to its rail
proc supply {x from rail} { pad $x $from $rail }

set width 7.42
set fets {}

# heights of the rails and rows
set vdd 0.45
set output_p [expr {$vdd + 2.3}]
set output_n [expr {$output_p + 1.595}]
set vss_low [expr {$output_n + 1.45}]
set register_n [expr {$vss_low + 0.95}]
set register_p [expr {$register_n + 3.095}]
set vddp [expr {$register_p + 1.45}]
set latch_p [expr {$register_p + 2.5}]
set latch_n [expr {$latch_p + 2.595}]
set vss_high [expr {$latch_n + 1.29}]
set top [expr {$vss_high + 0.435}]
set axis [expr {$vss_low + $vss_high}]

# core between the vss rails, the register below the latch row as drawn
load basram_iobit_core
box values 0 0 0 0
set flip 1

# din register
foreach y [list $vss_low $vddp $vss_high] { rail $y }
for {set level 1} {$level <= 6} {incr level} { set L$level [expr {$register_n + 0.275 + ($level - 1) * 0.5}] }

# where the pfet width changes, the wider diffusion would end on the narrower gate, so those
# fingers stand 0.08 um further apart and share an offset contact
set pfet_fingers {{0.6 1} {0.6 0.15} {0.42 0.15 0.08} {0.42 0.15} {0.42 0.15} {0.6 0.15 0.08} {0.42 0.15 0.08} {0.42 0.15} {0.42 0.15}}
set nfet_fingers {}
foreach spec $pfet_fingers { lappend nfet_fingers [lreplace $spec 0 0 0.42] }
set columns [fingers pfet 0.6 $register_p 1 $pfet_fingers]
fingers nfet 0.6 $register_n -1 $nfet_fingers
lassign $columns din din_b tm fm_en fm_a im ts fs_en fs_a
lassign [fingers pfet 6.21 $register_p 1 {{1 0.15}}] is
fingers nfet 6.21 $register_n -1 {{0.5 0.15}}

foreach {x l level} [list $din 1 $L1 $din_b 0.15 $L2 $fm_a 0.15 $L5 $im 0.15 $L2 $fs_a 0.15 $L2 $is 0.15 $L4] {
    column $x $l $register_n $register_p
    gate $x $register_n $level $l
}

# the enables of the pass gate and the clocked inverters cross between the nfet and the pfet,
# so each of those gates is cut in two
foreach {x nlevel plevel} [list $tm $L1 $L4 $fm_en $L4 $L6 $ts $L3 $L6 $fs_en $L1 $L3] {
    gate $x $register_n $nlevel 0.15
    gate $x $register_p $plevel 0.15
}
bridge $tm $fm_en $L4
bridge $ts $fs_en $L3

# gate lines
line $din 1.87 $L1
line $tm 5.9 $L1
line 0.6 $din_b $L2
line 2.85 $im $L2
line $fs_a 6.65 $L2
line 0 $width $L3
line $tm 3.51 $L4
line 4.77 $is $L4
line $fm_a 4.29 $L5
line $fm_en 5.9 $L6

# drains joined across the gate lines
foreach x {0.6 2.37 2.85 4.29 4.77 6.65} {
    via1v $x [expr {$register_n - 0.16}]
    via1v $x [expr {$register_p + 0.16}]
    wire $x [expr {$register_n - 0.16}] [expr {$register_p + 0.16}]
}
foreach {x y} [list 0.6 $L2 2.85 $L2 6.65 $L2 4.77 $L4 4.29 $L5] { via1h $x $y }

foreach x {1.89 3.77 5.65} {
    supply $x [expr {$register_n - 0.21}] $vss_low
    supply $x [expr {$register_p + 0.21}] $vddp
}
supply 6.21 [expr {$register_n - 0.25}] $vss_low
supply 6.21 [expr {$register_p + 0.5}] $vddp

# din from the lower edge, wd to the upper edge
drop 1.87 $L1
via2 6.65 $L5

# clocks from the latch row on metal2 across the vddp rail
set dckb_bar [expr {$register_p + 0.7}]
set dclk_bar [expr {$register_p + 1.15}]
set dckd_bar [expr {$register_p + 1.6}]
wire 3.51 $L4 $dckd_bar
via1h 3.51 $L4
bar 3.51 5.5 $dckd_bar
wire 5.3 $L3 $dclk_bar
via1h 5.3 $L3
bar 5.3 5.94 $dclk_bar
wire 5.9 $L1 $dckb_bar
via1h 5.9 $L1
via1h 5.9 $L6
bar 5.9 6.38 $dckb_bar

# dout latch and local clock phases
for {set level 1} {$level <= 5} {incr level} { set N$level [expr {$latch_n - 0.275 - ($level - 1) * 0.5}] }
set nand_n {{0.84 0.15} {0.84 0.15} {0.84 0.15} {0.84 0.15}}
set nand_p {{0.6 0.15} {0.6 0.15} {0.6 0.15} {0.6 0.15}}
lassign [fingers pfet 0.75 $latch_p -1 $nand_p] s1 s2 s3 s4
fingers nfet 0.75 $latch_n 1 $nand_n
lassign [fingers pfet 3.1 $latch_p -1 $nand_p] s5 s6 s7 s8
fingers nfet 3.1 $latch_n 1 $nand_n
lassign [fingers pfet 5.5 $latch_p -1 {{0.6 0.15} {0.6 0.15}}] ck2 ck1
fingers nfet 5.5 $latch_n 1 {{0.42 0.15} {0.42 0.15}}
foreach {x level} [list $s1 $N1 $s2 $N2 $s3 $N2 $s4 $N5 $s5 $N3 $s6 $N5 $s7 $N1 $s8 $N4 $ck2 $N1 $ck1 $N5] {
    column $x 0.15 $latch_p $latch_n
    gate $x $latch_n $level 0.15
}
bridge $s2 $s3 $N2

line 0 $width $N2
line 0.25 $s1 $N1
line 3.1 $s7 $N1
line $ck2 6.38 $N1
line 0.75 $s5 $N3
line 2.51 $s8 $N4
line 1.21 $s4 $N5
line $s6 4.86 $N5

# each nand has its nfet output one contact away from its pfet output
foreach {from to} {0.75 1.19 2.51 2.07 3.1 3.54 4.86 4.42} {
    via1v $from [expr {$latch_n + 0.16}]
    wire $from [expr {$latch_p - 0.16}] [expr {$latch_n + 0.16}]
    bar $from $to [expr {$latch_p - 0.16}]
    via1v $to [expr {$latch_p - 0.16}]
}
foreach {x y} [list 0.75 $N3 2.51 $N4 3.1 $N1 4.86 $N5 6.38 $N1 5.94 $N5] { via1h $x $y }

# clock phases to the register
foreach {x bottom} [list 5.5 $dckd_bar 6.38 $dckb_bar] {
    via1v $x [expr {$latch_n + 0.16}]
    via1v $x [expr {$latch_p - 0.16}]
    wire $x $bottom [expr {$latch_n + 0.16}]
}
line 5.94 $ck1 $N5
wire 5.94 $dclk_bar $N5

# sense amplifier outputs and q, taken to lanes
drop 0.25 $N1
drop 1.21 $N5
via2 3.1 $N2

foreach x {0.75 1.63 2.51 3.1 3.98 4.86 5.94} { supply $x [expr {$latch_p - 0.3}] $vddp }
foreach x {1.63 3.98} { supply $x [expr {$latch_n + 0.42}] $vss_high }
supply 5.94 [expr {$latch_n + 0.21}] $vss_high

# both vss rails on one lane
drop 4.95 $vss_low
drop 4.95 $vss_high
lane 4.95 $vss_low $vss_high

# wells and taps
rect nwell 0 [expr {$register_p - 0.31}] $width [expr {$latch_p + 0.31}]
foreach x {0.6 6.8} {
    welltap n $x $vddp
    welltap p $x $vss_low
    welltap p $x $vss_high
}

set flip 0
load basram_iobit
box values 0 0 0 0
rail $vdd

# output stage on vdd: the isolation nand, then the driver
set iso_n [expr {$output_p + 1.32}]
set q_level [expr {$output_p + 0.82}]
set drive_level [expr {$output_p + 0.32}]
lassign [fingers pfet 2.3 $output_p -1 {{0.6 0.15} {0.6 0.15}}] q_gate iso_gate
fingers nfet 2.3 $output_n 1 {{0.84 0.15} {0.84 0.15}}
lassign [fingers pfet 3.9 $output_p -1 {{2 0.15}}] driver_gate
fingers nfet 3.9 $output_n 1 {{1 0.15}}
foreach x [list $q_gate $iso_gate $driver_gate] { column $x 0.15 $output_p $output_n }
gate $q_gate $output_n $q_level 0.15
gate $iso_gate $output_n $iso_n 0.15
gate $driver_gate $output_n $drive_level 0.15

line 0 $width $iso_n
line $q_gate 3.1 $q_level
line 2.3 $driver_gate $drive_level

# nand output from its nfet drain to its pfet drain, one contact along
via1v 2.3 [expr {$output_n + 0.16}]
wire 2.3 [expr {$output_p - 0.16}] [expr {$output_n + 0.16}]
bar 2.3 2.74 [expr {$output_p - 0.16}]
via1v 2.74 [expr {$output_p - 0.16}]
via1h 2.3 $drive_level

# dout straight down to the lower edge
via1v 4.34 [expr {$output_n + 0.16}]
via1v 4.34 [expr {$output_p - 0.16}]
wire 4.34 0 [expr {$output_n + 0.16}]

foreach x {2.3 3.18 3.9} { supply $x [expr {$output_p - 0.3}] $vdd }
foreach x {3.18 3.9} { supply $x [expr {$output_n + 0.42}] $vss_low }

drop 3.1 $q_level

# the core upside down, the latch row next to the output stage
box values 0 [at $axis] 0 [at $axis]
getcell basram_iobit_core v child 0 0

# lanes through the core
lane 1.87 0 [mirror_core $L1]
lane 3.1 $q_level [mirror_core $N2]
lane 6.65 [mirror_core $L5] $top
lane 0.25 [mirror_core $N1] [expr {$top - 0.25}]
lane 1.21 [mirror_core $N5] [expr {$top - 0.25}]
via2 0.25 [expr {$top - 0.25}]
via2 1.21 [expr {$top - 0.25}]
rect metal2 0.065 [expr {$top - 0.39}] 0.46 $top
wire 1.21 [expr {$top - 0.39}] $top

# wells and taps
rect nwell 0 0 $width [expr {$output_p + 0.31}]
foreach x {0.6 6.8} { welltap n $x $vdd }

# ports
foreach {name y} [list vdd $vdd vss $vss_high vddp [mirror_core $vddp] iso_n $iso_n sae [mirror_core $N2] dclk [mirror_core $L3]] { tag $name metal1 0.2 $y }
tag sa_out metal2 0.33 [expr {$top - 0.1}]
tag sa_outb metal2 1.21 [expr {$top - 0.1}]
tag wd metal3 6.65 [expr {$top - 0.165}]
tag din metal3 1.87 0.165
tag dout metal2 4.34 0.1

# the offset contacts overlap across generator cells, so the devices are placed in a cell of
# their own and flattened there, away from the vias of the wiring
load basram_iobit_placed
box values 0 0 0 0
foreach {cell x y} $fets { place $cell $x $y }
flatten basram_iobit_devices
load basram_iobit_devices

# flattening leaves no cut in some offset contacts, whose contact layers form an L where the
# wider stripe runs past the narrower one, so each of these contacts is redrawn as one rectangle
# over the narrower height
foreach {x wide} {2.37 2.33 3.77 3.81 4.29 4.25} {
    box values [at [expr {$x - 0.2}]] [at [expr {$axis - $register_p - 0.6}]] [at [expr {$x + 0.2}]] [at [expr {$axis - $register_p}]]
    erase pdiffc
    erase viali
    foreach type {pdiff locali metal1} {
        rect $type [expr {$x - 0.125}] [expr {$axis - $register_p - 0.06}] [expr {$x + 0.125}] [expr {$axis - $register_p - 0.36}]
        rect $type [expr {$wide - 0.085}] [expr {$axis - $register_p - 0.36}] [expr {$wide + 0.085}] [expr {$axis - $register_p - 0.54}]
    }
    rect pdiffc [expr {$x - 0.125}] [expr {$axis - $register_p - 0.06}] [expr {$x + 0.125}] [expr {$axis - $register_p - 0.36}]
    rect viali [expr {$x - 0.125}] [expr {$axis - $register_p - 0.06}] [expr {$x + 0.125}] [expr {$axis - $register_p - 0.36}]
}
load basram_iobit
place basram_iobit_devices 0 0

select top cell
puts "basram_iobit [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write $out
