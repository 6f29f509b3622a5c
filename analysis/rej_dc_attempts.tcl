#!/usr/bin/env tclsh
# Design attempts at the specification's VDDctrl rejection at DC (row rej_dc, at least 30 dB)
# together with its load-current row (iload, within ±15 %): doc/rej-dc-attempts.md.
#   rej_dc_attempts.tcl run BUILD_DIR JOBS [DESIGN ...] [--corners C1,C2,...] [--attempts A1,A2,...] [--set NAME=VALUE ...]
#   rej_dc_attempts.tcl summary BUILD_DIR OUT_TSV [DESIGN ...]   (and OUT_corners.tsv)
#   rej_dc_attempts.tcl report TSV DOC [OUT]
# run: for each design of designs/ (all three by default) and each attempt, the pair's device
# list as the generator makes it (tubias::pair_circuit) changed as the attempt says, written as
# xschem writes the design's netlists (study_spice; today's pair must give xschem's netlist of
# the design, line for line), with the design's own benches op, lg, psrr, aggr and startup
# (sim/run.tcl, the full form's 45 corners unless --corners names fewer) and the mismatch Monte
# Carlo mc (typical only, its fixed seed and runs) in
# BUILD_DIR/<design>/<attempt>. The attempt "today" is the pair as drawn, through the same path:
# it ties the study's figures to those of make.
# summary: every row of spec/spec.tsv these benches hold, its least favourable figure over the
# corners run and where, against the row's own limit, one line per design, attempt and row;
# beside it (<OUT_TSV without .tsv>_corners.tsv) every figure at the short form's corners.
# report: the tables of DOC between <!--t:rejdc_<design>--> and <!--/t--> written anew from TSV
# (into OUT if given: the test compares it with DOC).
# The attempts are studies of the schematic: none is a generator option, and none is drawn.
# Read as UTF-8 whatever the locale (see sim/run.tcl; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit tubias::read_tsv
source [file join $root sim corners.tcl]

proc die {msg} { puts stderr "$::study_name: $msg"; exit 1 }

set attempts {today a1 a2 a3}
set benches  {op lg psrr aggr startup mc}
# the study's name in its messages and files, and the prefix of its tables in the document
set study_name   rej_dc_attempts
set table_prefix rejdc_
# a bench that wrote no result: the rejection study stops (every bench ran on these pairs); the
# supply study records it as a figure that fails its row (a pair that does not converge at
# 0.81 V is a finding, not a pass)
set missing_fails 0

#---- the attempts' numbers, each with its reason ----
# a1: the VDDctrl replica's body on its own source holds VDDctrl at Vref + |Vgs,p| without the
# body effect, which at typical sits some 0.16 V below the loads' |Vgs,p| with their n-well on
# the global rail: the replica's 48 units of current flow in fewer fingers, so that at typical
# (tt, 27 °C, 1.80 V) its current density is that much higher (the fingers chosen with the op
# bench at typical on the 4-load pair, doc/rej-dc-attempts.md, attempt 1)
set a1_fingers 6
set a1_units   45
# a2: a2_global fingers of the replica keep their body on the global rail, a2_own sit in an
# n-well of their own on the replica's source, a2_units units of current in all: the loop then
# moves VDDctrl with the supply by the body factor times the share of the current the first
# carry, set near 0.2 for 30 dB (k_b ≈ 0.14, hand analysis section 2); the units set the load
# current at typical, as in a1 (both chosen with the op and psrr benches at typical on the
# 4-load pair, doc/rej-dc-attempts.md, attempt 2)
set a2_global 2
set a2_own    6
set a2_units  48
# a3: the VDDctrl replica (own n-well) needs no matching of its own, since the loads' span is
# set by the trip-point diode and the VSSctrl replica: a3_mp fingers; the diode has the
# replica's 48 fingers (its matching is now the one that reaches the loads); Vref a3_vref, 20 mV
# over the design's 0.75 V, for VSSctrl's headroom (the trip point sits below Vref). VSSctrl now
# follows VDDctrl below its loop's crossover, which takes the loads' damping from the VDDctrl
# rail there: the VSSctrl amplifier's tail is halved (its two devices a3_tailn_l long, against
# the design's 8 um), which keeps the VDDctrl rejection's dip above 0 dB; and a3_assist units
# of an overshoot assist for the VSSctrl side (a pfet from Vref to the amplifier's mirror gate,
# gate on the replica drain, in an n-well on Vref) pull its pass gate back after the start-up
# has driven it to the supply (doc/rej-dc-attempts.md, attempt 3)
set a3_mp      8
set a3_vref    0.77
set a3_tailn_l 16
set a3_assist  8

