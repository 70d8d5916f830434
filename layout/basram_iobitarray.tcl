drc off
units internal
snap internal
set bit [expr {[info exists env(LAYOUT_IOBIT)] ? $env(LAYOUT_IOBIT) : "build/layout/basram_iobit.gds"}]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/basram_iobitarray.gds"}]
set count 16
set shared {sae dclk iso_n vddp vdd vss}
set own {din din wd wd sa_out sa_out sa_outb sa_outb dout dout}

# a metal patch under each label, the size of the iobit's own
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
    if {![file exists $bit]} { error "no $bit" }

    # the iobit is read only, so its cells are written back exactly as its own gds has them
    gds readonly true
    gds read $bit
    load basram_iobit
    select top cell
    lassign [box values] left bottom right top
    if {$left != 0} { error "basram_iobit does not start at x = 0" }
    set pitch [expr {$right - $left}]

    # port labels of the iobit
    set ports {}
    foreach name [concat $shared [dict keys $own]] {
        findlabel $name
        lassign [box values] x y
        select clear
        select area labels
        set found [lsearch -inline -index 0 [lindex [what -list] 1] $name]
        if {$found eq "" || [lindex $found 2] ne ""} { error "basram_iobit has no label $name in its top cell" }
        dict set ports $name [list [lindex $found 1] $x $y]
    }

    # iobits abutted at the iobit's own width, none mirrored
    cellname create basram_iobitarray
    load basram_iobitarray
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        box values $x 0 $x 0
        getcell basram_iobit child 0 0
        identify bit$index
    }

    # ports, the shared ones on the first iobit only, so that LVS sees the abutted joints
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
    puts "basram_iobitarray [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um, pitch [expr {$pitch / 200.0}] um"
    gds write $out
    if {![file exists $out]} { error "no gds written to $out" }
} message]} {
    puts stderr "basram_iobitarray: $message"
    exit 1
}
quit -noprompt
