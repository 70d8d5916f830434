drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram_colslice.gds"}]

source [file join [file dirname [info script]] basram_lib.tcl]

# bitcell
set access [device nfet 0.42 0.15 topc 0 botc 1]
set pulldown [device nfet 0.64 0.15 topc 0 botc 0]
set pullup [device pfet 0.42 0.5 topc 0 botc 0]

# the devices keep 0.105 um from each side, so the p implants of abutting cells stay 0.38 apart
set cellw 3.71
set cellh 4.0
set inset 0.105
load basram_bitcell
box values 0 0 0 0

foreach x {0.75 2.75} {
    place $access $x 0.595
    place $pulldown $x 1.82
    place $pullup $x 3.31
    rect poly [expr {$x - 0.075}] 2.14 [expr {$x + 0.075}] 3.10
}

foreach x {0.53 2.97} { rect metal1 [expr {$x - 0.115}] 1.36 [expr {$x + 0.115}] 1.50 }
foreach x {0.355 3.145} { rect metal1 [expr {$x - 0.115}] 3.52 [expr {$x + 0.115}] 3.66 }

# storage nodes, q on the left and qb on the right
rect locali 0.885 0.9 1.055 1.6
rect locali 2.445 0.9 2.615 1.6
rect metal1 0.855 1.50 1.085 3.10
rect metal1 0.855 3.10 1.26 3.52
rect metal1 2.415 1.50 2.645 3.10
rect metal1 2.24 3.10 2.645 3.52

# cross-coupling, each gate reached in li under the other node's metal1
rect poly 0.585 2.25 0.915 2.58
rect pc 0.665 2.33 0.835 2.50
rect mcon 2.445 2.33 2.615 2.50
rect locali 0.585 2.33 2.615 2.50
rect poly 2.585 2.59 2.915 3.10
rect pc 2.665 2.67 2.835 2.84
rect mcon 0.885 2.67 1.055 2.84
rect locali 0.885 2.67 2.915 2.84

# taps
rect psd 1.605 1.025 1.895 1.435
rect psc 1.665 1.145 1.835 1.315
rect locali 1.665 1.065 1.835 1.395
rect mcon 1.665 1.145 1.835 1.315
rect nsd 1.605 3.41 1.895 3.82
rect nsc 1.665 3.53 1.835 3.70
rect locali 1.665 3.45 1.835 3.875
rect mcon 1.665 3.705 1.835 3.875

# bitlines and supply straps on metal2
foreach {x y} {0.53 0.75 2.97 0.75} {
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $cellh
}
foreach {x y} {1.43 1.23 2.07 3.79} {
    via1h $x $y
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $cellh
}

foreach {name layer x y} {wl metal1 1.75 0.265 vss metal1 0.2 1.23 vdda metal1 0.2 3.79 bl metal2 0.53 2.0 blb metal2 2.97 2.0} {
    tag $name $layer $x $y
}

# rails and wordline
set inset 0
rect metal1 0 0.15 $cellw 0.38
rect metal1 0 1.10 $cellw 1.36
rect metal1 0 3.66 $cellw 3.92
rect nwell 0 2.70 $cellw 4.0
property FIXED_BBOX "0 0 [at $cellw] [at $cellh]"

# slice
set width [expr {2 * $cellw}]
load basram_colslice
box values 0 0 0 0

# array, column 0 on bl0 and blb0, column 1 on bl1 and blb1
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 2} {incr column} {
        place basram_bitcell [expr {$column * $cellw}] [expr {$row * $cellh}]
    }
    tag wl$row metal1 [expr {$cellw}] [expr {$row * $cellh + 0.265}]
}
tag vdda metal1 $cellw 3.79

# bitlines leave the array on metal3 lanes
foreach {x lane} {0.635 0.35 3.075 2.87 4.345 4.13 6.785 6.65} {
    rect metal2 [expr {$x - 0.16}] 0.165 [expr {$x + 0.16}] 0.88
    square via2 $x 0.35 0.14
    rect metal3 [expr {$lane - 0.165}] 0.185 [expr {$x + 0.165}] 0.515
}

# array ground and keeper gates
set ground -0.35
rail $ground
foreach x {1.535 5.245} {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $ground
    via1h $x $ground
}
tag vss metal1 0.2 $ground

# keepers
set top [expr {$ground - 0.32}]
set keep [expr {$top - 0.21}]
set bottom [expr {$keep - 0.21}]
set level1 [expr {$bottom - 0.16}]
foreach x {0.9 4.4} { strip pfet 0.42 0.5 $x $keep [list $ground $ground] }
foreach {from to} {0.9 0.35 2.48 2.87 4.4 4.13 5.98 6.65} {
    tap $from $bottom $level1
    bar $from $to $level1
    via2 $to $level1
}
set supply1 [expr {$level1 - 0.45}]
foreach x {1.69 5.19} { pad $x $bottom $supply1 }
set nwell_top [expr {$top + 0.31}]

