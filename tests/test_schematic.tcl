# The xschem schematic is the device list: netgen compares xschem's netlist of each
# block with the reference SPICE written straight from the device list, pins and
# sizes included. A planted size error must be caught.

proc netgen_match {a b cell report} {
    global env
    file delete -force $report
    run netgen -batch lvs "$a $cell" "$b $cell" $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $report
    if {![file exists $report]} { fail "netgen wrote no report for $cell" }
    set r [slurp $report]
    return [expr {[regexp -line {^Final result: Circuits match uniquely\.} $r] && ![regexp {Property errors were found} $r]}]
}

proc test_schematic_is_device_list {} {
    foreach d [lsort [glob -directory [file join $::root designs] -type d *]] {
        set name [file tail $d]
        set b [file join $::tbuild schem $name]
        lassign [run tclsh [file join $::root sim run.tcl] netlist $d $b] rc msg
        if {$rc} { fail "$name: $msg" }
        foreach cell {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat} {
            set x [file join $b netlist schematic $cell.spice]
            set ref [file join $b lvs $cell.reference.spice]
            # the tops' references hold their subcircuits too
            set text ""
            set subs {tubias_top {tubias_pair tubias_ota tubias_top}
                tubias_top_ptat {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat}}
            foreach sub [expr {[dict exists $subs $cell] ? [dict get $subs $cell] : [list $cell]}] {
                append text [slurp [file join $d ref $sub.spice]]
            }
            spit $ref $text
            set std $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            # the standard cells must be known on both sides (no black boxes)
            spit [file join $b lvs $cell.x.spice] ".include $std\n[slurp $x]"
            spit [file join $b lvs $cell.ref.spice] ".include $std\n[slurp $ref]"
            if {![netgen_match [file join $b lvs $cell.x.spice] [file join $b lvs $cell.ref.spice] $cell [file join $b lvs $cell.txt]]} {
                fail "$name/$cell: xschem netlist and device list differ (see [file join $b lvs $cell.txt])"
            }
        }
        note "$name: schematics of the pair, the OTA, the top, the PTAT reference and the top fed by it match the device lists (netgen, sizes included)"
    }
}

proc test_schematic_check_catches_faults {} {
    set d [file join $::root designs tubias_n16]
    set b [file join $::tbuild schem_fault tubias_n16]
    lassign [run tclsh [file join $::root sim run.tcl] netlist $d $b] rc msg
    if {$rc} { fail $msg }
    set std $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    spit [file join $b lvs tubias_pair.x.spice] ".include $std\n[slurp [file join $b netlist schematic tubias_pair.spice]]"
    spit [file join $b lvs good.spice] ".include $std\n[slurp [file join $d ref tubias_pair.spice]]"
    if {![netgen_match [file join $b lvs tubias_pair.x.spice] [file join $b lvs good.spice] tubias_pair [file join $b lvs good.txt]]} {
        fail "the unfaulted pair does not match; nothing to plant into"
    }
    set ref [slurp [file join $d ref tubias_pair.spice]]
    foreach {what pat rep} {
        "replica PFET width x4" {(XMRP [^\n]* W=)1\.0} {\14.0}
        "pass gate on the wrong net" {XMPP VDDC gp} {XMPP VDDC gn}
    } {
        set bad [regsub $pat $ref $rep]
        if {$bad eq $ref} { fail "could not plant '$what'" }
        spit [file join $b lvs bad.spice] ".include $std\n$bad"
        if {[netgen_match [file join $b lvs tubias_pair.x.spice] [file join $b lvs bad.spice] tubias_pair [file join $b lvs bad.txt]]} {
            fail "netgen did not catch: $what"
        }
    }
    note "caught: replica PFET width x4, pass gate on the wrong net"
}
