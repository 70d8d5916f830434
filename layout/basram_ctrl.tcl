drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram_ctrl.gds"}]

source [file join [file dirname [info script]] basram_lib.tcl]
source [file join [file dirname [info script]] basram_cells.tcl]

set row_length 58.2
set start 3.2
set inputs {clk ce we a0 a1 a2 a3 ready}
set outputs {pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk}
set upward {ra1 ra2 ra3 wl_en}

# placement order by rows, which alternate in direction
# the sense loop from xgo to xst4 turns at the right end of rows 2 and 3 on sd7, a net of two
# pins, and sd6, rep_n and the loads of wl_en stay in row 2, so no branch of the sense chain
# needs a riser between rows. The dclk driver sits in the last row, facing the iobits.
set order {
    {xck1 xck2 xck3 xck4 xbce xbwe xba0 xba1 xba2 xba3 xrl xrli xacc xface xfwe}
    {xrw2 xrs0 xrs0a xrs0b xrs1 xrs1a xrs1b xfa0 xwr0 xwr1 xfa1 xfa2 xfa3}
    {xws0 xws0b xws1 xws1b xrp1 xrp2 xrp3 xrp4 xrp5 xwe0 xwen xwenb xrp6 xrp7 xrp8 xrp9 xst5
     xgo xwe1 xwe2 xwe3 xsd1 xsd2 xsd3 xrw1 xsd4 xsd5 xsd6 xsd7 xse1 xse2 xse3 xse4 xpq1}
    {xsd8 xsd9 xsd10 xsd11 xsd12 xst1 xst2 xst3 xst4
     xpq2 xpq3 xpq4 xpq5 xpq6 xpq7 xpq8 xpq9 xpq10 xpq11 xpq12 xpq13 xpq14 xpq15 xpq16 xpr1 xpr2 xpr3 xdk1 xdk2}
}

set subckts [parse_spice [file join [file dirname [info script]] .. spice basram_ctrl.spice]]
set cell basram_ctrl
set leaves [flatten $subckts $cell [dict get $subckts $cell ports] ""]
set placed 0
set rows {}
foreach names $order {
    set row {}
    set x 0.0
    foreach instance $names {
        foreach leaf $leaves {
            if {[lindex [split [lindex $leaf 0] _] 0] ne $instance} { continue }
            set plan [plan_gate $subckts {*}$leaf]
            if {[llength $rows] % 2} { set plan [mirror $plan] }
            set width [expr {[dict get $plan right] - [dict get $plan left]}]
            if {[llength $rows] % 2} {
                dict set plan x [expr {$start + $row_length - $x - [dict get $plan right]}]
            } else {
                dict set plan x [expr {$start + $x - [dict get $plan left]}]
            }
            lappend row $plan
            set x [expr {$x + $width}]
            incr placed
        }
    }
    if {$x > $row_length} { error "row [llength $rows] is [format %.2f $x] um long" }
    lappend rows $row
}
if {$placed != [llength $leaves]} { error "the placement order holds $placed of [llength $leaves] gates" }

set count [llength $rows]
set width [expr {$start + $row_length + $start}]
set straps [dict create vddp [expr {$width - 0.7}] vss [expr {$width - 2.0}]]

# pins of each net in each row
set spans {}
for {set r 0} {$r < $count} {incr r} {
    foreach plan [lindex $rows $r] {
        foreach pin [dict get $plan pins] {
            lassign $pin net x level kind
            set x [expr {[dict get $plan x] + $x}]
            dict lappend spans $net [list $r $x $level $kind]
        }
    }
}

# a net of two pins side by side in one row is joined in metal2 across the gap
set jumpers {}
for {set r 0} {$r < $count} {incr r} {
    set row {}
    foreach {net pins} $spans {
        foreach pin $pins { if {[lindex $pin 0] == $r} { lappend row [list $net {*}[lrange $pin 1 3]] } }
    }
    set row [lsort -real -index 1 $row]
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
        set net [lindex $a 0]
        if {$net eq [lindex $b 0] && [llength [dict get $spans $net]] == 2 && $net ni [concat $inputs $outputs $upward vddp vss]} {
            lappend jumpers [list $r {*}[lrange $a 1 3] {*}[lrange $b 1 3]]
            dict unset spans $net
        }
    }
}

