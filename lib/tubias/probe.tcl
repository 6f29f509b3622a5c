# tubias: the whole block with probe ports, for the benches of the served block.
#
# The block the specification lays out whole is tubias_top (the pair, its N loads, the OTA and
# the top-level wiring) and, fed by the PTAT reference, tubias_top_ptat. Its benches must reach
# inside it at four kinds of place, which a netlist of the block alone does not show:
#   - the sense pins, where the loop-gain probe breaks each loop (the replica's source against
#     the rail it senses);
#   - each load's VPWR and the OTA's VPWR, where the benches' ammeters sit (the current row is a
#     current per load);
#   - the replica drains xp and xn, which the operating point and the supply sweep read;
#   - with the reference, the wire from its output to the pair's IREF, where the current it
#     delivers is read.
# The probe netlist of a cell is the cell itself with those places cut open and brought out as
# ports, nothing added and nothing taken away: joined again, it is the cell. Ports, in order:
#   tubias_top_probe:      VDD VSS IREF VREF VDDC VSSC INP INN OUT  XP XN
#                          VDDS VSSS VOTA VL1 .. VLn
#   tubias_top_ptat_probe: VDD VSS VREF VDDC VSSC INP INN OUT  XP XN IREF
#                          VDDS VSSS VOTA VL1 .. VLn IRP
# VDDS/VSSS are the replicas' source terminals (the other side is the rail's pin, VDDC/VSSC);
# VOTA and VLk are the source terminals of the OTA's and of load k's PMOS devices (the other
# side VDDC); IRP is the reference's output terminal (the other side IREF). A bench ties each
# cut with a 0 V source, which is an ammeter, or puts its probe there (lib/tubias/benches.tcl,
# dut). The loads are numbered in the order of their nets' names.
#
#   tubias::probe_schematic TOPTEXT PTATTEXT NLOAD
#       xschem's hierarchical netlists of tubias_top and tubias_top_ptat (each holding its
#       subcircuits) -> dict tubias_top_probe TEXT tubias_top_ptat_probe TEXT, each text holding
#       the probe cells it needs (tubias_pair_probe, tubias_top_probe, tubias_top_ptat_probe;
#       the OTA, the reference and the kit's cells stay the netlists' own, which the bench
#       includes)
#   tubias::probe_extracted TEXT CELL P PREFIXES COUNTS
#       a flat extraction of CELL (tubias_top or tubias_top_ptat; C only or R+C) -> the text of
#       CELL_probe, the extraction with the cuts made; PREFIXES names the instances of the layout
#       (pair, ota, ptat: the prefix Magic gives their nets, such as tubias_pair_0.), COUNTS the
#       devices each cut must find (replica_p, replica_n, ota_p, load_p, ref_out).
# Each stops with an error, a sentence, when a cut does not find what the block must hold: a
# count of devices other than the device lists', a device on two cuts, a port name already used.

namespace eval tubias {}

# the extra ports of a probe cell after its own pins (names as the cell's netlist holds them)
proc tubias::probe_ports {cell nload} {
    set l [list XP XN]
    if {$cell eq "tubias_top_ptat"} { lappend l IREF }
    lappend l VDDS VSSS VOTA
    for {set k 1} {$k <= $nload} {incr k} { lappend l VL$k }
    if {$cell eq "tubias_top_ptat"} { lappend l IRP }
    return $l
}

# the .subckt block NAME of a netlist text: {pins body-lines}; an error when absent or twice
proc tubias::probe_subckt {text name} {
    set found {}
    set in 0
    foreach line [split $text \n] {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> pins]} {
            if {[llength $found]} { error "the netlist defines $name twice" }
            set in 1
            set body {}
            continue
        }
        if {$in} {
            if {[regexp -nocase {^\.ends\y} $line]} {
                set found [list [string trim $pins] $body]
                set in 0
                continue
            }
            lappend body $line
        }
    }
    if {$in} { error "$name has no .ends" }
    if {![llength $found]} { error "the netlist has no subcircuit $name" }
    return $found
}

