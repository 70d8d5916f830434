drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram_rowdec.gds"}]

source [file join [file dirname [info script]] basram_lib.tcl]

# a via1 pad on a metal1 patch over a well tap
proc tie {type x y rail} {
    welltap $type $x $y
    if {$rail > $y} { pad $x [expr {$y - 0.145}] $rail } else { pad $x $rail [expr {$y + 0.145}] }
    via1 $x $rail
}

# a metal2 strap between two vias at x
proc strap {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc poly_joint {x y1 y2} { rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2 }

set pitch 4.0
set width 14.05

# lanes on metal3, the rails beside the address lines
set lanes {a1 0.35 a1_b 0.98 a2 1.61 a2_b 2.24 a3 2.87 a3_b 3.50 vss 4.13 vddp 4.76 en_n 7.72 iso 13.22}

# row levels, the wordline track at the bottom of the row as on the array's edge
set ground 0.25
set supply 3.75
set track_bottom 0.15
set track_top 0.38
set n_bottom 0.45
set p_top 3.35
set well_bottom 1.76
set levels {x 1.61 y 2.11 z 2.61}

# row
load basram_rowdec_row
box values 0 0 0 0

# address NAND, p in parallel over the n stack
set nand 5.6
strip nfet 0.84 0.15 $nand 0.87 [list [dict get $levels x] [dict get $levels y] [dict get $levels z]]
strip pfet 0.42 0.15 $nand 3.14 {- - -}
foreach {index level} [list 1 [dict get $levels x] 2 [dict get $levels y] 3 [dict get $levels z]] {
    poly_joint [expr {$nand + ($index - 0.5) * 0.44}] $level 2.93
}
foreach x [list $nand [expr {$nand + 0.88}]] { tap $x $p_top $supply }
tap [expr {$nand + 1.32}] $n_bottom $ground
via1 $nand 0.87
rect metal2 [expr {$nand - 0.13}] 0.87 [expr {$nand + 0.13}] 3.14
via1 [expr {$nand + 0.44}] 3.14
via1 [expr {$nand + 1.32}] 3.14
bar $nand [expr {$nand + 1.32}] 3.14

# dec_n goes down to the enable NOR on metal1
set dec_n 1.69
rect metal2 [expr {$nand + 1.32 - 0.13}] $dec_n [expr {$nand + 1.32 + 0.13}] 3.14
via1 [expr {$nand + 1.32}] $dec_n

# enable NOR, series pfets over parallel nfets
set nor 7.5
set en_n 1.19
strip nfet 0.42 0.15 $nor 0.66 [list $en_n $dec_n]
strip pfet 1 0.15 $nor 2.85 {- -}
poly_joint [expr {$nor + 0.22}] $en_n 2.35
poly_joint [expr {$nor + 0.66}] $dec_n 2.35
line [expr {$nand + 1.32}] [expr {$nor + 0.66}] $dec_n
drop [expr {$nor + 0.22}] $en_n
tap $nor $p_top $supply
tap [expr {$nor + 0.44}] $n_bottom $ground
via1 $nor 0.66
strap [expr {$nor + 0.88}] 0.66 2.85

# g goes over to the first driver stage beside the NOR
set g_via [expr {$nor + 1.33}]
set g_level 1.37
bar $nor $g_via 0.66
via1 $g_via 0.66
pad $g_via 0.66 $g_level

# first driver stage
set stage1 9.25
strip nfet 0.6 0.15 $stage1 0.75 [list $g_level]
strip pfet 1.2 0.15 $stage1 2.75 {-}
poly_joint [expr {$stage1 + 0.22}] $g_level 2.15
line $g_via [expr {$stage1 + 0.22}] $g_level
tap $stage1 $n_bottom $ground
tap $stage1 $p_top $supply
strap [expr {$stage1 + 0.44}] 0.75 2.75

set h_via [expr {$stage1 + 0.89}]
set h_level 1.27
bar [expr {$stage1 + 0.44}] $h_via 0.75
via1 $h_via 0.75
pad $h_via 0.75 $h_level

# second driver stage, four fingers with the wordline at both ends
set stage2 10.65
strip nfet 0.5 0.15 $stage2 0.70 [list $h_level $h_level $h_level $h_level]
strip pfet 1 0.15 $stage2 2.85 {- - - -}
for {set index 0} {$index < 4} {incr index} {
    poly_joint [expr {$stage2 + ($index + 0.5) * 0.44}] $h_level 2.35
}
line $h_via [expr {$stage2 + 0.22}] $h_level
foreach offset {0.44 1.32} {
    tap [expr {$stage2 + $offset}] $n_bottom $ground
    tap [expr {$stage2 + $offset}] $p_top $supply
}
foreach offset {0 0.88 1.76} { strap [expr {$stage2 + $offset}] 0.70 2.85 }
bar $stage2 [expr {$stage2 + 1.76}] 0.70
bar $stage2 [expr {$stage2 + 1.76}] 2.85

# wordline track out to the right edge
set last [expr {$stage2 + 1.76}]
rect metal1 [expr {$last - 0.115}] $track_bottom $width $track_top
pad $last $track_bottom $n_bottom

# clamp, raised so that its vss contact clears the track
set clamp 13.0
set clamp_bottom 0.55
strip nfet 0.84 0.15 $clamp [expr {$clamp_bottom + 0.42}] {1.71}
drop [expr {$clamp + 0.22}] 1.71
pad $clamp $track_bottom $clamp_bottom
via1 [expr {$clamp + 0.44}] 0.97
rect metal2 [expr {$clamp + 0.44 - 0.13}] $ground [expr {$clamp + 0.44 + 0.13}] 0.97

# rails and taps
bar 3.945 [expr {$clamp + 0.6}] $ground
bar 4.575 [expr {$stage2 + 1.48}] $supply
via2 [dict get $lanes vss] $ground
via2 [dict get $lanes vddp] $supply
tie p 4.9 0.6 $ground
tie n 4.9 3.45 $supply

# the well stops 1.30 um short of the right edge, where the array's vdda well begins
rect nwell 4.5 $well_bottom 12.75 $pitch

# block
load basram_rowdec
box values 0 0 0 0

for {set row 0} {$row < 8} {incr row} {
    set y [expr {$row * $pitch}]
    place basram_rowdec_row 0 $y
    tag wl$row metal1 [expr {$width - 0.1}] [expr {$y + 0.265}]

    # predecode, a3 a2 a1 binary
    set gate $nand
    foreach {input bit} {x 1 y 2 z 4} {
        set name a[expr {$bit == 4 ? 3 : $bit}]
        if {!($row & $bit)} { append name _b }
        set lane [dict get $lanes $name]
        set level [expr {$y + [dict get $levels $input]}]
        set gate [expr {$gate + 0.22}]
        line [expr {$lane - 0.16}] $gate $level
        drop $lane $level
        set gate [expr {$gate + 0.22}]
    }
}

# header above row 7
set base [expr {8 * $pitch}]
set ground [expr {$base + 0.45}]
set n_bottom [expr {$base + 0.75}]
set p_bottom [expr {$base + 3.0}]
set supply [expr {$base + 4.3}]
set top [expr {$base + 4.8}]

# address complements, each output contact on its lane
set input_level [expr {$n_bottom + 0.82}]
foreach {name complement} {a1 a1_b a2 a2_b a3 a3_b} {
    set out_x [dict get $lanes $complement]
    set x [expr {$out_x - 0.44}]
    strip nfet 0.5 0.15 $x [expr {$n_bottom + 0.25}] [list $input_level]
    strip pfet 1 0.15 $x [expr {$p_bottom + 0.5}] {-}
    poly_joint [expr {$x + 0.22}] $input_level $p_bottom
    set lane [dict get $lanes $name]
    line [expr {$lane - 0.16}] [expr {$x + 0.22}] $input_level
    drop $lane $input_level
    tap $x $n_bottom $ground
    tap $x [expr {$p_bottom + 1.0}] $supply
    strap $out_x [expr {$n_bottom + 0.25}] [expr {$p_bottom + 0.5}]
    via2 $out_x [expr {$n_bottom + 0.25}]
    lane $out_x 0.05 [expr {$n_bottom + 0.25}]
}

# en_n NAND, the 2 um stack folded into two fingers per device
set enable 6.0
set wl_en_level [expr {$n_bottom + 1.32}]
set iso_n_level [expr {$wl_en_level + 0.5}]
strip nfet 1 0.15 $enable [expr {$n_bottom + 0.5}] [list $wl_en_level $iso_n_level $iso_n_level $wl_en_level]
strip pfet 1 0.15 $enable [expr {$p_bottom + 0.5}] {- -}
poly_joint [expr {$enable + 0.22}] $wl_en_level $p_bottom
poly_joint [expr {$enable + 0.66}] $iso_n_level $p_bottom
set wl_en_x 5.4
line [expr {$wl_en_x - 0.16}] [expr {$enable + 1.54}] $wl_en_level
drop $wl_en_x $wl_en_level
lane $wl_en_x $wl_en_level $top
tag wl_en metal3 $wl_en_x [expr {$top - 0.165}]

# en_n contacts at both ends of the stack and of the pull-ups, nen in between
set en_bar [expr {$n_bottom + 0.75}]
set nen_bar [expr {$n_bottom + 0.25}]
foreach offset {0 1.76} { via1 [expr {$enable + $offset}] $en_bar }
foreach offset {0.44 1.32} { via1 [expr {$enable + $offset}] $nen_bar }
bar $enable [expr {$enable + 1.76}] $en_bar
bar [expr {$enable + 0.44}] [expr {$enable + 1.32}] $nen_bar
tap [expr {$enable + 0.88}] $n_bottom $ground
strap $enable $en_bar [expr {$p_bottom + 0.5}]
via1 [expr {$enable + 0.88}] [expr {$p_bottom + 0.5}]
bar $enable [expr {$enable + 0.88}] [expr {$p_bottom + 0.5}]
tap [expr {$enable + 0.44}] [expr {$p_bottom + 1.0}] $supply
via2 [dict get $lanes en_n] $en_bar
lane [dict get $lanes en_n] 0.05 $en_bar

# isolation inverter on vdd, its well kept 1.27 um from the vddp wells and the right edge
set iso_gate 11.4
strip nfet 0.42 0.15 $iso_gate [expr {$n_bottom + 0.21}] {-}
strip pfet 0.84 0.15 $iso_gate [expr {$p_bottom + 0.42}] {-}
poly_joint [expr {$iso_gate + 0.22}] [expr {$n_bottom + 0.42}] $p_bottom
square poly [expr {$iso_gate + 0.22}] $iso_n_level 0.165
square pc [expr {$iso_gate + 0.22}] $iso_n_level 0.085
rect locali [expr {$iso_gate + 0.055}] [expr {$iso_n_level - 0.085}] [expr {$iso_gate + 0.385}] [expr {$iso_n_level + 0.085}]
square mcon [expr {$iso_gate + 0.22}] $iso_n_level 0.085
line [expr {$enable + 1.1}] [expr {$iso_gate + 0.365}] $iso_n_level
set iso_n_x 9.0
drop $iso_n_x $iso_n_level
lane $iso_n_x $iso_n_level $top
tag iso_n metal3 $iso_n_x [expr {$top - 0.165}]
tap $iso_gate $n_bottom $ground
set iso_x [expr {$iso_gate + 0.44}]
strap $iso_x [expr {$n_bottom + 0.21}] [expr {$p_bottom + 0.42}]
bar $iso_x [dict get $lanes iso] $en_bar
via2 [dict get $lanes iso] $en_bar
lane [dict get $lanes iso] 0.05 $en_bar
tap $iso_gate [expr {$p_bottom + 0.84}] $supply

# header rails, wells and taps
bar 0.38 [expr {$enable + 0.6}] $supply
bar 10.6 12.0 $supply
bar 0.38 [expr {$iso_gate + 0.6}] $ground
via2 [dict get $lanes vss] $ground
via2 [dict get $lanes vddp] $supply
tie p 5.2 [expr {$n_bottom + 0.15}] $ground
tie n 4.45 [expr {$p_bottom + 0.5}] $supply
tie n 10.75 [expr {$p_bottom + 0.42}] $supply
rect nwell 0.2 [expr {$p_bottom - 0.31}] 7.3 [expr {$supply + 0.3}]
rect nwell 10.35 [expr {$p_bottom - 0.31}] 12.35 [expr {$supply + 0.3}]
via2 11.2 $supply
lane 11.2 [expr {$supply - 0.4}] $top
tag vdd metal3 11.2 [expr {$top - 0.165}]

# lanes through the rows to the top edge
foreach name {a1 a2 a3 vss vddp} {
    set x [dict get $lanes $name]
    lane $x 0.05 $top
    tag $name metal3 $x [expr {$top - 0.165}]
}

select top cell
puts "basram_rowdec [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write $out