# precharge and equalize
rail $supply1
set level2 [expr {$supply1 - 0.45}]
set level1 [expr {$level2 - 0.45}]
set top [expr {$level1 - 0.16}]
set pre [expr {$top - 0.3}]
set pre_n [expr {$pre - 0.3 - 0.32}]
foreach x {0.9 4.4} {
    strip pfet 0.6 0.15 $x $pre [list $pre_n $pre_n]
    strip pfet 0.42 0.15 [expr {$x + 1.46}] $pre [list $pre_n]
}
line 0 $width $pre_n
tag pre_n metal1 0.2 $pre_n
foreach {x level} {0.9 1 4.4 1 1.78 2 5.28 2} { tap $x [expr {$pre + 0.3}] [set level$level] }
foreach {x level} {2.36 1 5.86 1 2.8 2 6.3 2} { tap $x [expr {$pre + 0.21}] [set level$level] }
bar 0.35 2.36 $level1
bar 4.13 5.86 $level1
bar 1.78 2.87 $level2
bar 5.28 6.65 $level2
foreach {x level} {0.35 1 4.13 1 2.87 2 6.65 2} { via2 $x [set level$level] }
foreach x {1.34 4.84} { pad $x $top $supply1 }
drop 0.98 $pre_n

# read mux
set rsel_n1 [expr {$pre_n - 0.58}]
set rsel_n0 [expr {$rsel_n1 - 0.5}]
set top [expr {$rsel_n0 - 0.32}]
set mux [expr {$top - 0.5}]
set bottom [expr {$mux - 0.5}]
foreach x {0.9 4.4} { strip pfet 1 0.15 $x $mux [list $rsel_n0 $rsel_n1] }
line 0 $width $rsel_n0
line 0 $width $rsel_n1
tag rsel_n0 metal1 0.2 $rsel_n0
tag rsel_n1 metal1 0.2 $rsel_n1
set level1 [expr {$bottom - 0.16}]
set level2 [expr {$level1 - 0.45}]
set level3 [expr {$level2 - 0.45}]
foreach {from to level} {0.9 0.35 1 4.4 2.87 1 5.28 6.65 1 1.34 1.61 2 4.84 5.39 2 1.78 4.13 3} {
    tap $from $bottom [set level$level]
    bar $from $to [set level$level]
    via2 $to [set level$level]
}

# latch pull-ups, sense node precharge and write driver pull-ups
set supply2 [expr {$level3 - 0.45}]
rail $supply2
set level3 [expr {$supply2 - 0.45}]
set level2 [expr {$level3 - 0.45}]
set level1 [expr {$level2 - 0.45}]
set top [expr {$level1 - 0.16}]
set latch [expr {$top - 0.42}]
set small [expr {$top - 0.21}]
set gate1 [expr {$latch - 0.42 - 0.32}]
set gate2 [expr {$gate1 - 0.5}]
set gate3 [expr {$gate2 - 0.5}]
set gate4 [expr {$gate3 - 0.5}]
strip pfet 0.84 0.3 0.5 $latch [list $gate2 $gate1]
strip pfet 0.42 0.15 2.385 $small [list $gate3 $gate3]
strip pfet 0.42 0.15 3.97 $small [list $gate3]
strip pfet 0.42 0.15 5.12 $small [list $gate1 $gate4]
foreach {x level} {0.5 1 2.385 1 3.97 1 6.0 1 1.68 2 3.265 2 4.41 2 5.12 3} { tap $x $top [set level$level] }
bar 0.5 3.97 $level1
bar 4.76 6.0 $level1
bar 1.68 5.39 $level2
bar 2.24 5.12 $level3
foreach {x level} {1.61 1 4.76 1 5.39 2 2.24 3} { via2 $x [set level$level] }
foreach x {1.09 2.825 5.56} { pad $x $top $supply2 }
line 1.385 1.61 $gate1
line 4.76 5.34 $gate1
line 0.795 5.39 $gate2
line 0.98 4.19 $gate3
line 2.24 5.78 $gate4
foreach {x y} [list 1.61 $gate1 4.76 $gate1 5.39 $gate2 0.98 $gate3 2.24 $gate4] { drop $x $y }
set nwell_bottom [expr {$latch - 0.42 - 0.31}]
rect nwell 0 $nwell_top $width $nwell_bottom

