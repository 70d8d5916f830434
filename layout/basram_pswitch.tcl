drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram_pswitch.gds"}]

source [file join [file dirname [info script]] basram_lib.tcl]

# a source or drain pad taken from the diffusion edge across to the far side of its bar, with a
# column of via1 cuts on the bar
proc bus {x edge lo hi} {
    set far [expr {abs($lo - $edge) > abs($hi - $edge) ? $lo : $hi}]
    pad $x $edge $far
    rect via1 [expr {$x - 0.13}] [expr {$lo + 0.12}] [expr {$x + 0.13}] [expr {$hi - 0.12}]
}

# the contacts of a strip from x0, even ones to one bar and odd ones to the other
proc buses {x0 count edge even odd} {
    for {set k 0} {$k <= $count} {incr k} {
        set bar [expr {$k % 2 ? $odd : $even}]
        bus [expr {$x0 + $k * 0.47}] $edge {*}$bar
    }
}

proc plate {x1 x2 bar} { rect metal2 $x1 [lindex $bar 0] $x2 [lindex $bar 1] }

# a field of via2 cuts along a bar
proc field {x1 x2 bar} { rect via2 $x1 [expr {[lindex $bar 0] + 0.15}] $x2 [expr {[lindex $bar 1] - 0.15}] }

# a pfet over an nfet on one poly gate, with its contact at level
proc pair {x pw pl nw nl level} {
    set n_top [expr {$::n_bottom + $nw}]
    place [device nfet $nw $nl topc 0 botc 0] $x [expr {$::n_bottom + $nw / 2.0}]
    place [device pfet $pw $pl topc 0 botc 0] $x [expr {$::p_bottom + $pw / 2.0}]
    gate $x $n_top $level $nl
    rect poly [expr {$x - $pl / 2.0}] $level [expr {$x + $pl / 2.0}] $::p_bottom
}

proc ground {x} { pad $x $::vss $::n_bottom }
proc power {x w} { pad $x [expr {$::p_bottom + $w}] $::vdd }

