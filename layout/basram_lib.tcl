set inset 0

proc at {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::inset}]
    set x2 [expr {$x2 + $::inset}]
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc tag {name layer x y} {
    square $layer $x $y [expr {$layer eq "metal3" ? 0.165 : 0.1}]
    set x [expr {$x + $::inset}]
    box values [at $x] [at $y] [at $x] [at $y]
    label $name c $layer
}

proc device {type w l args} {
    set key "$type $w $l $args"
    if {![dict exists $::devices $key]} {
        dict set ::devices $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l $l m 1 nf 1 guard 0 {*}$args]
    }
    return [dict get $::devices $key]
}
set devices {}

proc place {cell x y} {
    set x [expr {$x + $::inset}]
    box values [at $x] [at $y] [at $x] [at $y]
    getcell $cell child 0 0
}

# via1 lands on vertical metal1 and a horizontal metal2 bar, via1h the other way round,
# and via2 joins a metal2 bar to a metal3 lane
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via1h {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

# a metal1 line down to a lane
proc drop {x y} { via1h $x $y; via2 $x $y }

proc line {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
proc bar {x1 x2 y} { rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
proc lane {x y1 y2} { rect metal3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2 }
proc pad {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# a source or drain pad taken to a metal2 bar
proc tap {x from y} { pad $x $from $y; via1 $x $y }

# gate contact at level y on a gate whose diffusion edge is at edge
proc gate {x edge y l} {
    gate_li $x $edge $y $l
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# the same contact stopping at li
proc gate_li {x edge y l} {
    set half [expr {max(0.135, $l / 2.0)}]
    rect poly [expr {$x - $l / 2.0}] $edge [expr {$x + $l / 2.0}] $y
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# fingers abutted on shared contacts, from the contact at x, with the gate contact of each
# finger at the level given ("-" for none)
proc strip {type w l x y levels} {
    set pitch [expr {$l + 0.29}]
    set cell [device $type $w $l topc 0 botc 0]
    set last ""
    for {set i 0} {$i < [llength $levels]} {incr i} {
        set gx [expr {$x + ($i + 0.5) * $pitch}]
        place $cell $gx $y
        set level [lindex $levels $i]
        if {$level ne "-"} {
            set edge [expr {$level > $y ? $y + $w / 2.0 : $y - $w / 2.0}]
            gate $gx $edge $level $l
            if {$level eq $last} {
                set from [expr {$gx - $pitch}]
                rect poly $from [expr {$level - 0.165}] $gx [expr {$level + 0.165}]
                rect locali $from [expr {$level - 0.085}] $gx [expr {$level + 0.085}]
                line $from $gx $level
            }
        }
        set last $level
    }
}

proc dummy {x y w l} { rect poly [expr {$x - $l / 2.0}] [expr {$y - $w / 2.0 - 0.13}] [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0 + 0.13}] }

proc rail {y} { rect metal1 0 [expr {$y - 0.15}] $::width [expr {$y + 0.15}] }

proc welltap {type x y} {
    if {$type eq "n"} { set diff nsd; set cut nsc } else { set diff psd; set cut psc }
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
    square $cut $x $y 0.085
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square mcon $x $y 0.085
}