# ck and wl_en keep the riser slots and tracks beside them empty along their length, as the nets
# there, ckb above all, added 11 fF to ck and 4 fF to wl_en
set guarded {ck wl_en}

proc free_slot {slots slot first last} {
    if {![dict exists $slots $slot]} { return 1 }
    foreach used [dict get $slots $slot] {
        if {$first <= [lindex $used 1] && [lindex $used 0] <= $last} { return 0 }
    }
    return 1
}

# metal4 risers between rows and to the top and bottom edges
set slots {}
set risers {}
set queue {}
foreach net [concat $guarded [dict keys $spans]] {
    if {[dict exists $spans $net] && $net ni $queue} { lappend queue $net }
}
foreach net $queue {
    set pins [dict get $spans $net]
    set alone [expr {$net in $guarded}]
    set channels [lsort -unique -integer [lmap pin $pins { lindex $pin 0 }]]
    set first [lindex $channels 0]
    if {$net in $upward} { set first -1 }
    set last [lindex $channels end]
    if {$net in $inputs} { set last $count }
    if {$first == $last} { continue }
    set sum 0.0
    foreach pin $pins { set sum [expr {$sum + [lindex $pin 1]}] }
    set target [expr {round(($sum / [llength $pins] - $start) / $pitch_slot)}]
    set limit [expr {int(($row_length - 0.4) / $pitch_slot)}]
    for {set step 0} {$step < 2 * $limit} {incr step} {
        set slot [expr {$target + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
        if {$slot < 0 || $slot > $limit} { continue }
        set free [free_slot $slots $slot $first $last]
        if {$alone} {
            foreach side {-1 1} { if {![free_slot $slots [expr {$slot + $side}] $first $last]} { set free 0 } }
        }
        if {$free} { break }
    }
    if {!$free} { error "no free slot for $net" }
    dict lappend slots $slot [list $first $last]
    if {$alone} { foreach side {-1 1} { dict lappend slots [expr {$slot + $side}] [list $first $last] } }
    dict set risers $net [list [expr {$start + 0.4 + $slot * $pitch_slot}] $first $last]
}

# segment extents, with the edge ports and the risers
set segments {}
foreach {net pins} $spans {
    foreach pin $pins {
        lassign $pin r x
        if {[dict exists $segments $r $net]} {
            lassign [dict get $segments $r $net] low high
            dict set segments $r $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set segments $r $net [list $x $x]
        }
    }
    set first [lindex [lsort -integer [lmap pin $pins { lindex $pin 0 }]] 0]
    if {[dict exists $risers $net]} {
        lassign [dict get $risers $net] x
        foreach r [dict keys $segments] {
            if {[dict exists $segments $r $net]} {
                lassign [dict get $segments $r $net] low high
                dict set segments $r $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            }
        }
    }
    lassign [dict get $segments $first $net] low high
    if {$net in $outputs} { dict set segments $first $net [list $low [expr {$width - 0.3}]] }
    if {$net in {vddp vss}} { dict set segments $first $net [list $low [dict get $straps $net]] }
}

# short segments lengthened to the metal3 minimum area
dict for {r assigned} $segments {
    dict for {net extent} $assigned {
        lassign $extent low high
        if {($low != $high || [dict exists $risers $net]) && $high - $low < 0.5} { dict set segments $r $net [list $low [expr {$low + 0.5}]] }
    }
}

# track assignment, first fit in order of priority
# the branches of the timing chains come first, so they take the tracks nearest the gates
set urgent {sd6 sd3 rep_n rp5 se1 se3 wle_p sd7 go_n stop stop_b rep_b hold_n sd_end_b pq5 pq1 pr_n pr}

proc fits {used track low high} {
    if {![dict exists $used $track]} { return 1 }
    foreach span [dict get $used $track] {
        if {$low < [lindex $span 1] + 0.8 && [lindex $span 0] < $high + 0.8} { return 0 }
    }
    return 1
}

set tracks {}
for {set r 0} {$r < $count} {incr r} {
    set queue {}
    dict for {net extent} [dict get $segments $r] {
        lassign $extent low high
        if {$low == $high && ![dict exists $risers $net]} { continue }
        lappend queue [list $net $low $high]
    }
    set ordered {}
    foreach net [concat $guarded $urgent] {
        set index [lsearch -index 0 $queue $net]
        if {$index < 0} { continue }
        lappend ordered [lindex $queue $index]
        set queue [lreplace $queue $index $index]
    }
    set used {}
    set needed 0
    foreach segment [concat $ordered [lsort -real -index 1 $queue]] {
        lassign $segment net low high
        set alone [expr {$net in $guarded}]
        set track 0
        while {![fits $used $track $low $high] || ($alone && !([fits $used [expr {$track - 1}] $low $high] && [fits $used [expr {$track + 1}] $low $high]))} { incr track }
        dict lappend used $track [list $low $high]
        if {$alone} {
            dict lappend used [expr {$track - 1}] [list $low $high]
            dict lappend used [expr {$track + 1}] [list $low $high]
        }
        set needed [expr {max($needed, $track + 1)}]
        dict set tracks $r $net $track
    }
    dict set tracks $r count $needed
}

# heights, from the top edge down, with the tracks of each row below its nfets
set y 0.0
set frames {}
set lows {}
for {set r 0} {$r < $count} {incr r} {
    set hp 0.0
    set hn 0.0
    foreach plan [lindex $rows $r] {
        set hp [expr {max($hp, [dict get $plan wp])}]
        set hn [expr {max($hn, [dict get $plan wn])}]
    }
    set top [expr {$y - 0.37}]
    set nt [expr {$top - $hp - 2.37}]
    set low [expr {$nt + 0.3}]
    set high [expr {$low + 0.55}]
    set pb [expr {$high + 0.32}]
    set vss_y [expr {$nt - $hn - 0.76}]
    set lowest [expr {$low - 0.5 - max(0, [dict get $tracks $r count] - 1) * $pitch_track}]
    set bottom [expr {min($vss_y - 0.24, $lowest - 0.365)}]
    lappend frames [dict create top $top bottom $bottom vss_y $vss_y \
        nt $nt low $low mid [expr {$low + 0.275}] high $high pb $pb vddp_y [expr {$pb + $hp + 0.8}]]
    lappend lows $low
    set y $bottom
}
set height [expr {-$y}]
proc track_y {r net} { expr {[lindex $::lows $r] - 0.5 - [dict get $::tracks $r $net] * $::pitch_track} }

# neighbours joined at a level both reach, in li where both have it and otherwise in metal1
set bridges {}
foreach jumper $jumpers {
    lassign $jumper r x1 level1 kind1 x2 level2 kind2
    if {$kind1 eq "stub" || $kind2 eq "stub"} { continue }
    if {$kind1 ne "pad" && $kind2 ne "pad"} {
        set level low
    } elseif {$kind1 ne "pad"} {
        set level $level2
    } elseif {$kind2 ne "pad" || $level1 eq $level2} {
        set level $level1
    } else {
        continue
    }
    set layer [expr {"column" in [list $kind1 $kind2] ? "metal1" : "locali"}]
    dict set bridges $jumper [list $level $layer]
    set frame [lindex $frames $r]
    foreach x [list $x1 $x2] pin_level [list $level1 $level2] {
        lappend [expr {$layer eq "locali" ? "plain" : "bare"}] [format "%.3f %.3f" $x [dict get $frame $pin_level]]
    }
}

# drawn with the right edge at x = 0 and the top edge at y = 0
set inset [expr {-$width}]
load $cell
box values 0 0 0 0

# supply straps and rails
foreach {x1 x2 net} [list 0.2 1.2 vddp 1.5 2.5 vss [expr {$width - 2.5}] [expr {$width - 1.5}] vss [expr {$width - 1.2}] [expr {$width - 0.2}] vddp] {
    rect metal2 $x1 [expr {-$height + 0.1}] $x2 -0.1
    foreach frame $frames {
        set y [dict get $frame ${net}_y]
        foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] { via1 $x $y }
    }
}
foreach frame $frames {
    dict with frame {}
    rect metal1 0.2 [expr {$vddp_y - 0.24}] [expr {$width - 0.2}] [expr {$vddp_y + 0.24}]
    rect metal1 1.5 [expr {$vss_y - 0.24}] [expr {$width - 1.5}] [expr {$vss_y + 0.24}]
    rect nwell [expr {$start - 0.2}] [expr {$pb - 0.45}] [expr {$start + $row_length + 0.2}] [expr {$vddp_y + 0.4}]
}
tag vddp metal2 0.6 -0.4
tag vss metal2 2.0 -0.4

# gates
for {set r 0} {$r < $count} {incr r} {
    foreach plan [lindex $rows $r] { draw_gate $plan [dict get $plan x] [lindex $frames $r] }
}

# jumpers
foreach jumper $jumpers {
    lassign $jumper r x1 level1 kind1 x2 level2 kind2
    set frame [lindex $frames $r]
    if {[dict exists $bridges $jumper]} {
        lassign [dict get $bridges $jumper] level layer
        set y [dict get $frame $level]
        set half [expr {$layer eq "locali" ? 0.085 : 0.115}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        continue
    }
    set y [dict get $frame mid]
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    foreach x [list $x1 $x2] level [list $level1 $level2] {
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [dict get $frame $level]
    }
}

# stubs down to the tracks
set landings {}
foreach {net pins} $spans {
    foreach pin $pins {
        lassign $pin r x level
        if {![dict exists $tracks $r $net]} { continue }
        set y [track_y $r $net]
        rect metal2 [expr {$x - 0.1}] [dict get [lindex $frames $r] $level] [expr {$x + 0.1}] $y
        via2 $x $y
        dict lappend landings "$r $net" $x
    }
}

# landings of one net closer than the metal2 spacing are joined
dict for {key xs} $landings {
    lassign $key r net
    set y [track_y $r $net]
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} { rect metal2 $a [expr {$y - 0.14}] $b [expr {$y + 0.14}] }
    }
}

