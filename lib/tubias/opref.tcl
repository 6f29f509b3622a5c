# tubias: the operating point a start-up bench holds its transient's end against.
# The start-up benches (benches.tcl bench_startup) compare the state their transient ends in
# with the solution the operating-point bench of the same feed (op for startup, op_ptat for
# startup_ptat) found at the same corner, on the same netlists: a plain `op` of their own was
# seen to land on another DC solution of the block (the reference at 17 uA, the kit's resistor
# model's non-physical solution: the 64-load extraction at tt, 27 C, 1.98 V, R high), and a
# .nodeset that would steer it there steers the transient's own operating point at t = 0 as
# well (benches.tcl dut says what that did to the reference's start). The op bench's figures
# come to the bench as ngspice constants (.csparam), in a file that sim/run.tcl writes beside
# the deck for each run and datasheet/cace_run.tcl writes for CACE's templates:
#   op_vddc, op_vssc  the rails (V), from the op bench's node voltages (its .nodeset: seven
#                     digits, where its result file prints six)
#   op_iref           the current the reference delivers into IREF (A), op_ptat's iref_del;
#                     only for the bench fed by the reference
# Sourced by the package and by sim/run.tcl.

namespace eval tubias {}

# The text of that file: OPBENCH (op or op_ptat) at CORNER, whose node voltages are NODESET's
# text (sim/run.tcl nodeset_write: ".nodeset v(NAME)=VALUE" lines) and whose result is RES's
# text ("KEY VALUE" lines). An error, a sentence, when a figure it needs is missing or not a
# finite number.
proc tubias::opref_text {opbench corner nodeset res} {
    set out [list "* the operating point of $opbench at $corner, which the start-up's end is held against" \
                 "* (written by tubias::opref_text from its node voltages and its result)"]
    foreach node {vddc vssc} {
        if {![regexp -line "^\\.nodeset v\\($node\\)=(\\S+)\$" $nodeset -> v]} {
            error "the node voltages of $opbench at $corner have no v($node)"
        }
        lappend out ".csparam op_$node=[opref_number $v "v($node) of $opbench at $corner"]"
    }
    if {$opbench eq "op_ptat"} {
        if {![regexp -line {^iref_del (\S+)$} $res -> v]} { error "the result of $opbench at $corner has no iref_del" }
        lappend out ".csparam op_iref=[format %.9g [expr {[opref_number $v "iref_del of $opbench at $corner"] * 1e-9}]]"
    }
    return [join $out \n]\n
}

# V as a finite decimal number, or an error naming WHAT
proc tubias::opref_number {v what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || !(abs(double($v)) < Inf)} {
        error "$what is '[string range $v 0 29]', not a finite number"
    }
    return $v
}

# The op bench a start-up bench's text holds its end against: op for @OPREF@, op_ptat for
# @OPREF_PTAT@, "" for a bench without either
proc tubias::opref_bench {text} {
    if {[regexp {@OPREF(_PTAT)?@} $text -> sfx]} { return op[string tolower $sfx] }
    return ""
}
