# The hand analysis rests on device data the script extracts from the kit's models:
# the committed data must be what the script gives today, and the document's
# generated tables and figures must be what the report writes from that data.

proc test_devdata_reproduces {} {
    set out [file join $::tbuild devdata_out]
    file delete -force $out
    lassign [run tclsh [file join $::root analysis devdata.tcl] [file join $::tbuild devdata] $out] rc msg
    if {$rc} { fail $msg }
    foreach f {replica.tsv newuser.tsv mismatch.tsv decap.tsv} {
        set a [slurp [file join $::root doc devdata $f]]
        set b [slurp [file join $out $f]]
        if {$a ne $b} { fail "doc/devdata/$f differs from a fresh extraction (run make devdata)" }
    }
    set n [llength [split [string trim [slurp [file join $out replica.tsv]]] \n]]
    if {$n < 1 + 5 * 3 * 5} { fail "replica.tsv has only $n lines" }
    note "device data reproduced: [expr {$n - 1}] replica rows, 15 new-user rows, mismatch and decoupling data"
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