# metal3 to metal4
proc hop {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc wire {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

set width 24.0
set height 65.53
set split 33.53
set strap 3.0

load basram_pswitch
box values 0 0 0 0

# straps, vddp and vdda toward the array and vdd on the outer side
rect metal3 0 0 $strap [expr {$split - 0.2}]
rect metal3 0 [expr {$split + 0.2}] $strap $height
rect metal3 [expr {$width - $strap}] 0 $width $height

# logic rows and channel levels
set vss 0.8
set n_bottom 1.35
set periph_on 2.5
set vddp_level 3.0
set sense_n 3.5
set enable_main 4.0
set array_on 4.5
set p_bottom 4.85
set vdd 7.2
# the vss rail starts 1.6 um in, so that it cannot meet the slices' vddp rail, which ends on
# the common edge just below it
rect metal1 1.6 [expr {$vss - 0.2}] $width [expr {$vss + 0.2}]
rect metal1 2.0 [expr {$vdd - 0.2}] [expr {$width - 0.2}] [expr {$vdd + 0.2}]

# trickle gate driver
set trickle 3.3
pair $trickle 0.84 0.18 0.84 0.15 $periph_on
ground [expr {$trickle - 0.22}]
power [expr {$trickle - 0.235}] 0.84
via1 3.52 1.77
via1 3.535 5.27
rect metal2 3.39 1.64 3.665 5.40
via2 3.535 5.27

# rail sense, the long pull-down on a shared diffusion with the short one below sense_mid
set sense_a 5.4
set sense_b [expr {$sense_a + 1.365}]
pair $sense_a 2 0.18 0.42 2 $vddp_level
pair $sense_b 0.42 0.18 0.42 0.15 $periph_on
power [expr {$sense_a - 0.235}] 2
power [expr {$sense_b + 0.235}] 0.42
ground [expr {$sense_b + 0.22}]
set sense_x [expr {$sense_a - 1.145}]
via1 $sense_x 1.56
wire $sense_x 1.56 5.06
via1 [expr {$sense_a + 0.235}] 5.06
via1 [expr {$sense_b - 0.235}] 5.06
bar $sense_x [expr {$sense_b - 0.235}] 5.06
via1h $sense_x $sense_n

# enable inverter
set enable 8.1
pair $enable 0.84 0.18 0.42 0.15 $sense_n
ground [expr {$enable - 0.22}]
power [expr {$enable - 0.235}] 0.84
via1 8.32 1.56
via1 8.335 5.27
rect metal2 8.19 1.43 8.465 5.40
via1h 8.33 $enable_main

# main gate driver
set main 9.5
pair $main 2 0.18 0.42 0.5 $enable_main
ground [expr {$main - 0.395}]
power [expr {$main - 0.235}] 2
via1 9.895 1.56
via1 9.735 5.85
rect metal2 9.605 1.43 10.025 5.98
via2 9.735 5.85

# array gate driver
set array 11.4
pair $array 0.84 0.18 0.42 1 $array_on
ground [expr {$array - 0.645}]
power [expr {$array - 0.235}] 0.84
via1 12.045 1.56
via1 11.635 5.27
rect metal2 11.915 1.43 12.175 3.13
rect metal2 11.505 2.87 12.175 3.13
rect metal2 11.505 2.87 11.765 5.40
via2 11.635 5.27

# retention clamp, gate and drain on vdd
set clamp 13.3
place [device nfet 2 0.15 topc 0 botc 0] $clamp [expr {$n_bottom + 1.0}]
gate $clamp [expr {$n_bottom + 2.0}] 3.625 0.15
rect metal1 13.405 3.0 13.635 $vdd
via1 13.08 2.35
via2 13.08 2.35

# channel lines
line 1.84 $sense_b $periph_on
line 1.0 $sense_a $vddp_level
line $sense_x $enable $sense_n
line 8.33 $main $enable_main
line 10.4 $array $array_on
drop 1.0 $vddp_level

# inputs down to the lower edge
foreach {name x level} [list periph_on 2.0 $periph_on array_on 10.4 $array_on] {
    via1h $x $level
    wire $x 0.25 $level
    via1 $x 0.25
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.25
    tag $name metal1 $x 0.1
}

# substrate and well ties
foreach x {2.6 14.5 16.5 18.5} { welltap p $x $vss }
foreach x {15.0 17.0 19.0} { welltap n $x $vdd }
foreach x {21.4 22.0 22.6 23.2} { drop $x $vdd }

# header strips, vddp bars A and D and vdd bars B and C
set x0 2.0
set bar_a {12.42 14.62}
set bar_b {14.92 17.12}
set bar_c {28.36 30.56}
set bar_d {30.86 33.06}
set gate_main 22.74
set low_edge 17.42
set high_edge 23.06
set levels [lrepeat 40 $gate_main]
strip pfet 5 0.18 $x0 [expr {$low_edge + 2.5}] $levels
strip pfet 5 0.18 $x0 [expr {$high_edge + 2.5}] $levels
buses $x0 40 $low_edge $bar_b $bar_a
buses $x0 40 [expr {$high_edge + 5}] $bar_c $bar_d
drop 9.735 $gate_main

# trickle header, on contacts 3 to 5 of the lower strip so that its pads join theirs
set trickle_level 7.8
set trickle_x [expr {$x0 + 3 * 0.47}]
strip pfet 4 0.18 $trickle_x 10.12 [list $trickle_level $trickle_level]
for {set k 3} {$k <= 5} {incr k} { pad [expr {$x0 + $k * 0.47}] 12.12 $low_edge }
drop 3.535 $trickle_level

# array header, vdd bar E and vdda bar F
set xa 3.5
set gate_array 45.0
set bar_e {49.62 51.32}
set bar_f {51.62 53.32}
strip pfet 4 0.18 $xa 47.32 [lrepeat 12 $gate_array]
buses $xa 12 49.32 $bar_e $bar_f
line [expr {$xa + 5.0}] 11.635 $gate_array
drop 11.635 $gate_array

# bars doubled in metal3, with cuts along their whole length
foreach bar [list $bar_a $bar_d] { plate 0.2 20.6 $bar }
foreach bar [list $bar_b $bar_c] { plate 1.85 23.8 $bar }
plate 3.37 23.8 $bar_e
plate 0.2 13.4 $bar_f
foreach {x1 x2 bar} [list 0 20.3 $bar_a 0 20.3 $bar_d 3.3 $width $bar_b 3.3 $width $bar_c 3.3 $width $bar_e 0 13.4 $bar_f] {
    rect metal3 $x1 [lindex $bar 0] $x2 [lindex $bar 1]
    field [expr {max($x1, 0.2) + 0.1}] [expr {min($x2, 23.8) - 0.1}] $bar
}
foreach bar [list $bar_b $bar_c $bar_e] {
    set y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    welltap n 23.4 $y
    via1 23.4 $y
}

# well ties at the left ends of the vdd bars, on the first contact's pad
foreach {x bar} [list 1.85 $bar_b 1.85 $bar_c $xa $bar_e] {
    set y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    welltap n $x $y
    via1 $x $y
}

# well on vdd, 1.45 um in from the array side
rect nwell 1.45 4.35 23.85 51.6

# lanes, on metal4 where they cross the bars
set below 11.65
set above 17.9
lane 3.535 5.27 $trickle_level
lane 9.735 5.85 $below
lane 9.735 $above $gate_main
lane 11.635 5.27 $below
lane 13.08 2.35 $below
foreach {x from to} [list 9.735 $below $above 11.635 $below $gate_array 13.08 $below 52.47] {
    rect metal4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $to
    foreach y [list $from $to] { hop $x $y }
}

# ports
tag vss metal1 1.8 $vss
tag vddp metal3 1.5 $gate_main
tag vdda metal3 1.5 [lindex $bar_f 0]
tag vdd metal3 22.5 $gate_main

property FIXED_BBOX "0 0 [at $width] [at $height]"
select top cell
puts "basram_pswitch [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write $out