# tracks
dict for {r assigned} $tracks {
    dict for {net track} $assigned {
        if {$net eq "count"} { continue }
        lassign [dict get $segments $r $net] low high
        set y [track_y $r $net]
        rect metal3 [expr {$low - 0.165}] [expr {$y - 0.165}] [expr {$high + 0.165}] [expr {$y + 0.165}]
        if {$net in {vddp vss}} { via2 $high $y }
    }
}

# risers
dict for {net riser} $risers {
    lassign $riser x first last
    set ys {}
    for {set r [expr {max($first, 0)}]} {$r <= $last} {incr r} {
        if {![dict exists $tracks $r $net]} { continue }
        set y [track_y $r $net]
        lappend ys $y
        square via3 $x $y 0.16
        rect metal3 [expr {$x - 0.22}] [expr {$y - 0.165}] [expr {$x + 0.22}] [expr {$y + 0.165}]
    }
    set upper [expr {$first < 0 ? -0.1 : [tcl::mathfunc::max {*}$ys] + 0.165}]
    set lower [expr {$last == $count ? 0.1 - $height : [tcl::mathfunc::min {*}$ys] - 0.165}]
    rect metal4 [expr {$x - 0.165}] $lower [expr {$x + 0.165}] $upper
    if {$net in $upward} { tag $net metal4 $x -0.265 }
    if {$net in $inputs} { tag $net metal4 $x [expr {0.265 - $height}] }
}

# edge ports
foreach net $outputs {
    set r [lindex [lsort -integer [lmap pin [dict get $spans $net] { lindex $pin 0 }]] 0]
    tag $net metal3 [expr {$width - 0.45}] [track_y $r $net]
}

puts "ctrl: $count rows, [format %.2f $width] x [format %.2f $height] um"
for {set r 0} {$r < $count} {incr r} {
    puts "row $r: [llength [lindex $rows $r]] gates, [dict get $tracks $r count] tracks"
}
puts "[llength $jumpers] nets joined across the gap, [llength [lsearch -all [dict values $bridges] *locali]] of them in li and [llength [lsearch -all [dict values $bridges] *metal1]] in metal1"
foreach net $outputs {
    set r [lindex [lsort -integer [lmap pin [dict get $spans $net] { lindex $pin 0 }]] 0]
    puts "port $net metal3 y [format %.3f [track_y $r $net]]"
}
dict for {net riser} $risers { if {$net in [concat $upward $inputs]} { puts "port $net metal4 x [format %.3f [expr {[lindex $riser 0] - $width}]]" } }

gds write $out
