# lef.tcl: the LEF abstract of a drawn cell, written by Magic (`lef write`) from the cell's GDS.
#
# Called by `make lef` (one cell a run), with the kit's Magic set-up, which loads its technology
# (ihp-sg13g2.tech beside it) and names the supply nets VDD and VSS:
#   LEF_GDS=build/layout/CELL.gds LEF_CELL=CELL LEF_OUT=build/lef/CELL.lef \
#   LEF_PINS="PAD_P:input OUT_P:output VDD:power VSS:ground ..." \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl \
#     < /dev/null
# (no display; stdin empty, or Magic would wait for commands if the script stopped short of its end).
# LEF_PINS lists every pin of the cell as NAME:KIND, KIND one of input, output, inout (USE SIGNAL with
# that DIRECTION), power or ground (DIRECTION INOUT, USE POWER or GROUND).
#
# - Ports: the kit's GDS input makes each text on a metal's pin purpose (8/2 Metal1, 10/2 Metal2, ...,
#   134/2 TopMetal2) a port; texts on the drawing (x/0) and label (x/25) purposes stay plain labels,
#   so a pin labelled on all three is one pin. The port labels must be exactly the pins of LEF_PINS:
#   a label on the wrong purpose (a pin lost) or an inner net's pin text (a pin too many) stops the run.
#   Each port gets its class and use here (`port N class`, `port N use`): PAD_P and PAD_N are signal
#   inputs, VDD power, VSS ground.
# - `drc off`: no background DRC. `gds readonly true`: the kit's PCells (bondpad, inductor2, the MOS)
#   are read as drawn, with their layers kept.
# - Pins: each pin is its whole net as drawn, on every metal and via that Magic connects to the label
#   (Magic's default; a bondpad's octagon comes out as rectangles and POLYGONs). Magic reads no
#   inductor: a line inductor's coil is a wire to it, so a pad's pin runs on along its leg.
# - Obstructions: every other metal shape is an OBS rectangle on its layer, as drawn; and each metal's
#   no-fill keep-out (x/23, which the kit's inductor2 PCell draws on Metal1 to TopMetal2 over its
#   footprint) is an OBS on that metal too, so no one routes over or under the line inductors.
# - `-nomaster`: no GatPoly in the abstract (the kit's own LEFs carry none; no router works on poly).
# - Not `-hide`: it blocks each metal whole but makes each pin only the one rectangle of the label's
#   own tile type under the text, and a text over a via array gets a sliver: 0.06 um of TopMetal2 on
#   decap's and rail_clamp's straps, a 0.01 um point on rx_term's VSS tie ring (signoff's lef check
#   passes them all). Nor `-toplayer`: an edge pin's lower-metal stub would become an obstruction
#   whenever its net also runs on a higher metal inside.
# - Checks, read back from the written file: every pin of LEF_PINS has a port, and every port holds a
#   rectangle at least its layer's minimum width (the kit's M1.a, Mn.a, TM1.a and TM2.a).
# Magic itself exits 0 after a Tcl error or a file it cannot write: each failure here exits 1.

# A failed run leaves no LEF behind.
proc fail {msg} {
    puts stderr "lef.tcl: $msg"
    if {[info exists ::env(LEF_OUT)] && $::env(LEF_OUT) ne ""} { file delete -force $::env(LEF_OUT) }
    exit 1
}

proc main {} {
    foreach v {LEF_GDS LEF_CELL LEF_OUT LEF_PINS} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
    }
    set gds $::env(LEF_GDS)
    set cell $::env(LEF_CELL)
    set out $::env(LEF_OUT)
    file delete -force $out
    set kinds {input {input signal} output {output signal} inout {inout signal}
               power {inout power} ground {inout ground}}
    set pins {}
    foreach p $::env(LEF_PINS) {
        lassign [split $p :] name kind
        if {![dict exists $kinds $kind]} { fail "pin $p: the kind is not one of [dict keys $kinds]" }
        dict set pins $name [dict get $kinds $kind]
    }
    if {![file readable $gds]} { fail "no GDS at $gds" }

    drc off
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] in {0 ""}} { fail "$gds holds no cell $cell" }
    load $cell
    select top cell

    set seen {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set name [port $i name]
        if {![dict exists $pins $name]} { fail "$cell: port label $name is not a pin of LEF_PINS" }
        lassign [dict get $pins $name] class use
        port $i class $class
        port $i use $use
        lappend seen $name
    }
    foreach name [dict keys $pins] {
        if {$name ni $seen} { fail "$cell: pin $name has no label on its metal's pin purpose" }
    }

    lef write $out -nomaster
    if {![file exists $out]} { fail "Magic wrote no $out" }

    # The kit's minimum widths (um) by LEF layer.
    set minw {Metal1 0.16 Metal2 0.20 Metal3 0.20 Metal4 0.20 Metal5 0.20 TopMetal1 1.64 TopMetal2 2.00}
    set fh [open $out]
    set pin ""
    set ports {}
    foreach line [split [read $fh] \n] {
        set w [regexp -inline -all {\S+} $line]
        switch -- [lindex $w 0] {
            PIN { set pin [lindex $w 1]; dict set ports $pin {} }
            PORT { dict lappend ports $pin 0 }
            LAYER { set layer [lindex $w 1] }
            RECT {
                if {$pin eq "" || ![dict exists $minw $layer]} continue
                lassign [lrange $w 1 4] x1 y1 x2 y2
                set fit [expr {min(abs($x2 - $x1), abs($y2 - $y1)) >= [dict get $minw $layer] - 1e-6}]
                set ok [dict get $ports $pin]
                dict set ports $pin [lreplace $ok end end [expr {[lindex $ok end] || $fit}]]
            }
            OBS { set pin "" }
        }
    }
    close $fh
    foreach name [dict keys $pins] {
        if {![dict exists $ports $name] || [llength [dict get $ports $name]] == 0} {
            fail "$out: pin $name has no port"
        }
        if {0 in [dict get $ports $name]} {
            fail "$out: pin $name has a port with no rectangle as wide as its layer's minimum width"
        }
    }
    puts "lef.tcl: wrote $out, [dict size $pins] pins"
}

if {[catch main err]} { fail $err }
quit -noprompt
