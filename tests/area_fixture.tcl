#!/usr/bin/env tclsh
# The fixture of drawn pair areas that tests/test_area.tcl holds the area estimate to:
#
#   tclsh tests/area_fixture.tcl OUT N ?JOBS?      (make area-fixture writes tests/cases/pair_area.tsv)
#
# draws N + 4 calls with the layout engine (tubias::draw_layout, Magic, as the generator draws)
# and writes one line per call to OUT: its parameters and the pair's bounding box as
# layout.manifest gives it (pair_area_mm2), with the engine's choice (device-column width, spare).
# The first four calls are the three configurations (configs/*.args) and the README's example of
# a refused call; the other N are spread over the accepted ranges of the README's table (every
# rule but the area row), the OTA sizes in turn: iref uniform over what the pass-current rule
# leaves for that OTA size, then nload, wpass and cmiller uniform over what the rules leave for
# that iref, from a fixed seed (the same N gives the same calls). JOBS drawings run at a time
# (default 2; one drawing takes 10 to 25 s). The first line says the command and the commit.
# Internal: tclsh tests/area_fixture.tcl --draw ID CALL DIR draws one call and prints its line.
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require tubias

# the columns of the fixture, after its header line
set columns {id iref nload wpass cmiller ota pair_area_mm2 wt spare}

# a linear congruential generator of its own (the same numbers on every Tcl): uniform in [0, 1)
proc lcg {} {
    set ::seed [expr {(1103515245 * $::seed + 12345) % 2147483648}]
    return [expr {$::seed / 2147483648.0}]
}
# a uniform pick in [lo, hi] on a grid of STEP, inside both ends
proc pick {lo hi step} {
    set a [expr {int(ceil($lo / $step - 1e-9))}]
    set b [expr {int(floor($hi / $step + 1e-9))}]
    return [expr {($a + int([lcg] * ($b - $a + 1))) * $step}]
}

# N calls spread over the accepted ranges, as dicts of the generator's parameters
proc sample {n} {
    set ::seed 20250917
    set u $tubias::user
    set sizes $tubias::ota_sizes
    set rmp [dict get $tubias::design replica_mp]
    set calls {}
    for {set i 0} {$i < $n} {incr i} {
        set k [lindex $sizes [expr {$i % [llength $sizes]}]]
        # iref: what the pass-current rule leaves for this OTA size with the fewest loads
        set ihi [expr {min([dict get $u iref max], $tubias::pass_max / ([dict get $u nload min] + 5 * $k + $rmp))}]
        set iref [pick [dict get $u iref min] $ihi 0.01e-9]
        set nmax [expr {min([dict get $u nload max], int(floor($tubias::pass_max / $iref + 1e-9)) - 5 * $k - $rmp)}]
        set nload [expr {[dict get $u nload min] + int([lcg] * ($nmax - [dict get $u nload min] + 1))}]
        set wpass [pick [dict get $u wpass min] [dict get $u wpass max] 0.01e-6]
        set clo [expr {max([dict get $u cmiller min], [dict get $tubias::ratio min] * $iref)}]
        set chi [expr {min([dict get $u cmiller max], [dict get $tubias::ratio max] * $iref)}]
        set cmiller [pick $clo $chi 0.01e-12]
        set call [list iref [format %.2fn [expr {$iref * 1e9}]] nload $nload wpass [format %.2fu [expr {$wpass * 1e6}]] cmiller [format %.2fp [expr {$cmiller * 1e12}]] ota inv_$k]
        # every call must be one the generator accepts (all rules but the area row)
        tubias::check_user $call
        lappend calls $call
    }
    return $calls
}

# the fixed calls: the configurations, the README's example of a refused call
proc fixed_calls {} {
    set calls {}
    foreach f [lsort [glob [file join $::root configs *.args]]] {
        set call {}
        foreach {k v} [string trim [tubias::slurp $f]] { dict set call [string range $k 2 end] $v }
        if {![dict exists $call ota]} { dict set call ota inv_1 }
        lappend calls $call
    }
    lappend calls {iref 0.95n nload 37 wpass 1.5u cmiller 7p ota inv_8}
    return $calls
}

# one call drawn: its fixture line
proc draw_one {id call dir} {
    file delete -force $dir
    file mkdir $dir
    set p [tubias::params [dict merge $call {out x}]]
    set m [tubias::draw_layout $p $dir]
    file delete -force $dir
    set line [list $id]
    foreach k {iref nload wpass cmiller ota} { lappend line [dict get $call $k] }
    lappend line [dict get $m pair_area_mm2] [dict get $m choice wt] [dict get $m choice spare]
    return [join $line \t]
}

if {[lindex $argv 0] eq "--draw"} {
    lassign $argv - id call dir
    puts [draw_one $id $call $dir]
    exit 0
}
if {[llength $argv] ni {2 3} || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 0} {
    puts stderr "usage: tclsh tests/area_fixture.tcl OUT N ?JOBS?"
    exit 2
}
lassign $argv out n jobs
if {$jobs eq ""} { set jobs 2 }
set calls [concat [fixed_calls] [sample $n]]
set work [file join $root build area_fixture]
# JOBS drawings at a time, each its own process (tubias::run_parallel)
set t0 [clock seconds]
set cmds {}
for {set i 0} {$i < [llength $calls]} {incr i} {
    lappend cmds [list [info nameofexecutable] [file normalize [info script]] --draw $i [lindex $calls $i] [file join $work $i.d]]
}
set results [tubias::run_parallel $cmds $jobs [file join $work runs]]
set lines {}
set failed 0
for {set i 0} {$i < [llength $calls]} {incr i} {
    lassign [lindex $results $i] rc text
    set text [string trim $text]
    if {$rc ne "0"} { puts stderr "call $i ([lindex $calls $i]) was not drawn: $text"; incr failed; continue }
    lappend lines $text
}
if {$failed} { puts stderr "$failed calls were not drawn; $out not written"; exit 1 }
# the commit: HEAD, and whether lib/ differed from it
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
if {[string trim [exec git -C $root status --porcelain -- lib]] ne ""} { append commit " with lib/ changed from it" }
set shown [expr {[file pathtype $out] eq "relative" ? $out : [file tail $out]}]
set head "# drawn pair areas: made by `tclsh tests/area_fixture.tcl $shown $n` at commit $commit, [llength $calls] calls, [expr {[clock seconds] - $t0}] s on $jobs jobs"
tubias::spit $out "$head\n[join $columns \t]\n[join $lines \n]\n"
file delete -force $work
puts "[file tail $out]: [llength $lines] calls drawn in [expr {[clock seconds] - $t0}] s"
