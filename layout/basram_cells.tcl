set pitch_track 0.63
set pitch_slot 0.7
set max_p 2.4
set max_n 1.2

proc parse_spice {path} {
    set subckts {}
    set name ""
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set subckts $name ports [lrange $words 2 end]
                dict set subckts $name body {}
            }
            .ends { set name "" }
            default { if {$name ne ""} { dict set subckts $name body [concat [dict get $subckts $name body] [list $words]] } }
        }
    }
    close $handle
    return $subckts
}

# leaf gates of a subcircuit, each as {instance type {port net ...}}
proc flatten {subckts name nets prefix} {
    set leaves {}
    set map {}
    foreach port [dict get $subckts $name ports] net $nets { dict set map $port $net }
    foreach words [dict get $subckts $name body] {
        set type [lindex $words end]
        if {![dict exists $subckts $type]} { continue }
        set local {}
        foreach node [lrange $words 1 end-1] {
            lappend local [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {[string match "*fet_01v8*" [lindex [dict get $subckts $type body] 0]]} {
            set ports {}
            foreach port [dict get $subckts $type ports] net $local { lappend ports $port $net }
            lappend leaves [list $prefix[lindex $words 0] $type $ports]
        } else {
            lappend leaves {*}[flatten $subckts $type $local "$prefix[lindex $words 0]_"]
        }
    }
    return $leaves
}

proc device_size {subckts type kind} {
    foreach words [dict get $subckts $type body] {
        if {[string match "*${kind}fet*" [lindex $words 5]]} {
            foreach item [lrange $words 6 end] {
                lassign [split $item =] key value
                set size($key) $value
            }
            return [list $size(w) $size(l)]
        }
    }
}

# the same gate drawn mirrored, its output on the left
proc mirror {plan} {
    set pins {}
    foreach pin [dict get $plan pins] { lappend pins [lreplace $pin 1 1 [expr {-[lindex $pin 1]}]] }
    set left [dict get $plan left]
    dict set plan left [expr {-[dict get $plan right]}]
    dict set plan right [expr {-$left}]
    dict set plan pins $pins
    dict set plan sign -1
    return $plan
}

proc on_grid {value} { expr {abs($value * 100 - round($value * 100)) < 1e-6} }

# contact and gate sequence of the pfet and nfet strips, alternating node and gate
proc chains {type fingers} {
    switch -glob -- $type {
        *_inv* {
            set p vddp
            set n vss
            for {set i 0} {$i < $fingers} {incr i} {
                lappend p a [expr {$i % 2 ? "vddp" : "y"}]
                lappend n a [expr {$i % 2 ? "vss" : "y"}]
            }
            return [list $p $n]
        }
        *_nand2* { return {{y a vddp b y} {y a n1 b vss}} }
        *_nand3* { return {{y a vddp b y c vddp} {y a n1 b n2 c vss}} }
        *_nor2* { return {{vddp a n1 b y} {y a vss b y}} }
        *_cinv { return {{vddp a p1 en_b y} {vss a n1 en y}} }
        *_tg* { return {{a en_b y} {a en y}} }
    }
    error "no strips for $type"
}

# geometry of one gate from its first contact, with its pins at the gap levels low, mid and high
proc plan_gate {subckts instance type ports} {
    lassign [device_size $subckts $type p] wp l
    lassign [device_size $subckts $type n] wn
    set wp [expr {double($wp)}]
    set wn [expr {double($wn)}]
    set fingers 1
    if {[string match *_inv* $type]} {
        while {$wp / $fingers > $::max_p || $wn / $fingers > $::max_n || ![on_grid [expr {$wp / $fingers}]] || ![on_grid [expr {$wn / $fingers}]]} { incr fingers }
    }
    set wp [expr {$wp / $fingers}]
    set wn [expr {$wn / $fingers}]
    lassign [chains $type $fingers] pchain nchain
    set pitch [expr {$l + 0.29}]
    set gates [expr {[llength $pchain] / 2}]
    set net [dict create vddp vddp vss vss {*}$ports]

    # gate pads
    set pads {}
    set last 0
    for {set i 0} {$i < $gates} {incr i} {
        set pgate [lindex $pchain [expr {2 * $i + 1}]]
        set ngate [lindex $nchain [expr {2 * $i + 1}]]
        set x [expr {($i + 0.5) * $pitch}]
        if {$pgate eq $ngate} {
            if {$i == 0 || $pgate ne [lindex $pchain [expr {2 * $i - 1}]]} {
                lappend pads [list [dict get $net $pgate] shared $x [expr {$i % 2 ? "high" : "low"}] $x]
            } else {
                lset pads end 4 $x
            }
        } else {
            lappend pads [list [dict get $net $pgate] p $x high $x]
            lappend pads [list [dict get $net $ngate] n [expr {$x + $pitch}] low $x]
        }
        set last [expr {max($last, [lindex $pads end 2])}]
    }

    # signal contacts joined above the pfets and below the nfets, on a vertical at one side
    set joins {}
    for {set k 0} {$k <= $gates} {incr k} {
        foreach chain [list $pchain $nchain] side {p n} {
            set node [lindex $chain [expr {2 * $k}]]
            if {$node in {vddp vss} || ![dict exists $ports $node]} { continue }
            dict lappend joins [dict get $net $node] [list $side [expr {$k * $pitch}]]
        }
    }
    set right [expr {max($gates * $pitch + 0.4, $last + 0.5)}]
    set left -0.4
    set verticals {}
    foreach {name contacts} $joins {
        set x [expr {[llength $joins] == 4 && [lindex $contacts 0 1] == 0 ? $left : $right}]
        lappend verticals [list $name $x $contacts]
    }
    set span_left [expr {[llength $verticals] > 1 ? $left - 0.3 : -0.2}]
    set span_right [expr {$right + 0.2}]

    # a single inverter takes its gate contact beside the column and joins its drains across the gap
    if {[string match *_inv* $type] && $fingers == 1} {
        set pads [list [list [dict get $net a] shared [expr {$pitch - 0.43}] low [expr {$pitch / 2.0}]]]
        set verticals [list [list [dict get $net y] $pitch through]]
        set span_left -0.35
        set span_right [expr {$pitch + 0.36}]
    }

    set pins {}
    foreach pad $pads { lappend pins [list [lindex $pad 0] [lindex $pad 2] [lindex $pad 3] pad] }
    foreach vertical $verticals {
        set sides [lsort -unique [lmap contact [lindex $vertical 2] { lindex $contact 0 }]]
        set kind [expr {[lindex $vertical 2] eq "through" ? "through" : $sides eq {n p} ? "column" : "stub"}]
        lappend pins [list [lindex $vertical 0] [lindex $vertical 1] [expr {[lindex $vertical 2] eq "through" ? "high" : "mid"}] $kind]
    }
    return [dict create instance $instance type $type wp $wp wn $wn l $l pitch $pitch \
        pchain $pchain nchain $nchain net $net pads $pads verticals $verticals pins $pins \
        left $span_left right $span_right sign 1]
}

# pins joined in metal1 need no via1, and pins joined in li need no metal, listed by their place
set bare {}
set plain {}
proc needs_via {x y} { expr {[format "%.3f %.3f" $x $y] ni $::bare && [needs_metal $x $y]} }
proc needs_metal {x y} { expr {[format "%.3f %.3f" $x $y] ni $::plain} }

# one gate drawn at origin x in a row whose frame gives the levels
proc draw_gate {plan x0 frame} {
    dict with frame {}
    dict with plan {}
    set s $sign
    set gates [expr {[llength $pchain] / 2}]

    # devices and supply straps
    # a single inverter's contacts stop at li, as the metal1 over its drains and sources added
    # about a quarter to the wiring of each chain stage
    set cover [expr {[lindex $verticals 0 2] eq "through" ? {viasrc 0 viadrn 0} : {}}]
    set pcell [device pfet $wp $l topc 0 botc 0 {*}$cover]
    set ncell [device nfet $wn $l topc 0 botc 0 {*}$cover]
    for {set i 0} {$i < $gates} {incr i} {
        set x [expr {$x0 + $s * ($i + 0.5) * $pitch}]
        place $pcell $x [expr {$pb + $wp / 2.0}]
        place $ncell $x [expr {$nt - $wn / 2.0}]
    }
    for {set k 0} {$k <= $gates} {incr k} {
        set x [expr {$x0 + $s * $k * $pitch}]
        if {[lindex $pchain [expr {2 * $k}]] eq "vddp"} {
            rect locali [expr {$x - 0.085}] [expr {$pb + $wp - 0.1}] [expr {$x + 0.085}] $vddp_y
            welltap n $x $vddp_y
        }
        if {[lindex $nchain [expr {2 * $k}]] eq "vss"} {
            rect locali [expr {$x - 0.085}] [expr {$nt - $wn + 0.1}] [expr {$x + 0.085}] $vss_y
            welltap p $x $vss_y
        }
    }

    # gates and their pads
    set levels [dict create low $low high $high]
    for {set i 0} {$i < $gates} {incr i} {
        set x [expr {$x0 + $s * ($i + 0.5) * $pitch}]
        if {[lindex $pchain [expr {2 * $i + 1}]] eq [lindex $nchain [expr {2 * $i + 1}]]} {
            rect poly [expr {$x - $l / 2.0}] $nt [expr {$x + $l / 2.0}] $pb
        }
    }
    foreach pad $pads {
        lassign $pad name side x level last
        set x [expr {$x0 + $s * $x}]
        set last [expr {$x0 + $s * $last}]
        set y [dict get $levels $level]
        switch $side {
            shared {
                if {[needs_metal $x $y]} { gate $x [expr {$y - 0.165}] $y $l } else { gate_li $x [expr {$y - 0.165}] $y $l }
            }
            p { gate $x $pb $y $l }
            n {
                set from [expr {$x - $s * $pitch}]
                rect poly [expr {$from - $l / 2.0}] $nt [expr {$from + $l / 2.0}] [expr {$y + 0.165}]
                gate $x [expr {$y - 0.165}] $y $l
                rect poly $from [expr {$y - 0.165}] $x [expr {$y + 0.165}]
            }
        }
        if {$side eq "shared" && $last != $x} { rect poly $x [expr {$y - 0.165}] $last [expr {$y + 0.165}] }
        if {[needs_via $x $y]} { via1h $x $y }
    }

    # joined contacts
    foreach vertical $verticals {
        lassign $vertical name x contacts
        set x [expr {$x0 + $s * $x}]
        if {$contacts eq "through"} {
            rect locali [expr {$x - 0.085}] [expr {$nt - 0.1}] [expr {$x + 0.085}] [expr {$pb + 0.1}]
            if {[needs_metal $x $high]} {
                pad $x [expr {$nt + 0.1}] [expr {$pb - 0.1}]
                square mcon $x $mid 0.085
            }
            if {[needs_via $x $high]} { via1h $x $high }
            continue
        }
        set low_end $mid
        set high_end $mid
        foreach contact $contacts {
            lassign $contact side cx
            set cx [expr {$x0 + $s * $cx}]
            if {$side eq "p"} {
                set high_end [expr {$pb + $wp + 0.3}]
                pad $cx [expr {$pb + $wp - 0.1}] $high_end
                line [expr {min($cx, $x) - 0.115}] [expr {max($cx, $x) + 0.115}] $high_end
            } else {
                set low_end [expr {$nt - $wn - 0.265}]
                pad $cx $low_end [expr {$nt - $wn + 0.1}]
                line [expr {min($cx, $x) - 0.115}] [expr {max($cx, $x) + 0.115}] $low_end
            }
        }
        pad $x [expr {$low_end - 0.115}] [expr {$high_end + 0.115}]
        if {[needs_via $x $mid]} { via1h $x $mid }
    }
}