# write mux
set top [expr {$gate4 - 0.51}]
set wmux [expr {$top - 1.5}]
set bottom [expr {$wmux - 1.5}]
set wsel0 [expr {$bottom - 0.275}]
set wsel1 [expr {$wsel0 - 0.5}]
foreach x {0.9 4.4} { strip nfet 3 0.15 $x $wmux [list $wsel0 $wsel1 $wsel1 $wsel0] }
line 0 $width $wsel0
line 0 $width $wsel1
tag wsel0 metal1 0.2 $wsel0
tag wsel1 metal1 0.2 $wsel1
set a [expr {$top - 0.3}]
set b [expr {$a - 0.45}]
set c [expr {$b - 0.45}]
foreach {x y} [list 0.9 $a 2.66 $a 4.84 $a 5.72 $a 1.34 $b 2.22 $b 4.4 $b 6.16 $b 1.78 $c 5.28 $c] { via1 $x $y }
bar 0.35 2.66 $a
bar 4.76 5.72 $a
bar 1.34 2.24 $b
bar 2.87 6.16 $b
bar 1.78 4.13 $c
bar 5.28 6.65 $c
foreach {x y} [list 0.35 $a 4.76 $a 2.24 $b 2.87 $b 4.13 $c 6.65 $c] { via2 $x $y }

# write driver, pull-down pair interdigitated as gt gc gc gt with dummy poly at both ends
set gc [expr {$wsel1 - 0.6}]
set gt [expr {$gc - 0.5}]
set top [expr {$gt - 0.275}]
set driver [expr {$top - 1.5}]
set bottom [expr {$driver - 1.5}]
strip nfet 3 0.15 2.4 $driver [list $gt $gc $gc $gt]
dummy 2.1 $driver 3 0.15
dummy 4.46 $driver 3 0.15
line 2.62 4.13 $gt
line 2.87 3.50 $gc
drop 4.13 $gt
drop 2.87 $gc
foreach {x y} [list 2.4 [expr {$driver + 0.5}] 4.16 [expr {$driver + 0.5}] 3.28 [expr {$driver - 0.5}]] { via1 $x $y }
bar 2.24 4.16 [expr {$driver + 0.5}]
bar 3.28 4.76 [expr {$driver - 0.5}]
via2 2.24 [expr {$driver + 0.5}]
via2 4.76 [expr {$driver - 0.5}]
set ground1 [expr {$bottom - 0.29}]
rail $ground1
foreach x {2.84 3.72} { pad $x $bottom $ground1 }

# sense amplifier input pair, common centroid over two rows with dummy poly at every end
set level2 [expr {$ground1 - 0.45}]
set level1 [expr {$level2 - 0.45}]
set top [expr {$level1 - 0.16}]
set pair_a [expr {$top - 0.5}]
set bottom [expr {$pair_a - 0.5}]
set st_a [expr {$bottom - 0.275}]
set sc_a [expr {$st_a - 0.5}]
set sae [expr {$sc_a - 0.5}]
set st_b [expr {$sae - 0.5}]
set sc_b [expr {$st_b - 0.5}]
set pair_b [expr {$sc_b - 0.275 - 0.5}]
strip nfet 1 0.45 2.76 $pair_a [list $st_a $sc_a]
strip nfet 1 0.45 2.76 $pair_b [list $sc_b $st_b]
foreach y [list $pair_a $pair_b] {
    dummy 2.31 $y 1 0.45
    dummy 4.69 $y 1 0.45
}
tap 2.76 $top $level1
bar 2.76 5.39 $level1
via2 5.39 $level1
tap 4.24 $top $level2
bar 1.61 4.24 $level2
via2 1.61 $level2
line 1.61 3.13 $st_a
line 3.87 5.39 $sc_a
line 1.61 3.87 $st_b
line 3.13 5.39 $sc_b
foreach {x y} [list 1.61 $st_a 5.39 $sc_a 1.61 $st_b 5.39 $sc_b] { drop $x $y }

# tail, with the pair's tail node taken across on metal2
strip nfet 1 0.15 5.2 $pair_b [list $sae $sae]
line 0 $width $sae
tag sae metal1 0.2 $sae
via1 3.50 $pair_a
via1 3.50 $pair_b
via1 5.64 $pair_b
rect metal2 3.37 $pair_a 3.63 $pair_b
bar 3.50 5.64 $pair_b
set bottom [expr {$pair_b - 0.5}]
set level1 [expr {$bottom - 0.16}]
tap 2.76 $bottom $level1
bar 1.61 2.76 $level1
via2 1.61 $level1
tap 4.24 $bottom $level1
bar 4.24 5.39 $level1
via2 5.39 $level1
set ground2 [expr {$level1 - 0.45}]
rail $ground2
foreach x {5.2 6.08} { pad $x $bottom $ground2 }

