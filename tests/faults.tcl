#!/usr/bin/env tclsh
# Write a design with a planted fault (tests only; the generator has no such option).
#   faults.tcl FAULT CONFIG_ARGS_FILE OUT
# FAULT: wp4       replica PFET width multiplied by four
#        nomiller  Miller capacitors removed from both loops
#        nodecap   VDDctrl decoupling removed
#        rep16     both replicas cut to 16 fingers (and their mirror outputs with them)
#        assist8   eight overshoot-assist units (MSQ) instead of the generator's two
#        nokick    PTAT reference: the start-up kick's capacitor removed
#        q2half    PTAT reference: half of Q2's emitters tied off (emitter ratio 4 instead of 8)
#        smallmirror PTAT reference: mirror and pair at a quarter of their gate area (W/2, L/2)
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require tubias
lassign $argv fault cfg out

# the block each fault is planted in
set block [expr {$fault in {nokick q2half smallmirror} ? "ptat" : "pair"}]
rename tubias::${block}_circuit tubias::${block}_circuit_clean
proc tubias::${block}_circuit {p} [string map [list @BLOCK@ $block] {
    global fault
    set c [tubias::@BLOCK@_circuit_clean $p]
    set devs {}
    set hit 0
    foreach dev [dict get $c devices] {
        lassign $dev name kind nets prm
        switch -- $fault {
            wp4      { if {$name eq "MRP"} { dict set prm W [expr {4 * [dict get $prm W]}]; incr hit } }
            nomiller { if {$name in {CP CN}} { incr hit; continue } }
            nodecap  { if {$name in {CDP CDM}} { incr hit; continue } }
            rep16    { if {$name in {MRP MRN MNRP MCRP MPRN}} { dict set prm m 16; incr hit } }
            assist8  { if {$name eq "MSQ"} { dict set prm m 8; incr hit } }
            nokick   { if {$name eq "CS"} { incr hit; continue } }
            q2half   { if {[regexp {^Q2_(\d+)$} $name -> i] && $i > [dict get $p ptat_n] / 2} { dict set nets E VSS; incr hit } }
            smallmirror { if {$name in {MP3 MP4 MP5 MN1 MN2}} { dict set prm W [expr {[dict get $prm W] / 2.0}]; dict set prm L [expr {[dict get $prm L] / 2.0}]; incr hit } }
            default  { error "unknown fault '$fault'" }
        }
        lappend devs [list $name $kind $nets $prm]
    }
    if {!$hit} { error "fault '$fault' planted nothing" }
    dict set c devices $devs
    return $c
}]
set f [open $cfg]; set argl [string trim [read $f]]; close $f
set args {}
foreach {k v} $argl { dict set args [string range $k 2 end] $v }
dict set args out $out
dict set args name "[file tail $out]"
dict set args layout no
tubias::generate {*}$args
puts "faults: wrote $out with fault $fault"
