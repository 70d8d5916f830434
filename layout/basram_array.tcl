drc off
units internal
snap internal
set cell [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "basram_colslice"}]
set source [expr {[info exists env(LAYOUT_SOURCE)] ? $env(LAYOUT_SOURCE) : "build/layout/$cell.gds"}]
set count 16

# the array of each abutted cell, its instance prefix, the ports that abutment joins and each
# own port with the prefix of its copies
set arrays {
    basram_colslice {basram_slicearray slice
        {wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae vddp vdda vss}
        {din wd sa_out sa_out sa_outb sa_outb}}
    basram_iobit {basram_iobitarray bit
        {sae dclk iso_n vddp vdd vss}
        {din din wd wd sa_out sa_out sa_outb sa_outb dout dout}}
}
lassign [dict get $arrays $cell] array instance shared own
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/$array.gds"}]

# a metal patch under each label, the size of the cell's own
proc label_at {name layer x y} {
    set half [expr {$layer eq "metal3" ? 33 : 20}]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint $layer
    box values $x $y $x $y
    label $name c $layer
}

# magic exits 0 after an error in a script, so every failure leaves through exit 1 and no gds is left behind
file delete -force $out
if {[catch {
    if {![file exists $source]} { error "no $source" }

    # the cell is read only, so its cells are written back exactly as its own gds has them
    gds readonly true
    gds read $source
    load $cell
    select top cell
    lassign [box values] left bottom right top
    if {$left != 0} { error "$cell does not start at x = 0" }
    set pitch [expr {$right - $left}]

    # port labels of the cell
    set ports {}
    foreach name [concat $shared [dict keys $own]] {
        findlabel $name
        lassign [box values] x y
        select clear
        select area labels
        set found [lsearch -inline -index 0 [lindex [what -list] 1] $name]
        if {$found eq "" || [lindex $found 2] ne ""} { error "$cell has no label $name in its top cell" }
        dict set ports $name [list [lindex $found 1] $x $y]
    }

    # copies abutted at the cell's own width, none mirrored
    cellname create $array
    load $array
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        box values $x 0 $x 0
        getcell $cell child 0 0
        identify $instance$index
    }

    # ports, the shared ones on the first copy only, so that LVS sees the abutted joints
    foreach name $shared {
        lassign [dict get $ports $name] layer x y
        label_at $name $layer $x $y
    }
    for {set index 0} {$index < $count} {incr index} {
        dict for {name prefix} $own {
            lassign [dict get $ports $name] layer x y
            label_at $prefix$index $layer [expr {$x + $index * $pitch}] $y
        }
    }

    select top cell
    puts "$array [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um, pitch [expr {$pitch / 200.0}] um"
    gds write $out
    if {![file exists $out]} { error "no gds written to $out" }
} message]} {
    puts stderr "$array: $message"
    exit 1
}
quit -noprompt