#---- the design dict of a design folder ----
proc design_dict {dir} {
    set p {}
    foreach line [split [slurp [file join $dir tubias.design]] \n] {
        if {[regexp {^(\w+)\s+(\S.*)$} $line -> k v]} { dict set p $k [lindex $v 0] }
    }
    return $p
}

# the device NAME of CIRC with some of its nets (D G S B) and sizes (W L m) changed
proc dev_set {circ name args} {
    set devs [dict get $circ devices]
    set i [lsearch -index 0 $devs $name]
    if {$i < 0} { die "no device $name in the pair" }
    lassign [lindex $devs $i] n kind nets prm
    foreach {k v} $args {
        if {$k in {D G S B}} { dict set nets $k $v } else { dict set prm $k $v }
    }
    lset devs $i [list $n $kind $nets $prm]
    dict set circ devices $devs
    return $circ
}
proc dev_add {circ dev} {
    dict set circ devices [linsert [dict get $circ devices] end $dev]
    return $circ
}

# the pair of attempt A from design dict P
proc attempt_circuit {a p} {
    global a1_fingers a1_units a2_global a2_own a2_units a3_mp a3_tailn_l a3_assist
    set c [tubias::pair_circuit $p]
    set mp [dict get $p replica_mp]
    switch $a {
        today {}
        a1 {
            # the replica in an n-well of its own, on its source
            set c [dev_set $c MRP B VDDS m $a1_fingers]
            set c [dev_set $c MNRP m $a1_units]
            set c [dev_set $c MCRP m $a1_units]
        }
        a2 {
            # a2_own fingers in an n-well on the replica's source, a2_global with their body on the global rail
            set c [dev_set $c MRP B VDDS m $a2_own]
            set c [dev_add $c [tubias::mos MRPG pfet_hvt xp VREF VDDS VDD [dict get $p inv_wp] [dict get $p inv_l] $a2_global]]
            set c [dev_set $c MNRP m $a2_units]
            set c [dev_set $c MCRP m $a2_units]
        }
        a3 {
            # VDDctrl held by a replica in its own n-well; the trip point VTRIP made by a diode of
            # the loads' PMOS type, body on the global rail, from the sensed VDDctrl at Iref per
            # finger; the VSSctrl replica's gate, its amplifier's reference input and its start-up
            # device's gate at VTRIP instead of Vref
            set c [dev_set $c MRP B VDDS m $a3_mp]
            set c [dev_set $c MNRP m $a3_mp]
            set c [dev_set $c MCRP m $a3_mp]
            set c [dev_add $c [tubias::mos MTD pfet_hvt VTRIP VTRIP VDDS VDD [dict get $p inv_wp] [dict get $p inv_l] $mp]]
            set c [dev_add $c [tubias::mos MNTD nfet rt bn VSS VSS [dict get $p mir_wn] [dict get $p mir_ln] $mp]]
            set c [dev_add $c [tubias::mos MCTD nfet VTRIP IREF rt VSS [dict get $p casc_w] [dict get $p casc_l] $mp]]
            set c [dev_set $c MRN G VTRIP]
            set c [dev_set $c MN2 G VTRIP]
            set c [dev_set $c MSN G VTRIP]
            set c [dev_set $c MPTN L $a3_tailn_l]
            set c [dev_set $c MPTR L $a3_tailn_l]
            if {$a3_assist > 0} {
                set c [dev_add $c [tubias::mos MSQN pfet d1n xn VREF VREF [dict get $p boost_w] [dict get $p boost_l] $a3_assist]]
            }
            dict set c pins [concat [dict get $c pins] VTRIP]
        }
        default { die "no attempt '$a'" }
    }
    return $c
}