# an instance line: {name nets cell params}; "" for any other line
proc tubias::probe_inst {line} {
    if {![regexp {^([xX]\S*)\s+(.*\S)\s*$} $line -> name rest]} { return "" }
    set w [split [regsub -all {\s+} $rest " "] " "]
    set nets {}
    set cell ""
    foreach t $w {
        if {[string first = $t] >= 0} { break }
        lappend nets $t
    }
    set cell [lindex $nets end]
    return [list $name [lrange $nets 0 end-1] $cell [lrange $w [llength $nets] end]]
}

proc tubias::probe_line {name nets cell params} {
    return [join [concat [list $name] $nets [list $cell] $params] " "]
}

#---- the schematic: xschem's hierarchical netlists ----
proc tubias::probe_schematic {toptext ptattext nload} {
    lassign [probe_subckt $toptext tubias_pair] ppins pbody
    foreach n {xp xn} {
        if {![regexp -line "\\s${n}(\\s|\$)" [join $pbody \n]]} { error "the pair's netlist has no node $n" }
    }
    set out "* the whole block's schematic with its probe ports (lib/tubias/probe.tcl probe_schematic)\n"
    append out ".subckt tubias_pair_probe $ppins xp xn\n[join $pbody \n]\n.ends tubias_pair_probe\n"
    # tubias_top: the pair's sense pins, each load's and the OTA's VPWR cut open
    lassign [probe_subckt $toptext tubias_top] tpins tbody
    set lines {}
    set npair 0
    set nota 0
    set loads {}
    foreach line $tbody {
        set i [probe_inst $line]
        if {$i eq ""} { lappend lines $line; continue }
        lassign $i name nets cell params
        switch -- $cell {
            tubias_pair {
                if {[llength $nets] != 8 || [lindex $nets 6] ne "VDDC" || [lindex $nets 7] ne "VSSC"} { error "the pair's instance in tubias_top does not tie its sense pins to VDDC and VSSC: $line" }
                set nets [concat [lrange $nets 0 5] {probe_vdds probe_vsss XP XN}]
                set cell tubias_pair_probe
                incr npair
            }
            tubias_ota {
                if {[lindex $nets 3] ne "VDDC"} { error "the OTA's VPWR in tubias_top is not VDDC: $line" }
                lset nets 3 probe_vota
                incr nota
            }
            sky130_fd_sc_hd__inv_1 {
                if {[llength $nets] != 6 || [lindex $nets 0] ne [lindex $nets 5] || [lindex $nets 4] ne "VDDC"} { error "an inverter of tubias_top is not a load (A tied to Y, VPWR on VDDC): $line" }
                # numbered below, in the order of their nets' names, where they stand
                lappend loads [list [lindex $nets 5] [llength $lines]]
            }
        }
        lappend lines [probe_line $name $nets $cell $params]
    }
    if {$npair != 1 || $nota != 1} { error "tubias_top holds $npair pair(s) and $nota OTA(s), not one each" }
    if {[llength $loads] != $nload} { error "tubias_top holds [llength $loads] loads, not $nload" }
    set k 0
    foreach l [lsort -dictionary -index 0 $loads] {
        lassign [probe_inst [lindex $lines [lindex $l 1]]] name nets cell params
        lset nets 4 probe_vl[incr k]
        lset lines [lindex $l 1] [probe_line $name $nets $cell $params]
    }
    set ports [probe_ports tubias_top $nload]
    set cutnames {XP XN probe_vdds probe_vsss probe_vota}
    for {set j 1} {$j <= $nload} {incr j} { lappend cutnames probe_vl$j }
    append out ".subckt tubias_top_probe $tpins $cutnames\n[join $lines \n]\n.ends tubias_top_probe\n"
    set top $out
    # tubias_top_ptat: the reference's output cut from IREF
    lassign [probe_subckt $ptattext tubias_top_ptat] qpins qbody
    set lines {}
    set nref 0
    set ntop 0
    foreach line $qbody {
        set i [probe_inst $line]
        if {$i eq ""} { lappend lines $line; continue }
        lassign $i name nets cell params
        switch -- $cell {
            tubias_ptat {
                if {[llength $nets] != 3 || [lindex $nets 2] ne "IREF"} { error "the reference's output in tubias_top_ptat is not on IREF: $line" }
                lset nets 2 probe_irp
                incr nref
            }
            tubias_top {
                if {[lindex $nets 2] ne "IREF"} { error "the block's IREF in tubias_top_ptat is not the net IREF: $line" }
                if {[llength $nets] != 9} { error "the block's instance in tubias_top_ptat has [llength $nets] nets, not tubias_top's 9: $line" }
                set nets [concat $nets $cutnames]
                set cell tubias_top_probe
                incr ntop
            }
        }
        lappend lines [probe_line $name $nets $cell $params]
    }
    if {$nref != 1 || $ntop != 1} { error "tubias_top_ptat holds $nref reference(s) and $ntop block(s), not one each" }
    append out ".subckt tubias_top_ptat_probe $qpins XP XN IREF [lrange $cutnames 2 end] probe_irp\n[join $lines \n]\n.ends tubias_top_ptat_probe\n"
    return [list tubias_top_probe $top tubias_top_ptat_probe $out]
}

