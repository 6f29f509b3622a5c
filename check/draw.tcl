#!/usr/bin/env tclsh
# A score, not a gate: N calls of the generator drawn at random from the accepted ranges, from a
# given seed, each through its own sign-off (check/signoff.tcl), and the fraction that signs off.
#   draw.tcl N SEED OUT [JOBS [FORM]]        (make draw N=20 SEED=1)
# Each parameter is drawn on its own step over its whole range: iref on 0.01 nA, nload on 1,
# wpass on 0.01 um, cmiller on 0.1 pF, the OTA's cell among the stock sizes; a draw the generator
# would refuse (its ranges, the cmiller/iref ratio, the pass current, the area) is drawn again, and
# counted. The calls run JOBS at a time (default: nproc), each on one job, in OUT/<name>, through
# make signoff's sign-off in FORM (default short: what make test gives the configurations; calls:
# the lighter check of make test's fixed list). Prints each call's verdict,
# the fraction, and for each call that does not sign off a line for spec/unmet.tsv (row
# call:NAME, form calls). Exit 0 whatever the fraction (a score); 2 on bad usage or when the
# sign-off could not run.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit

proc usage {msg} { puts stderr "draw.tcl: $msg\nusage: draw.tcl N SEED OUT \[JOBS \[FORM\]\]"; exit 2 }
lassign $argv n seed out jobs form
if {$form eq ""} { set form short }
if {$form ni {short full calls}} { usage "FORM is short, full or calls, not '$form'" }
if {![string is integer -strict $n] || $n < 1} { usage "N is a count of calls, not '$n'" }
if {![string is integer -strict $seed] || $seed < 0} { usage "SEED is a whole number, not '$seed'" }
if {$out eq ""} { usage "no output folder" }
if {$jobs eq ""} { set jobs [string trim [exec nproc]] }
if {![string is integer -strict $jobs] || $jobs < 1} { usage "JOBS is a count, not '$jobs'" }

# one value on its step from MIN to MAX (both included)
proc pick {min max step} {
    set k [expr {int(floor(($max - $min) / $step + 1e-9))}]
    return [expr {$min + $step * int(floor(rand() * ($k + 1)))}]
}
set u $tubias::user
expr {srand($seed)}
set calls {}
set refused 0
set reasons {}
while {[llength $calls] < $n} {
    set iref [pick [dict get $u iref min] [dict get $u iref max] 0.01e-9]
    set nload [expr {int([pick [dict get $u nload min] [dict get $u nload max] 1])}]
    set wpass [pick [dict get $u wpass min] [dict get $u wpass max] 0.01e-6]
    set cmiller [pick [dict get $u cmiller min] [dict get $u cmiller max] 0.1e-12]
    set k [lindex $tubias::ota_sizes [expr {int(floor(rand() * [llength $tubias::ota_sizes]))}]]
    set a [list iref [format %.2fn [expr {$iref * 1e9}]] nload $nload wpass [format %.2fu [expr {$wpass * 1e6}]] \
               cmiller [format %.1fp [expr {$cmiller * 1e12}]] ota inv_$k]
    if {[catch {tubias::accepts $a} why] || $why ne ""} {
        incr refused
        set r [expr {$why eq "" ? "error" : [lindex [regexp -inline {parameter '(\w+)'|(area)|(pass device)} $why] 0]}]
        dict incr reasons $r
        continue
    }
    lappend calls [list call_[llength $calls] $a]
}
puts "draw: seed $seed: $n calls accepted, $refused drawn and refused by the generator ([join [lmap {k v} $reasons {string cat "$k $v"}] {, }])"

# the sign-offs, JOBS at a time (tubias::run_parallel), each in OUT/<name>, its output in OUT/<name>.out
file mkdir $out
set signoff [file join $root check signoff.tcl]
set cmds {}
foreach c $calls {
    lassign $c name a
    set opts {}
    foreach {k v} $a { lappend opts --$k $v }
    lappend cmds [list [info nameofexecutable] $signoff --form $form [file join $out $name] {*}$opts --name $name]
}
set t0 [clock seconds]
set results [tubias::run_parallel $cmds $jobs [file join $out .runs]]
set ok 0
set lines {}
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
foreach c $calls r $results {
    lassign $c name a
    lassign $r rc text
    spit [file join $out $name.out] $text\n
    set args [join [lmap {k v} $a {string cat "--$k $v"}]]
    if {$rc == 0} {
        incr ok
        puts "draw: $name ($args): signs off"
        continue
    }
    if {$rc ni {1 3}} { puts stderr "draw: $name: the sign-off could not run (exit $rc):\n$text"; exit 2 }
    set stages [expr {[regexp -line {FAILS at (.*)$} $text -> s] ? $s : "refused by the generator after drawing"}]
    puts "draw: $name ($args): FAILS at $stages"
    lappend lines [join [list call:$name $name $form * unmet "—" "—" "`make draw N=$n SEED=$seed` ($args), commit $commit" "does not sign off: $stages (see the sign-off's output)" "0 (not attempted yet)"] \t]
}
set frac [expr {double($ok) / $n}]
puts "draw: [format %d $ok] of $n calls sign off in the $form form ([format %.0f [expr {100 * $frac}]] %), seed $seed, [expr {[clock seconds] - $t0}] s on $jobs jobs"
if {[llength $lines]} {
    puts "draw: lines for spec/unmet.tsv (fill in the figure and corner of each failing row):"
    puts [join $lines \n]
}
exit 0