# a bench of the design for attempt A: a3's pair has the pin VTRIP, which the OTA's input takes
# (the OTA's common mode is the trip point), and its offset is read against it; Vref moves
proc attempt_bench {a text} {
    global a3_vref
    # the loop-gain bench finds the gain margin where the unwrapped phase falls through -180°;
    # a loop whose phase starts on the branch 360° above (a3's VSSctrl loop) has no such point,
    # and the bench reads nan: here the phase is moved to the branch of its value at the
    # crossover, as the phase margin already is (for every attempt, today's pair too)
    foreach s {p n} {
        regsub -line "^(meas ac phc_$s find ph when mag=0 fall=1)\$" $text "\\1\nlet ph = ph - 360*floor((phc_$s + 180)/360)" text
    }
    if {$a ne "a3"} { return $text }
    set n 0
    incr n [regsub -line {^(X0 vdd 0 iref vref vddc vssc vdds vsss) tubias_pair$} $text {\1 vtrip tubias_pair} text]
    if {$n != 1} { die "a3: the bench has no X0 line of the pair" }
    if {![regsub -line {^Xota vref } $text {Xota vtrip } text]} { die "a3: the bench has no OTA on vref" }
    if {![regsub -line {^(\.param vdd=@VDD@ vref=)0\.75 } $text "\\1$a3_vref " text]} { die "a3: the bench's Vref is not 0.75 V" }
    if {[regexp -line {^let ota_vos = } $text]} {
        if {![regsub -line {^let ota_vos = \(v\(out\) - v\(vref\)\)\*1e3$} $text "let ota_vos = (v(out) - v(vtrip))*1e3\nlet ota_vos_pin = (v(out) - v(vref))*1e3\nlet vtrip_vref = (v(vtrip) - v(vref))*1e3" text]} {
            die "a3: the op bench's ota_vos is not read against vref"
        }
        if {![regsub -line {^(echo ota_vos \$&ota_vos >> @RESULT@)$} $text "\\1\necho ota_vos_pin \$\\&ota_vos_pin >> @RESULT@\necho vtrip_vref \$\\&vtrip_vref >> @RESULT@" text]
            || ![regsub -line {^let xn_err = \(v\(x0\.xn\) - v\(vref\)\)\*1e3$} $text {let xn_err = (v(x0.xn) - v(vtrip))*1e3} text]} {
            die "a3: the op bench does not print ota_vos and xn_err as the study reads them"
        }
    }
    # the Monte Carlo's offset of the OTA on the regulated rails, against its input too
    if {[regexp -line {^  let vos\[k\] = } $text] && ![regsub -line {^(  let vos\[k\] = \(v\(out\) - )v\(vref\)(\)\*1e3)$} $text {\1v(vtrip)\2} text]} {
        die "a3: the Monte Carlo's offset is not read against vref"
    }
    return $text
}

