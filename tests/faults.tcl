#!/usr/bin/env tclsh
# Write a design with a planted fault (tests only; the generator has no such option).
#   faults.tcl FAULT CONFIG_ARGS_FILE OUT
# FAULT: wp4       replica PFET width multiplied by four
#        nomiller  Miller capacitors removed from both loops
#        nodecap   VDDctrl decoupling removed
#        rep16     both replicas cut to 16 fingers (and their mirror outputs with them)
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require tubias
lassign $argv fault cfg out

rename tubias::pair_circuit tubias::pair_circuit_clean
proc tubias::pair_circuit {p} {
    global fault
    set c [tubias::pair_circuit_clean $p]
    set devs {}
    set hit 0
    foreach dev [dict get $c devices] {
        lassign $dev name kind nets prm
        switch -- $fault {
            wp4      { if {$name eq "MRP"} { dict set prm W [expr {4 * [dict get $prm W]}]; incr hit } }
            nomiller { if {$name in {CP CN}} { incr hit; continue } }
            nodecap  { if {$name eq "CDP"} { incr hit; continue } }
            rep16    { if {$name in {MRP MRN MNRP MCRP MPRN}} { dict set prm m 16; incr hit } }
            default  { error "unknown fault '$fault'" }
        }
        lappend devs [list $name $kind $nets $prm]
    }
    if {!$hit} { error "fault '$fault' planted nothing" }
    dict set c devices $devs
    return $c
}
set f [open $cfg]; set argl [string trim [read $f]]; close $f
set args {}
foreach {k v} $argl { dict set args [string range $k 2 end] $v }
dict set args out $out
dict set args name "[file tail $out]"
dict set args layout no
tubias::generate {*}$args
puts "faults: wrote $out with fault $fault"
