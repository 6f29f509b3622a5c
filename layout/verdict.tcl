# What the layout flow (layout/run.tcl) decides DRC and LVS by: a KLayout report's categories
# and items, the rule categories the kit's deck runs with its groups on, and one cell's LVS
# verdict from netgen's report and Magic's extraction log. The tests (tests/test_layout.tcl)
# call these procs directly as well as through the flow.
namespace eval tubias::layv {}

# A KLayout report database's text -> dict categories (names, in order), items (count),
# bycat (category -> count). A report without its categories or its items section is an
# error: an empty section is written as <items/> or <items></items>, a missing one is a
# report cut short.
proc tubias::layv::lyrdb {text} {
    if {![regexp {<categories>(.*)</categories>} $text -> cats] && ![regexp {<categories/>} $text]} {
        error "the report has no categories section"
    }
    set names {}
    if {[info exists cats]} {
        foreach {- n} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $cats] { lappend names [string trim $n ']}
    }
    set by {}
    set n 0
    if {[regexp {<items>(.*)</items>} $text -> items]} {
        foreach {- c} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>\s*|<tags/>\s*)?<category>([^<]*)</category>} $items] {
            dict incr by [string trim $c ']
        }
        set n [regexp -all {<item>} $items]
    } elseif {![regexp {<items/>} $text]} {
        error "the report has no items section"
    }
    return [dict create categories $names items $n bycat $by]
}

# A KLayout report database's items, in order: one dict each, category (without its quotes),
# cell (the cell the item is reported in) and values (the texts of its values). An item
# without its category, its cell or a value is an error: a report cut short or of another shape.
proc tubias::layv::lyrdb_items {text} {
    if {![regexp {<items>(.*)</items>} $text -> body]} {
        if {[regexp {<items/>} $text]} { return {} }
        error "the report has no items section"
    }
    set out {}
    set n 0
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        incr n
        if {![regexp {<category>([^<]*)</category>} $item -> cat]} { error "item $n has no category" }
        if {![regexp {<cell>([^<]*)</cell>} $item -> cell] || [string trim $cell] eq ""} { error "item $n ($cat) names no cell" }
        set vals [lmap {- v} [regexp -all -inline {<value>([^<]*)</value>} $item] {string trim $v}]
        if {![llength $vals]} { error "item $n ($cat) has no value" }
        lappend out [dict create category [string trim $cat '] cell [string trim $cell] values $vals]
    }
    if {$n != [regexp -all {<item>} $body]} { error "the items section holds an item that does not close" }
    return $out
}

# The first point of a KLayout item's value ("edge-pair: (x,y;x,y)|(x,y;x,y)", "polygon:
# (x,y;...)", "box: (x,y;x,y)", "edge: ...", "text: ..."): {x y} in micrometres; an error when the
# value holds no point.
proc tubias::layv::value_point {value} {
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp "^\[a-z-\]+:\\s*\\(?\\s*($num)\\s*,\\s*($num)" $value -> x y]} { error "the value '[string range $value 0 79]' holds no point" }
    return [list $x $y]
}

# The items of a run on SHEET (the cell holding each checked cell once: PLACED, a dict cell ->
# {x0 y0 x1 y1} in the sheet's micrometres) counted by the cell they belong to: an item that
# KLayout reports in a cell is that cell's own, in every context it stands in (a checked cell,
# or a device or stock cell under its own name); an item it reports on the sheet arose from a
# cell's context there, the cell alone, and counts for the placed cell whose box holds its first
# point, or for SHEET when none does. Each item gets the key where (the cell it counts for).
# Returns {counts items}: counts a dict cell -> items; an item on the sheet whose point cannot
# be read is an error.
proc tubias::layv::attribute {items sheet placed} {
    set counts {}
    set out {}
    foreach it $items {
        set c [dict get $it cell]
        if {$c eq $sheet} {
            lassign [value_point [lindex [dict get $it values] 0]] x y
            set c $sheet
            dict for {name box} $placed {
                lassign $box x0 y0 x1 y1
                if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { set c $name; break }
            }
        }
        dict incr counts $c
        lappend out [dict set it where $c]
    }
    return [list $counts $out]
}