#---- the extraction: a flat netlist, C only or R+C ----
# the net a node of an R+C netlist belongs to (Magic's extresist writes NET.tN and NET.nN)
proc tubias::probe_net {node} {
    regsub {\.[tn][0-9]+$} $node "" net
    return $net
}

# a device line of a flat extraction: {name terminals model params m}; "" for another line
proc tubias::probe_device {line} {
    if {![regexp {^(X\S*)\s+(.*\S)\s*$} $line -> name rest]} { return "" }
    set w [split [regsub -all {\s+} $rest " "] " "]
    set at [lsearch -regexp $w {^sky130_fd_pr__}]
    if {$at < 1} { return "" }
    set params [lrange $w $at+1 end]
    set m 1
    foreach t $params { if {[regexp {^m=([0-9]+)$} $t -> mm]} { set m $mm } }
    return [list $name [lrange $w 0 $at-1] [lindex $w $at] $params $m]
}

# The cuts of CELL's flat extraction. P: the design dict (nload); PREFIXES: dict pair ota ptat
# -> the prefix of that instance's nets; COUNTS: dict replica_p replica_n ota_p load_p ref_out ->
# the devices (their m summed) each cut must find.
proc tubias::probe_extracted {text cell p prefixes counts} {
    set nload [dict get $p nload]
    set lines [split $text \n]
    set sub [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {$sub < 0} { error "the extraction has no subcircuit $cell" }
    if {[llength [lsearch -all -regexp $lines {^\.subckt\s}]] != 1} { error "the extraction of $cell is not flat: it defines more than one subcircuit" }
    set pins [lrange [regsub -all {\s+} [lindex $lines $sub] " "] 2 end]
    set pair [dict get $prefixes pair]
    set ota [dict get $prefixes ota]
    set own [list $pair $ota]
    if {$cell eq "tubias_top_ptat"} { lappend own [dict get $prefixes ptat] }
    foreach pin {VDDC VSSC} { if {$pin ni $pins} { error "$cell has no pin $pin" } }
    # every node the netlist names, to choose the nodes of the exposed nets and to refuse a
    # port name already in use
    set nodes {}
    set devs {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        set d [probe_device $line]
        if {$d ne ""} {
            lappend devs [concat $i $d]
            foreach t [lindex $d 1] { dict set nodes $t 1 }
        } elseif {[regexp {^[RC]\S*\s+(\S+)\s+(\S+)\s} $line -> a b]} {
            dict set nodes $a 1
            dict set nodes $b 1
        }
    }
    set cutnode [dict create VDDS probe_vdds VSSS probe_vsss VOTA probe_vota IRP probe_irp]
    for {set k 1} {$k <= $nload} {incr k} { dict set cutnode VL$k probe_vl$k }
    dict for {port n} $cutnode { if {[dict exists $nodes $n]} { error "the extraction of $cell already has a node $n" } }
    set under {{net prefix} { expr {[string first $prefix $net] == 0} }}
    # the cuts: device -> {port terminal-index}
    set cut {}
    set found {}
    set loadnets {}
    foreach d $devs {
        lassign $d i name terms model params m
        set fet [regexp {_[np]fet_} $model]
        if {!$fet || [llength $terms] != 4} { continue }
        lassign [lmap t $terms {probe_net $t}] nd ng ns nb
        set hits {}
        foreach {a b ia} [list $nd $ns 2 $ns $nd 0] {
            # a: the terminal that stays, b: the one that is cut (index ia)
            if {$b eq "VDDC" && $a eq "${pair}xp"} { lappend hits [list VDDS $ia] }
            if {$b eq "VSSC" && $a eq "${pair}xn"} { lappend hits [list VSSS $ia] }
            if {$b eq "VDDC" && [regexp {pfet} $model] && ([apply $under $a $ota] || [apply $under $ng $ota])} { lappend hits [list VOTA $ia] }
            if {$b eq "VDDC" && [regexp {pfet} $model] && $a eq $ng && ![llength [lmap o $own {expr {[apply $under $a $o] ? 1 : [continue]}}]] && $a ni $pins} {
                lappend hits [list LOAD:$a $ia]
            }
            if {$cell eq "tubias_top_ptat" && $b eq "IREF" && [apply $under $ng [dict get $prefixes ptat]]} { lappend hits [list IRP $ia] }
        }
        set hits [lsort -unique $hits]
        if {[llength $hits] > 1} { error "device $name of $cell's extraction lies on two cuts: [join [lmap h $hits {lindex $h 0}] {, }]" }
        if {![llength $hits]} { continue }
        lassign [lindex $hits 0] port ia
        if {[string match LOAD:* $port]} {
            set y [string range $port 5 end]
            if {$y ni $loadnets} { lappend loadnets $y }
        }
        dict set cut $i [list $port $ia]
        dict incr found $port $m
    }
    # the loads in the order of their nets' names
    set loadnets [lsort -dictionary $loadnets]
    if {[llength $loadnets] != $nload} { error "$cell's extraction holds [llength $loadnets] loads (self-biased inverters on VDDC outside the pair, the OTA and the reference), not $nload" }
    set want [list VDDS [dict get $counts replica_p] VSSS [dict get $counts replica_n] VOTA [dict get $counts ota_p]]
    if {$cell eq "tubias_top_ptat"} { lappend want IRP [dict get $counts ref_out] }
    foreach {port n} $want {
        set got [expr {[dict exists $found $port] ? [dict get $found $port] : 0}]
        if {$got != $n} { error "the cut $port of $cell's extraction finds $got device(s), where the block holds $n" }
    }
    set k 0
    foreach y $loadnets {
        incr k
        if {[dict get $found LOAD:$y] != [dict get $counts load_p]} { error "load $y of $cell's extraction has [dict get $found LOAD:$y] PMOS device(s) on VDDC, where the cell has [dict get $counts load_p]" }
        dict set loadport LOAD:$y VL$k
    }
    # the cuts made
    dict for {i c} $cut {
        lassign $c port ia
        if {[string match LOAD:* $port]} { set port [dict get $loadport $port] }
        set d [probe_device [lindex $lines $i]]
        lassign $d name terms model params
        lset terms $ia [dict get $cutnode $port]
        lset lines $i [join [concat [list $name] $terms [list $model] $params] " "]
    }
    # the exposed nets: the node of the net's own name, else the first of its nodes
    set expose [list "${pair}xp" "${pair}xn"]
    if {$cell eq "tubias_top_ptat"} { lappend expose IREF }
    set extra {}
    foreach net $expose {
        if {[dict exists $nodes $net]} { lappend extra $net; continue }
        set of [lsort -dictionary [lmap n [dict keys $nodes] {expr {[probe_net $n] eq $net ? $n : [continue]}}]]
        if {![llength $of]} { error "$cell's extraction has no net $net" }
        lappend extra [lindex $of 0]
    }
    if {$cell eq "tubias_top_ptat" && "IREF" in $pins} { error "$cell has IREF as a pin" }
    foreach port [lrange [probe_ports $cell $nload] [llength $expose] end] { lappend extra [dict get $cutnode $port] }
    lset lines $sub ".subckt ${cell}_probe [join [concat $pins $extra]]"
    set e [lsearch -regexp $lines {^\.ends}]
    if {$e < 0} { error "the extraction of $cell has no .ends" }
    lset lines $e ".ends ${cell}_probe"
    set head "* $cell's extraction with its probe ports (lib/tubias/probe.tcl probe_extracted): [join [lmap {port n} $want {expr {"$port $n"}}] {, }], $nload loads"
    return "$head\n[join $lines \n]"
}

# The counts a cut of CELL's extraction must find, from the design dict, the kit's load cell and
# the extractions of the OTA and of the reference alone (OTATEXT, PTATTEXT: their flat
# extractions; a PMOS on the OTA's VPWR, a device on the reference's IOUT)
proc tubias::probe_counts {p otatext ptattext kitspice} {
    set c [dict create replica_p [dict get $p replica_mp] replica_n [dict get $p replica_mn]]
    set n 0
    foreach line [split $otatext \n] {
        set d [probe_device $line]
        if {$d eq "" || ![regexp {pfet} [lindex $d 2]]} { continue }
        set t [lmap x [lindex $d 1] {probe_net $x}]
        if {"VPWR" in [list [lindex $t 0] [lindex $t 2]]} { incr n [lindex $d 4] }
    }
    dict set c ota_p $n
    set n 0
    foreach line [split $ptattext \n] {
        set d [probe_device $line]
        if {$d eq "" || ![regexp {_[np]fet_} [lindex $d 2]]} { continue }
        set t [lmap x [lindex $d 1] {probe_net $x}]
        if {"IOUT" in [list [lindex $t 0] [lindex $t 2]]} { incr n [lindex $d 4] }
    }
    dict set c ref_out $n
    lassign [probe_subckt $kitspice sky130_fd_sc_hd__inv_1] - body
    dict set c load_p [llength [lsearch -all -regexp $body {pfet}]]
    return $c
}

# The prefixes Magic gives the nets of the instances of tubias_top.mag and tubias_top_ptat.mag
# (their use lines): dict pair ota ptat -> prefix (tubias_top_ptat's pair and OTA lie inside its
# tubias_top: PTATPREFIXES)
proc tubias::probe_prefixes {topmag ptatmag} {
    set out {top {} top_ptat {}}
    foreach {key mag} [list top $topmag top_ptat $ptatmag] {
        set d {}
        foreach {- cell id} [regexp -all -inline -line {^use\s+(\S+)\s+(\S+)} $mag] { lappend d $cell $id }
        dict set out $key $d
    }
    set t [dict get $out top]
    set q [dict get $out top_ptat]
    foreach {key cell} {pair tubias_pair ota tubias_ota} { if {![dict exists $t $cell]} { error "tubias_top.mag has no instance of $cell" } }
    foreach cell {tubias_ptat tubias_top} { if {![dict exists $q $cell]} { error "tubias_top_ptat.mag has no instance of $cell" } }
    set top [dict create pair "[dict get $t tubias_pair]." ota "[dict get $t tubias_ota]."]
    set ti "[dict get $q tubias_top]."
    set ptat [dict create pair "$ti[dict get $t tubias_pair]." ota "$ti[dict get $t tubias_ota]." ptat "[dict get $q tubias_ptat]."]
    return [list $top $ptat]
}
