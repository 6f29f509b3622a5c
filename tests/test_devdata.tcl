# The hand analysis rests on device data the script extracts from the kit's models:
# the committed data must be what the script gives today, and the document's
# generated tables and figures must be what the report writes from that data.

# A sample of the corners (typical, slow-cold, fast-hot, both skews) is extracted afresh
# and must give the committed rows byte for byte; `make devdata` reruns every corner.
set ::devdata_sample {tt_27 ss_0 ff_80 sf_0 fs_80}
proc devdata_rows {path corners} {
    set lines [split [string trim [slurp $path]] \n]
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] {
        set f [split $l \t]
        if {[string is integer -strict [lindex $f 1]] && "[lindex $f 0]_[lindex $f 1]" ni $corners} { continue }
        lappend out $l
    }
    return $out
}

proc test_devdata_reproduces {} {
    set out [file join $::tbuild devdata_out]
    file delete -force $out
    lassign [run tclsh [file join $::root analysis devdata.tcl] [file join $::tbuild devdata] $out $::devdata_sample] rc msg
    if {$rc} { fail $msg }
    foreach f {replica.tsv newuser.tsv mismatch.tsv decap.tsv} {
        set a [devdata_rows [file join $::root doc devdata $f] $::devdata_sample]
        set b [devdata_rows [file join $out $f] $::devdata_sample]
        if {$a ne $b} { fail "doc/devdata/$f differs from a fresh extraction at the sampled corners (run make devdata)" }
        if {[llength $b] < 2} { fail "$f: the fresh extraction has no rows" }
    }
    # the comparison sees a changed figure
    set t [slurp [file join $out replica.tsv]]
    set bad [string map {"\ttt\t27\t1e-09\t" "\ttt\t27\t1e-09\t9"} $t]
    regsub -line {^(tt\t27\t1e-09\t)[0-9.]+} $t {\10.999} bad
    spit [file join $out replica.bad.tsv] $bad
    if {[devdata_rows [file join $out replica.bad.tsv] $::devdata_sample] eq [devdata_rows [file join $::root doc devdata replica.tsv] $::devdata_sample]} { fail "a changed figure went unseen" }
    set n [expr {[llength [devdata_rows [file join $out replica.tsv] $::devdata_sample]] - 1}]
    note "device data reproduced at $::devdata_sample: $n replica rows, new-user, mismatch and decoupling rows"
}

proc test_doc_tables_current {} {
    set doc [file join $::root doc hand-analysis.md]
    set out [file join $::tbuild hand-analysis.md]
    lassign [run tclsh [file join $::root analysis report.tcl] $doc [file join $::root doc devdata] $out] rc msg
    if {$rc} { fail $msg }
    if {[slurp $doc] ne [slurp $out]} { fail "doc/hand-analysis.md is stale against doc/devdata (run make doc)" }
    # and the comparison sees a retyped figure
    set bad [regsub {(<!--v:vmin_1n-->)[^<]*} [slurp $doc] {\11.20}]
    spit [file join $::tbuild hand-analysis.bad.md] $bad
    lassign [run tclsh [file join $::root analysis report.tcl] [file join $::tbuild hand-analysis.bad.md] [file join $::root doc devdata] [file join $::tbuild hand-analysis.fixed.md]] rc msg
    if {[slurp [file join $::tbuild hand-analysis.fixed.md]] eq $bad} { fail "a retyped figure was not rewritten" }
    set nt [regexp -all {<!--t:} [slurp $doc]]
    set nv [regexp -all {<!--v:} [slurp $doc]]
    note "hand analysis current: $nt generated tables, $nv generated figures"
}

# The offset table against the OTA's cell size (doc/devdata/ota_size.tsv, make ota-size) can
# be made again: the generator accepts a call for every stock size, and it is the call the
# committed table names (a tighter range once refused the largest cells and nobody saw it)
proc test_ota_size_calls {} {
    set b [file join $::tbuild ota_size_plan]
    file delete -force $b
    lassign [run tclsh [file join $::root analysis ota_size.tcl] $b "" 1 plan] rc out
    if {$rc} { fail "analysis/ota_size.tcl: $out" }
    set planned {}
    foreach {- k n i} [regexp -all -inline -line {^inv_(\d+): nload (\d+), iref (\S+) nA$} $out] { dict set planned $k [list $n $i] }
    set rows [read_tsv [file join $::root doc devdata ota_size.tsv]]
    if {[llength $rows] != [dict size $planned] || ![llength $rows]} { fail "[dict size $planned] sizes planned, [llength $rows] in doc/devdata/ota_size.tsv" }
    foreach r $rows {
        set k [dict get $r k]
        if {![dict exists $planned $k]} { fail "inv_$k is in the table but not planned" }
        lassign [dict get $planned $k] n i
        if {$n != [dict get $r nload] || abs($i - [dict get $r iref_nA]) > 1e-9} {
            fail "inv_$k: the table was made with nload [dict get $r nload], iref [dict get $r iref_nA] nA; the generator now takes nload $n, iref $i nA (run make ota-size)"
        }
    }
    note "every OTA size has an accepted call, the one the committed table names: [join [lmap {k c} $planned {format "inv_%s %s/%s nA" $k {*}$c}] {, }]"
}