# The rule categories the deck's text writes (.output("name", ...)) with its groups set as
# FLAGS (a dict of its switches: FEOL, BEOL, OFFGRID, SEAL, FLOATING_MET, SRAM_EXCLUDE and the
# condition "backend_flow = AL", each 1 or 0); unique, in the deck's order. A category under a
# condition FLAGS does not name is an error: the deck changed and this reading must follow.
proc tubias::layv::deck_categories {text flags} {
    set stack {}
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {[string match #* $l]} { continue }
        if {[regexp {^if\s+([^#]*?)\s*(#.*)?$} $l -> cond]} {
            # the deck's own set-up reads its command-line switches ($feol ...): always run
            if {[string match {$*} $cond]} { lappend stack 1 } elseif {[dict exists $flags $cond]} { lappend stack [dict get $flags $cond] } else { lappend stack ? }
            continue
        }
        if {[regexp {^(def|class|module)\s} $l] || [regexp {\mdo(\s*\|[^|]*\|)?\s*$} $l]} { lappend stack 1; continue }
        if {[regexp {^else(\s|$)} $l]} {
            lset stack end [dict get {1 0 0 1 ? ?} [lindex $stack end]]
            continue
        }
        if {[regexp {^end(\s|$|#)} $l]} {
            if {![llength $stack]} { error "the deck has an end without its block at line $n" }
            set stack [lrange $stack 0 end-1]
            continue
        }
        foreach {- name} [regexp -all -inline {\.output\(\s*["']([^"']+)["']} $l] {
            if {"0" in $stack} { continue }
            if {"?" in $stack} { error "the deck's category $name (line $n) is under a condition the reading does not know" }
            if {$name ni $out} { lappend out $name }
        }
    }
    if {[llength $stack]} { error "the deck's blocks do not close ([llength $stack] open at its end)" }
    return $out
}

# Magic's shorted-port warnings during the extraction, by the cell being extracted when each
# was printed (LOG: Magic's log of the LVS script; the lines after the extraction, where
# ext2spice repeats them, are not read) -> dict cell -> lines
proc tubias::layv::shorted_by_cell {log} {
    set out {}
    set cell ""
    foreach line [split $log \n] {
        if {[regexp {^EXTRACTED } $line]} { break }
        if {[regexp {^Extracting (\S+) into } $line -> cell]} { continue }
        if {[regexp {electrically shorted} $line] && $cell ne ""} { dict lappend out $cell [string trim $line] }
    }
    return $out
}

# One cell's LVS verdict: REPORT netgen's report text ("" when there is none), RUNERR what
# running netgen said when it could not run ("" when it ran), SHORTED Magic's shorted-port
# lines for the cell. Returns {ok reasons}: ok 1 only when the report ends in "Circuits match
# uniquely.", with no property error, no black box of a tubias cell or a stock cell, and no
# shorted port.
proc tubias::layv::lvs_cell {report runerr shorted} {
    set why {}
    if {$runerr ne ""} { lappend why "netgen did not run: $runerr" }
    if {$report eq ""} {
        lappend why "netgen wrote no report"
    } elseif {![regexp -line {^Final result: (.*)$} $report -> final]} {
        lappend why "the report has no final result (cut short)"
    } elseif {$final ne "Circuits match uniquely."} {
        lappend why "netgen: $final"
    }
    if {[regexp {Property errors were found} $report]} { lappend why "property errors" }
    set bb [regexp -all -inline -line {^.*(tubias_\w+|sky130_fd_sc_hd__\w+).*black box.*$} $report]
    if {[llength $bb]} { lappend why "black box: [join $bb {; }]" }
    if {[llength $shorted]} { lappend why "Magic: [join $shorted {; }]" }
    return [list [expr {![llength $why]}] $why]
}

# tubias's own check of every drawn finger against the device list (netgen sums parallel
# fingers: one finger of 48 drawn 20 % narrow moves the sum by 0.4 %, inside its 1 %). LAY:
# the extraction of CELL (ext2spice of its own .ext: the unit cells as subcircuits, one device
# line per finger, w and l in um; a line continued on "+" lines is read whole); DEVICES: the
# device list of the cell (tubias::pair_circuit or ptat_circuit: name kind nets parameters W L
# m, or MF for a MIM); UNITS: the layout's units {device cell x y} (layout.manifest units or
# ptat_units; a unit cell may hold several fingers, as a MOS capacitor's cells do). Every cell
# with a device that CELL instances must be a unit of the device list, drawn as many times as
# the layout plans it, and each of its fingers as wide and long as each device it stands for
# gives: W × m over all the fingers of the device's units, and L.
# Returns the problems, one sentence each.
proc tubias::layv::fingers {lay cell devices units} {
    set cells {}
    set inst {}
    set cur ""
    # one line per element: the "+" continuation lines joined to theirs
    set lines {}
    foreach line [split $lay \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        if {[regexp {^\.subckt (\S+)} $line -> cur]} { continue }
        if {[regexp {^\.ends} $line]} { set cur ""; continue }
        if {$cur eq ""} { continue }
        if {[regexp {^X\S* .* (sky130_fd_pr__\S+) .*\mw=(\S+) l=(\S+)} $line -> type w l]} {
            dict lappend cells $cur [list $type $w $l]
        } elseif {$cur eq $cell && [regexp {^X\S+ .* (\S+)\s*$} $line -> c]} {
            dict incr inst $c
        }
    }
    if {![dict size $inst]} { return [list "the extraction holds no instance in $cell"] }
    set dev {}
    foreach d $devices {
        lassign $d name kind nets prm
        if {[dict exists $prm W] && [dict exists $prm L]} {
            set m [expr {[dict exists $prm m] ? [dict get $prm m] : ([dict exists $prm MF] ? [dict get $prm MF] : 1)}]
            dict set dev $name [list [dict get $prm W] [dict get $prm L] $m]
        }
    }
    # the units of each cell, and the fingers each device is drawn as (the device lines of its
    # units' cells)
    set udev {}
    set nfing {}
    foreach u $units {
        lassign $u d c
        dict lappend udev $c $d
        dict incr nfing $d [expr {[dict exists $cells $c] ? [llength [dict get $cells $c]] : 1}]
    }
    set p {}
    dict for {c n} $inst {
        if {![dict exists $cells $c]} { continue }
        set fs [dict get $cells $c]
        if {![dict exists $udev $c]} { lappend p "$cell draws $c ([join [lsort -unique [lmap f $fs {lassign $f t w l; expr {"$t w=$w l=$l"}}]] {, }]) $n time(s), and it is no unit of the device list"; continue }
        set planned [llength [dict get $udev $c]]
        if {$n != $planned} { lappend p "$cell draws $c $n time(s); the layout plans $planned ([join [lsort -unique [dict get $udev $c]] {, }])" }
        foreach d [lsort -unique [dict get $udev $c]] {
            if {![dict exists $dev $d]} { lappend p "$c stands for $d, which the device list does not hold"; continue }
            lassign [dict get $dev $d] W L m
            set wf [expr {double($W) * $m / [dict get $nfing $d]}]
            foreach f [lsort -unique $fs] {
                lassign $f type w l
                if {abs($w - $wf) > 1e-4 || abs($l - $L) > 1e-4} { lappend p "$d: a finger ($c) is drawn w=$w l=$l; the device list gives w=[format %.6g $wf] l=$L (W=$W × m=$m over [dict get $nfing $d] fingers)" }
            }
        }
    }
    return $p
}