# The SPICE of a pair's device list in the form xschem writes it from the kit's symbols (the
# junction areas and perimeters of every MOS device, mult beside m, which the kit's mismatch
# reads): the study's pairs are simulated as the project's own netlists are
set mos_geom {nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0}
proc study_spice {cell circ} {
    global mos_geom
    set lines [list ".subckt $cell [dict get $circ pins]"]
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        switch $kind {
            mim { lappend lines "X$name [dict get $nets c0] [dict get $nets c1] [tubias::kit_model mim] W=[dict get $prm W] L=[dict get $prm L] MF=[dict get $prm MF] m=[dict get $prm MF]" }
            nfet - pfet - pfet_hvt {
                set m [dict get $prm m]
                lappend lines "X$name [dict get $nets D] [dict get $nets G] [dict get $nets S] [dict get $nets B] [tubias::kit_model $kind] L=[dict get $prm L] W=[dict get $prm W] $mos_geom mult=$m m=$m"
            }
            default { die "the study writes no device of kind $kind" }
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
# a netlist's device lines, continuations joined, comments dropped, each a list of words, sorted
proc netlist_lines {text} {
    set out {}
    foreach l [split [regsub -all {\n\+} $text { }] \n] {
        if {[regexp {^\s*(\*|$)} $l]} { continue }
        lappend out [regexp -all -inline {\S+} $l]
    }
    return [lsort $out]
}

# the study's design folder SDES of attempt A: the design's dict and its benches, each changed
# as the attempt says (the supply study, analysis/supply_attempts.tcl, writes its own)
proc study_inputs {d a ddir p sdes} {
    global benches
    file copy [file join $ddir tubias.design] $sdes
    foreach b $benches {
        spit [file join $sdes bench $b.spice] [attempt_bench $a [slurp [file join $ddir bench $b.spice]]]
    }
}

proc do_run {build jobs designs corners atts} {
    global root benches
    set mks {}
    foreach d $designs {
        set ddir [file join $root designs $d]
        set p [design_dict $ddir]
        # xschem's netlists of the design: the OTA as it is, and the pair today's pair must equal
        set xs [file normalize [file join $build $d xschem]]
        if {[catch {exec tclsh [file join $root sim run.tcl] netlist $ddir $xs} msg]} { die "xschem netlists of $d: $msg" }
        set xpair [slurp [file join $xs netlist schematic tubias_pair.spice]]
        if {[netlist_lines $xpair] ne [netlist_lines [study_spice tubias_pair [attempt_circuit today $p]]]} {
            die "$d: the pair the study writes from the device list is not xschem's netlist of the design"
        }
        foreach a $atts {
            set top [file normalize [file join $build $d $a]]
            set sdes [file join $top design]
            set sbld [file join $top build]
            file delete -force $sdes [file join $sbld netlist]
            file mkdir [file join $sdes bench] [file join $sbld netlist schematic]
            study_inputs $d $a $ddir $p $sdes
            set net [file join $sbld netlist schematic]
            spit [file join $net tubias_pair.spice] "* $d, attempt $a (analysis/[set ::study_name].tcl)\n[study_spice tubias_pair [attempt_circuit $a $p]]"
            file copy -force [file join $xs netlist schematic tubias_ota.spice] [file join $net tubias_ota.spice]
            if {[catch {exec tclsh [file join $root sim run.tcl] plan $sdes $sbld full} msg]} { die "plan of $d/$a: $msg" }
            set mk [file join $sbld full.mk]
            if {$corners ne ""} {
                # only the corners named: keep the plan's targets at those corners
                set t [slurp $mk]
                if {![regexp {all: ([^\n]*(?:\\\n[^\n]*)*)\n} $t -> targets]} { die "$d/$a: the plan has no targets" }
                set keep [lmap tg [string map {\\ { }} $targets] {expr {[file tail [file dirname $tg]] in $corners ? $tg : [continue]}}]
                if {![llength $keep]} { die "$d/$a: no bench runs at $corners" }
                regsub {all: [^\n]*(?:\\\n[^\n]*)*\n} $t "all: [join $keep]\n" t
                spit $mk $t
            }
            lappend mks -f $mk
        }
    }
    set t0 [clock seconds]
    set rc [catch {exec make --no-print-directory -k -j$jobs {*}$mks all >@ stdout 2>@ stderr}]
    puts "$::study_name: [llength $designs] designs x [llength $atts] attempts in [expr {[clock seconds] - $t0}] s on $jobs jobs"
    if {$rc && !$::missing_fails} { die "a bench failed (make exit); see the logs under $build" }
    if {$rc} { puts "$::study_name: a bench wrote no result (make exit); the summary counts each as a failed figure" }
}

#---- summary ----
# a figure of row ID as the study reads it from its bench's result X (design D, attempt A,
# corner C): as the bench gives it here; the supply study adds a part simulated apart
proc adjust_figure {d a c id x} { return $x }

# rows of spec/spec.tsv held by these benches, with a limit (no info row, no spread)
proc rows_held {} {
    global benches
    set out {}
    foreach r [read_tsv [file join $::root spec spec.tsv]] {
        if {![regexp {^(\w+):(\w+)(@tt)?$} [dict get $r bench] -> b key tt] || $b ni $benches} { continue }
        if {[catch {tubias::parse_limit [dict get $r limit]} lim] || [lindex $lim 0] eq "info"} { continue }
        lappend out [list [dict get $r id] $b $key [expr {$tt ne ""}] $lim [dict get $r limit]]
    }
    return $out
}

# the least favourable of VALS (corner value pairs) for limit LIM: the least for at least, the
# most for at most and for the supply row's lowest supply, the farthest from zero for within ±
proc worst_of {lim vals} {
    set best {}
    foreach {c v} $vals {
        set k [switch [lindex $lim 0] { ge { expr {-$v} } le - supply { expr {$v} } abs { expr {abs($v)} } }]
        if {$best eq "" || $k > [lindex $best 0]} { set best [list $k $c $v] }
    }
    return [lrange $best 1 2]
}

# does the figure X hold LIM: the supply row's lowest supply holds at or below the
# specification's lowest (its nominal less its tolerance); every other kind as the check reads it
proc holds {lim x} {
    if {[lindex $lim 0] eq "supply"} {
        lassign $lim - nom pc
        return [expr {$x <= $nom * (1 - $pc / 100.0) + 1e-9}]
    }
    return [tubias::limit_holds $lim $x]
}

# the least and the most of NUMS
proc range_of {nums} {
    return [list [tcl::mathfunc::min {*}$nums] [tcl::mathfunc::max {*}$nums]]
}

proc do_summary {build out designs} {
    global attempts typical
    set lines [list [join {design attempt row limit worst corner holds corners least most} \t]]
    foreach d $designs {
        foreach a $attempts {
            set sbld [file join $build $d $a build]
            if {![file isdirectory $sbld]} { continue }
            # every result the run planned must be there: a bench that did not run is no pass
            if {[catch {slurp [file join $sbld full.mk]} mk] || ![regexp {all: ([^\n]*(?:\\\n[^\n]*)*)\n} $mk -> targets]} { die "$d/$a: no plan (full.mk) in $sbld" }
            # the corners each bench was planned at
            set planned {}
            foreach tg [string map {\\ { }} $targets] {
                if {![file exists $tg] && !$::missing_fails} { die "$d/$a: no result $tg (the run did not finish)" }
                dict lappend planned [file rootname [file tail $tg]] [file tail [file dirname $tg]]
            }
            foreach row [rows_held] {
                lassign $row id b key attt lim ltext
                set vals {}; set nan {}
                foreach c [expr {[dict exists $planned $b] ? [lsort [dict get $planned $b]] : {}}] {
                    if {$attt && $c ne $typical} { continue }
                    set f [file join $sbld $c $b.res]
                    # a bench that wrote no result (missing_fails): a figure that fails its row
                    if {![file exists $f]} { lappend nan $c; continue }
                    if {![regexp -line "^$key (\\S+)\$" [slurp $f] -> v]} { die "$d/$a $c/$b.res: no line $key" }
                    # a measurement that found nothing (nan) is a figure that fails its row
                    if {[catch {expr {double($v)}} x] || $x != $x} { lappend nan $c; continue }
                    set x [adjust_figure $d $a $c $id $x]
                    if {[catch {expr {double($x)}} x] || $x != $x} { lappend nan $c; continue }
                    lappend vals $c $x
                }
                if {![llength $vals] && ![llength $nan]} { continue }
                set n [expr {[llength $vals] / 2 + [llength $nan]}]
                if {[llength $nan]} {
                    lappend lines [join [list $d $a $id $ltext nan [lindex $nan 0] no $n — —] \t]
                    continue
                }
                lassign [worst_of $lim $vals] wc wv
                lassign [range_of [lmap {c v} $vals {set v}]] lo hi
                lappend lines [join [list $d $a $id $ltext [format %.4g $wv] $wc [expr {[holds $lim $wv] ? "yes" : "no"}] $n [format %.4g $lo] [format %.4g $hi]] \t]
            }
        }
    }
    spit $out "[join $lines \n]\n"
    puts "$::study_name: wrote $out"
    # and every figure at the short form's corners as its bench gives it, which a test simulates again
    set clines [list [join {design attempt corner row figure} \t]]
    foreach d $designs {
        foreach a $attempts {
            set sbld [file join $build $d $a build]
            foreach c $::short {
                foreach row [rows_held] {
                    lassign $row id b key attt
                    if {$attt && $c ne $::typical} { continue }
                    set f [file join $sbld $c $b.res]
                    if {![file exists $f]} { continue }
                    regexp -line "^$key (\\S+)\$" [slurp $f] -> v
                    lappend clines [join [list $d $a $c $id $v] \t]
                }
            }
        }
    }
    set cout [file rootname $out]_corners.tsv
    spit $cout "[join $clines \n]\n"
    puts "$::study_name: wrote $cout"
}

#---- report: one table per design, a row of the spec table a line, an attempt a column ----
proc do_report {tsv doc out} {
    global attempts
    set rows [read_tsv $tsv]
    if {![llength $rows]} { die "$tsv has no figures" }
    set t [slurp $doc]
    set designs {}
    foreach r $rows { if {[dict get $r design] ni $designs} { lappend designs [dict get $r design] } }
    foreach d $designs {
        set ids {}
        set cell {}
        foreach r $rows {
            if {[dict get $r design] ne $d} { continue }
            set id [dict get $r row]
            if {$id ni $ids} { lappend ids $id; dict set cell $id limit [dict get $r limit] }
            set fig [dict get $r worst]
            if {[dict get $r corners] > 1} { append fig " ([dict get $r corner])" }
            if {[dict get $r holds] ne "yes"} { set fig "**$fig ✗**" }
            dict set cell $id [dict get $r attempt] $fig
        }
        set lines [list "| row | limit | [join $attempts { | }] |" "|[string repeat ---| [expr {[llength $attempts] + 2}]]"]
        foreach id $ids {
            lappend lines "| $id | [dict get $cell $id limit] | [join [lmap a $attempts {expr {[dict exists $cell $id $a] ? [dict get $cell $id $a] : "—"}}] { | }] |"
        }
        set m "<!--t:$::table_prefix$d-->"
        set a [string first $m $t]
        set b [string first "<!--/t-->" $t $a]
        if {$a < 0 || $b < 0} { die "$doc has no table $m ... <!--/t-->" }
        set t "[string range $t 0 [expr {$a + [string length $m] - 1}]]\n[join $lines \n]\n[string range $t $b end]"
    }
    spit $out $t
    puts "$::study_name: wrote $out"
}

# the arguments of run: BUILD JOBS [DESIGN ...] [--corners C1,...] [--attempts A1,...] [--set
# NAME=VALUE ...] -> {build jobs designs corners attempts}; no design named: DEFAULT
proc run_args {argv default} {
    set argv [lassign $argv build jobs]
    set designs {}; set corners {}; set atts $::attempts
    while {[llength $argv]} {
        set argv [lassign $argv x]
        switch -- $x {
            --corners  { set argv [lassign $argv v]; set corners [split $v ,] }
            --attempts { set argv [lassign $argv v]; set atts [split $v ,] }
            --set      { set argv [lassign $argv v]; lassign [split $v =] k val
                         if {![info exists ::$k] || ![string match a?_* $k]} { die "--set: no attempt number '$k'" }
                         set ::$k $val }
            default    { lappend designs $x }
        }
    }
    if {![llength $designs]} { set designs $default }
    return [list $build $jobs $designs $corners $atts]
}

# the tests source this file for its procs alone
if {[info exists ::rej_dc_attempts_procs]} { return }
set argv [lassign $argv cmd]
switch $cmd {
    report {
        lassign $argv tsv doc out
        if {$out eq ""} { set out $doc }
        do_report $tsv $doc $out
    }
    run {
        do_run {*}[run_args $argv [lsort [lmap f [glob [file join $root configs *.args]] {file rootname [file tail $f]}]]]
    }
    summary {
        set argv [lassign $argv build out]
        set designs $argv
        if {![llength $designs]} { set designs [lsort [lmap f [glob [file join $root configs *.args]] {file rootname [file tail $f]}]] }
        do_summary $build $out $designs
    }
    default { die "usage: rej_dc_attempts.tcl run BUILD JOBS \[DESIGN ...\] \[--corners ...\] \[--attempts ...\] | summary BUILD OUT \[DESIGN ...\]" }
}