# output buffers and write driver logic, each nfet and its pfet on one poly gate
set level2 [expr {$ground2 - 0.45}]
set level1 [expr {$level2 - 0.45}]
set top [expr {$level1 - 0.16}]
set logic_n [expr {$top - 0.21}]
set bottom [expr {$logic_n - 0.21}]
set wen [expr {$bottom - 0.275}]
set sc [expr {$wen - 0.5}]
set st [expr {$sc - 0.5}]
set din [expr {$st - 0.5}]
set din_b [expr {$din - 0.5}]
set top_p [expr {$din_b - 0.32}]
foreach {x first second} [list 0.33 $sc $st 2.2 $wen $din 3.64 $din $st 5.08 $st $din_b] {
    strip nfet 0.42 0.15 $x $logic_n [list $first $second]
}
foreach x {0.55 0.99 2.42 2.86 3.86 4.30 5.30 5.74} { rect poly [expr {$x - 0.075}] $top_p [expr {$x + 0.075}] $bottom }
strip pfet 1 0.15 0.33 [expr {$top_p - 0.5}] {- -}
strip pfet 0.6 0.15 2.2 [expr {$top_p - 0.3}] {- -}
strip pfet 1 0.15 3.64 [expr {$top_p - 0.5}] {- -}
strip pfet 1 0.15 5.08 [expr {$top_p - 0.5}] {- -}
line 0 $width $wen
tag wen metal1 0.2 $wen
line 0.55 5.39 $sc
drop 5.39 $sc

# the st drop sits between the sa_outb and wen_b wires, off the lane's centre
line 0.99 1.75 $st
via1h 1.75 $st
via2 1.68 $st
rect metal3 1.445 [expr {$st - 0.165}] 1.845 [expr {$st + 0.165}]
line 2.2 5.30 $st
line 2.86 6.65 $din
drop 6.65 $din
line 3.08 5.74 $din_b
via1 2.2 $st
via1 3.08 $din_b

# ground, gt and gc
foreach x {0.77 2.64 4.08 5.52} { pad $x $top $ground2 }
tap 3.64 $top $level1
tap 4.52 $top $level1
bar 3.64 4.52 $level1
via2 4.13 $level1
tap 5.08 $top $level2
tap 5.96 $top $level2
bar 2.87 5.96 $level2
via2 2.87 $level2

# inverter drains joined on metal2 across the gate lines, the outputs' wires going on to the lower edge
set bottom_p [expr {$top_p - 1.0}]
foreach x {2.2 3.08} {
    via1 $x $logic_n
    via1 $x [expr {$top_p - 0.3}]
    rect metal2 [expr {$x - 0.13}] $logic_n [expr {$x + 0.13}] [expr {$top_p - 0.3}]
}
foreach x {0.33 1.21} {
    via1 $x $logic_n
    via1 $x [expr {$top_p - 0.5}]
}
set level1 [expr {$bottom_p - 0.16}]
set level2 [expr {$level1 - 0.45}]
tap 3.64 $bottom_p $level1
bar 3.64 4.13 $level1
via2 4.13 $level1
tap 5.96 $bottom_p $level2
bar 2.87 5.96 $level2
via2 2.87 $level2
set supply3 [expr {$level2 - 0.45}]
rail $supply3
foreach x {0.77 4.52 5.08} { pad $x $bottom_p $supply3 }
pad 2.64 [expr {$top_p - 0.6}] $supply3
set edge [expr {$supply3 - 0.4}]
rect nwell 0 [expr {$top_p + 0.31}] $width $edge
tag vddp metal1 0.2 $supply3

# outputs and din at the lower edge
foreach {x name} {0.33 sa_out 1.21 sa_outb} {
    rect metal2 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $logic_n
    tag $name metal2 $x [expr {$edge + 0.1}]
}
lane 6.65 $edge $din
tag din metal3 6.65 [expr {$edge + 0.1}]

# well taps
foreach y [list $supply1 $supply2 $supply3] { foreach x {0.6 6.4} { welltap n $x $y } }
foreach y [list $ground1 $ground2] { foreach x {0.6 6.4} { welltap p $x $y } }

# lanes
foreach {name x from to} [list \
    bl0 0.35 0.35 [expr {$wmux + 1.2}] \
    blb0 2.87 0.35 [expr {$wmux + 0.75}] \
    bl1 4.13 0.35 [expr {$wmux + 0.3}] \
    blb1 6.65 0.35 [expr {$wmux + 0.3}] \
    pre_n 0.98 $pre_n $gate3 \
    st 1.61 $rsel_n0 $st \
    sc 5.39 $rsel_n0 $sc \
    wbl 2.24 $supply2 [expr {$driver + 0.5}] \
    wblb 4.76 $supply2 [expr {$driver - 0.5}] \
    gc 2.87 $gc $level2 \
    gt 4.13 $gt $level1 \
    vddp 3.50 $supply1 $supply3 \
    vss 6.02 $ground $ground2] {
    lane $x $from $to
}
foreach y [list $supply1 $supply2 $supply3] { drop 3.50 $y }
foreach y [list $ground $ground1 $ground2] { drop 6.02 $y }

select top cell
puts "basram_colslice [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write $out
