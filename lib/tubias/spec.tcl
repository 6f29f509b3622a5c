# tubias: the spec tables (spec/spec.tsv, spec/ptat.tsv) as the generator, the check, the
# benches, the reports and the tests read them: a row by its id, its limit, its conditions.
# A limit is read here and nowhere else; nothing holds a limit's figure but the tables.
if {![llength [info commands tubias::read_tsv]]} { source [file join [file dirname [file normalize [info script]]] files.tcl] }
namespace eval tubias {
    variable spec_dir [file normalize [file join [file dirname [file normalize [info script]]] .. .. spec]]
}

# A limit's text -> {ge X} | {le X} | {abs X} | {info} | {supply NOM PCT}: at least, at most,
# within ±, printed only, the specification's global supply NOM ±PCT %. Anything else, or a
# number that is not one, is an error.
proc tubias::parse_limit {text} {
    set t [string trim $text]
    set num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {$t eq "info"} { return {info} }
    if {[regexp "^≥\\s*($num)\$" $t -> x]} { return [list ge $x] }
    if {[regexp "^≤\\s*($num)\$" $t -> x]} { return [list le $x] }
    if {[regexp {^±\s*([0-9]+\.?[0-9]*|\.[0-9]+)$} $t -> x]} { return [list abs $x] }
    if {[regexp {^([0-9]+\.?[0-9]*)\s*±\s*([0-9]+\.?[0-9]*)\s*%$} $t -> n pc]} { return [list supply $n $pc] }
    error "cannot read the limit '$text'"
}

# The row ID of spec table TABLE (spec.tsv, ptat.tsv; or a path) as a dict; an error names
# a table or a row that is not there
proc tubias::spec_row {table id} {
    variable spec_dir
    set path [expr {[file pathtype $table] eq "relative" && [file dirname $table] eq "." ? [file join $spec_dir $table] : $table}]
    if {![file exists $path]} { error "tubias: no spec table $path" }
    foreach r [read_tsv $path] {
        if {[dict get $r id] eq $id} { return $r }
    }
    error "tubias: the spec table [file tail $path] has no row '$id'"
}

# The limit of row ID (tubias::parse_limit's form); KINDS: the kinds the caller can use
proc tubias::spec_limit {table id {kinds {ge le abs}}} {
    set r [spec_row $table $id]
    if {[catch {parse_limit [dict get $r limit]} lim]} { error "tubias: row '$id' of [file tail $table]: $lim" }
    if {[lindex $lim 0] ni $kinds} { error "tubias: row '$id' of [file tail $table] has the limit '[dict get $r limit]', not one of the kinds [join $kinds {, }]" }
    return $lim
}

# Does the finite figure X hold LIM? Both ends inclusive ("at least 45" holds 45); an info
# limit holds every figure
proc tubias::limit_holds {lim x} {
    switch [lindex $lim 0] {
        ge   { return [expr {$x >= [lindex $lim 1]}] }
        le   { return [expr {$x <= [lindex $lim 1]}] }
        abs  { return [expr {abs($x) <= [lindex $lim 1]}] }
        info { return 1 }
    }
    error "tubias: no figure holds a limit of kind '[lindex $lim 0]' by itself"
}
