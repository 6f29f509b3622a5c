# The device lists alone, nothing drawn: every call the generator accepts writes sizes that the
# layout draws exactly as written. The kit's Magic generators draw a device centred on its
# origin, so a finger width, gate length, MIM side or resistor length of an odd number of 5 nm
# grid steps comes out one step larger than the device list says; netgen's 1 % tolerance hides
# it, tubias's finger check (layout/verdict.tcl fingers) does not. Pure Tcl: tubias::params,
# tubias::pair_circuit, tubias::ptat_circuit and the layout's own planning (tubias::lay::expand,
# fingers) are called; no tool runs.
#
# Each device of a call is held to these (dev_device):
#  - every W and L (and a MIM's W and L) is written as a decimal of at most two places, that is
#    a whole number of 10 nm, and this text is what the schematic and ref/ carry (both print
#    the device list's value as it is);
#  - the layout's plan of it (tubias::lay::expand on the device alone: a device's finger split
#    depends on no other device) has fingers of a whole number of 10 nm, no wider than the
#    engine's widest finger (fin_wmax, capfin_wmax for a MOS capacitor, or the list's own
#    finger width fw), that sum to W × m exactly (nf × finger, in nm), and a gate length of the
#    list's L; a transistor without fw is drawn as ceil(W / fin_wmax) fingers of each of its
#    m devices (the README's rule); a MIM as MF cells of its W and L;
#  - a resistor finger's L is a whole number of 10 nm and no longer than ptat_lfmax.

#---- the package and its bounds ----
proc dev_pkg {} {
    set lib [file join $::root lib]
    if {$lib ni $::auto_path} { lappend ::auto_path $lib }
    package require tubias
}

# the step each parameter is swept on: iref by 1 pA (its lower bound as the sentences print it,
# 750p, steps by 1p: tests/test_inputs.tcl bounds_steps), nload by 1, wpass by 10 nm (1.00u
# to 20.00u), cmiller by 0.01 pF (3.00p to 7.00p); ota: each stock size. Values are typed as a
# user types them: {scale suffix format} of each.
set ::dev_steps {
    iref    {step 1e-12 scale 1e-9  text %.3fn}
    nload   {step 1     scale 1     text %.0f}
    wpass   {step 1e-8  scale 1e-6  text %.2fu}
    cmiller {step 1e-14 scale 1e-12 text %.2fp}
}

# VALUE of NAME typed as the user types it
proc dev_text {name value} {
    if {$name eq "ota"} { return inv_$value }
    set s [dict get $::dev_steps $name]
    return [format [dict get $s text] [expr {$value / [dict get $s scale]}]]
}

# LO and HI moved inward onto NAME's step; {} when nothing lies between them
proc dev_inward {name lo hi} {
    set st [dict get $::dev_steps $name step]
    set a [expr {ceil($lo / $st - 1e-6) * $st}]
    set b [expr {floor($hi / $st + 1e-6) * $st}]
    if {$a > $b + 0.5 * $st} { return {} }
    return [lsort -unique -real [list $a $b]]
}

# The ends of parameter NAME given the parameters already in FIXED (values, not text): its
# range's ends, moved inward where the ratio cmiller/iref or the pass current binds (read from
# the package: tubias::user, ratio, pass_max, design, ota_sizes). check_user still decides
# every call made of them.
proc dev_ends {name fixed} {
    set d $tubias::design
    if {$name eq "ota"} { return [lsort -unique -integer [list [lindex [lsort -integer $tubias::ota_sizes] 0] [lindex [lsort -integer $tubias::ota_sizes] end]]] }
    set lo [dict get $tubias::user $name min]
    set hi [dict get $tubias::user $name max]
    switch $name {
        iref {
            if {[dict exists $fixed cmiller]} {
                set c [dict get $fixed cmiller]
                set lo [expr {max($lo, $c / [dict get $tubias::ratio max])}]
                set hi [expr {min($hi, $c / [dict get $tubias::ratio min])}]
            }
            if {[dict exists $fixed nload] && [dict exists $fixed ota]} {
                set units [expr {max([dict get $fixed nload] + 5 * [dict get $fixed ota], [dict get $d bleed_units]) + [dict get $d replica_mp]}]
                set hi [expr {min($hi, $tubias::pass_max / $units)}]
            }
        }
        cmiller {
            set i [dict get $fixed iref]
            set lo [expr {max($lo, [dict get $tubias::ratio min] * $i)}]
            set hi [expr {min($hi, [dict get $tubias::ratio max] * $i)}]
        }
        nload {
            # the most units the pass current allows at this iref; the pair's own unit loads
            # bring every call up to bleed_units
            set i [dict get $fixed iref]
            set k [dict get $fixed ota]
            set units [expr {floor($tubias::pass_max * (1 + 1e-9) / $i + 1e-9) - [dict get $d replica_mp]}]
            set hi [expr {$units < [dict get $d bleed_units] ? $lo - 1 : min($hi, $units - 5 * $k)}]
        }
    }
    return [dev_inward $name $lo $hi]
}

# Every call of NAME = VALUE with each other parameter at its ends, resolved in the order ota,
# wpass, iref, cmiller, nload (each given those before it): a list of argument dicts (text)
proc dev_calls {name value} {
    set combos [list [dict create $name $value]]
    foreach o {ota wpass iref cmiller nload} {
        if {$o eq $name} { continue }
        set next {}
        foreach c $combos {
            foreach v [dev_ends $o $c] { lappend next [dict replace $c $o $v] }
        }
        set combos $next
    }
    set out {}
    foreach c $combos {
        set a {}
        foreach k {iref nload wpass cmiller} { dict set a $k [dev_text $k [dict get $c $k]] }
        dict set a ota [dev_text ota [dict get $c ota]]
        if {$a ni $out} { lappend out $a }
    }
    return $out
}

#---- one device, one call ----
# TEXT is a decimal size in um of a whole number of 10 nm (at most two places)
proc dev_text_ok {text} { return [regexp {^[0-9]+(\.[0-9]{1,2})?$} $text] }
proc dev_nm {text} { return [expr {int(round(double($text) * 1000))}] }

# The problems of one device (a device list entry) as the layout plans it; cached by what its
# plan depends on: name, kind, whether it is a MOS capacitor (source = drain = body) and its
# sizes (the whole entry as a key would cost more than the check)
proc dev_device {dev lfmax} {
    lassign $dev name kind nets prm
    set key "$name $kind [expr {[dict exists $nets S] && [dict get $nets S] eq [dict get $nets B] && [dict get $nets D] eq [dict get $nets B]}] $lfmax $prm"
    if {[dict exists $::dev_cache $key]} { return [dict get $::dev_cache $key] }
    set p {}
    switch $kind {
        inv - sub - pnp { }
        res {
            set l [dict get $prm L]
            if {![dev_text_ok $l]} { lappend p "$name: L=$l is no whole number of 10 nm" }
            if {$l > $lfmax} { lappend p "$name: L=$l is longer than the $lfmax um finger" }
        }
        mim {
            foreach k {W L} { if {![dev_text_ok [dict get $prm $k]]} { lappend p "$name: $k=[dict get $prm $k] is no whole number of 10 nm" } }
            if {[catch {tubias::lay::expand [dict create devices [list $dev]]} e]} {
                lappend p "$name: the layout refuses it: $e"
            } else {
                set cells [lindex $e 1]
                if {[llength $cells] != [dict get $prm MF]} { lappend p "$name: [llength $cells] MIM cells planned for MF=[dict get $prm MF]" }
                foreach c $cells {
                    lassign $c - - - w l
                    if {$w != [dev_nm [dict get $prm W]] || $l != [dev_nm [dict get $prm L]] || $w % 10 || $l % 10} { lappend p "$name: a MIM cell planned ${w}x$l nm for W=[dict get $prm W] L=[dict get $prm L]" }
                }
            }
        }
        default {
            foreach k {W L} { if {![dev_text_ok [dict get $prm $k]]} { lappend p "$name: $k=[dict get $prm $k] is no whole number of 10 nm" } }
            if {[catch {tubias::lay::expand [dict create devices [list $dev]]} e]} {
                lappend p "$name: the layout refuses it: $e"
            } else {
                set groups [lindex $e 0]
                set cap [expr {[dict get $nets S] eq [dict get $nets B] && [dict get $nets D] eq [dict get $nets B]}]
                set wmax [expr {[dict exists $prm fw] ? [dev_nm [dict get $prm fw]] : [tubias::lay::r [expr {$cap ? "capfin_wmax" : "fin_wmax"}]]}]
                set W [expr {[dev_nm [dict get $prm W]] * [dict get $prm m]}]
                set sum 0
                set nf 0
                foreach g $groups {
                    set w [dict get $g w]
                    set l [dict get $g l]
                    foreach dn [dict get $g devs] {
                        lassign $dn dname cnt
                        if {$dname ne $name} { lappend p "$name: the plan holds a device $dname"; continue }
                        incr sum [expr {$cnt * $w}]
                        incr nf $cnt
                    }
                    if {$w % 10} { lappend p "$name: a finger of $w nm, no whole number of 10 nm" }
                    if {$w > $wmax} { lappend p "$name: a finger of $w nm, wider than $wmax nm" }
                    if {$l % 10 || $l != [dev_nm [dict get $prm L]]} { lappend p "$name: a gate length of $l nm for L=[dict get $prm L]" }
                }
                if {$sum != $W} { lappend p "$name: fingers of $sum nm in all for W=[dict get $prm W] x m=[dict get $prm m] ($W nm)" }
                if {!$cap && ![dict exists $prm fw]} {
                    set want [expr {int(ceil([dev_nm [dict get $prm W]] / double($wmax) - 1e-9)) * [dict get $prm m]}]
                    if {$nf != $want} { lappend p "$name: $nf fingers for W=[dict get $prm W] x m=[dict get $prm m]; ceil(W / [expr {$wmax / 1000.0}] um) x m is $want" }
                }
            }
        }
    }
    dict set ::dev_cache $key $p
    return $p
}

# The problems of one call (an argument dict the generator accepts): the pair's and the
# reference's device lists
proc dev_call {args_dict} {
    set p [tubias::params $args_dict]
    set out {}
    set lfmax [dict get $p ptat_lfmax]
    foreach c [list [tubias::pair_circuit $p] [tubias::ptat_circuit $p]] {
        foreach dev [dict get $c devices] { lappend out {*}[dev_device $dev $lfmax] }
    }
    # the pass width: the nearest to wpass that is drawn as it is written (within half a
    # 10 nm step of each of its fingers)
    set w [expr {[dict get $p wpass] * 1e9}]
    set W [dev_nm [dict get $p wpass_um]]
    set nf [expr {int(ceil($W / double([tubias::lay::r fin_wmax]) - 1e-9))}]
    if {abs($W - $w) > 5 * $nf + 1e-6} { lappend out "wpass [dict get $args_dict wpass]: drawn as $W nm, more than 5 nm a finger from it ($nf fingers)" }
    return [list $out $p]
}

# NAME swept over its whole range on its step (ota: each size; the first LIMIT values when
# LIMIT is not 0; of those, every NPARTS-th from PART), each value with the others at their
# ends; returns {values calls refused none problems}: none the values with no accepted call;
# ::dev_seen collects figures of the parameter dicts (pass widths, decoupling counts, MIM
# sides, resistor lengths)
proc dev_sweep {name {limit 0} {part 0} {nparts 1}} {
    if {$name eq "ota"} {
        set values [lsort -integer $tubias::ota_sizes]
    } else {
        set st [dict get $::dev_steps $name step]
        set lo [dict get $tubias::user $name min]
        set n [expr {int(round(([dict get $tubias::user $name max] - $lo) / $st))}]
        set values {}
        for {set i 0} {$i <= $n} {incr i} { lappend values [expr {$lo + $i * $st}] }
    }
    if {$limit} { set values [lrange $values 0 $limit-1] }
    set values [lmap v $values {expr {[incr idx] % $nparts == $part ? $v : [continue]}}]
    set calls 0
    set refused 0
    set none {}
    set probs {}
    foreach v $values {
        set any 0
        foreach a [dev_calls $name $v] {
            if {[catch {tubias::check_user $a}]} { incr refused; continue }
            incr calls
            set any 1
            lassign [dev_call $a] q p
            foreach x $q { if {[llength $probs] < 20 && "$x (call: $a)" ni $probs} { lappend probs "$x (call: $a)" } }
            foreach k {wpass_um decap_m mim_side ptat_lf} { dict set ::dev_seen $k [dict get $p $k] 1 }
        }
        if {!$any} { lappend none [dev_text $name $v] }
    }
    return [list [llength $values] $calls $refused $none $probs]
}

# the layout's split on its own, beyond the counts and widths the generator reaches today:
# every width 0.01 um to 20 um on the 10 nm step against fin_wmax, every m x decap_side for
# m = 1 to 400 against capfin_wmax; each is split exactly (whole 10 nm fingers, no wider than
# the rule, nf x finger = W) or refused with an error. Returns the problems.
proc dev_split {} {
    set p {}
    set side [dict get $tubias::design decap_side]
    set ws {}
    for {set k 1} {$k <= 2000} {incr k} { lappend ws [list [format %.2f [expr {$k / 100.0}]] fin_wmax] }
    for {set m 1} {$m <= 400} {incr m} { lappend ws [list [expr {$side * $m}] capfin_wmax] }
    set refused 0
    foreach wr $ws {
        lassign $wr w rule
        if {[catch {tubias::lay::fingers $w $rule} r]} { incr refused; continue }
        lassign $r nf wf
        if {$wf % 10 || $nf * $wf != [dev_nm $w] || $wf > [tubias::lay::r $rule]} {
            if {[llength $p] < 20} { lappend p "fingers $w ($rule): $nf x $wf nm" }
        }
    }
    return [list $p [llength $ws] $refused]
}

set ::dev_cache {}
set ::dev_seen {}

#---- the tests ----
# The check of one device on cases at and just past each of its limits, and on garbled input:
# {device lfmax want}, want "" for no problem, else a pattern the problems must match; a
# device the check cannot read must stop it (an error) or give a problem
proc test_devices_checks {} {
    dev_pkg
    set m tubias::mos
    set cases [list \
        [$m T1 nfet d g s VSS 2 0.15] 40 "" \
        [$m T2 pfet d g s VDD 6.52 0.5] 40 "" \
        [$m T3 pfet d g s VDD 6.5 0.5] 40 "*T3: 5 fingers for W=6.5 x m=1; ceil(W / 2.0 um) x m is 4*" \
        [$m T4 pfet d g s VDD 2.03 0.5] 40 "*T4: the layout refuses it: *2.03 um splits into no equal fingers*" \
        [$m T5 nfet d g s VSS 6.525 0.5] 40 "*T5: W=6.525 is no whole number of 10 nm*" \
        [$m T6 nfet d g s VSS 1 0.155] 40 "*T6: L=0.155 is no whole number of 10 nm*T6: the layout refuses it: *L of 0.155 um*" \
        [$m T7 nfet d g s VSS 1 0.16 3] 40 "" \
        [$m C1 nfet VSS VDDC VSS VSS 8 8 163] 40 "" \
        [$m C2 nfet VSS VDDC VSS VSS 8.005 8 2] 40 "*C2: W=8.005 is no whole number of 10 nm*" \
        [tubias::mos1 F1 pfet_lvt d g s VDD 8 16] 40 "" \
        [lreplace [tubias::mos1 F2 pfet_lvt d g s VDD 6.5 16] 3 3 {W 6.5 L 16 m 1 fw 1.625}] 40 "*F2: the layout refuses it: *1.625 um is no whole number of 0.01 um*" \
        [list K1 mim {c0 a c1 b} {W 24.99 L 24.99 MF 2}] 40 "" \
        [list K2 mim {c0 a c1 b} {W 24.995 L 24.99 MF 2}] 40 "*K2: W=24.995 is no whole number of 10 nm*K2: the layout refuses it*" \
        [list R1 res {P a M b B VSS} {L 40.00}] 40 "" \
        [list R2 res {P a M b B VSS} {L 40.01}] 40 "*R2: L=40.01 is longer than the 40 um finger*" \
        [list R3 res {P a M b B VSS} {L 39.995}] 40 "*R3: L=39.995 is no whole number of 10 nm*" \
        [$m G1 nfet d g s VSS abc 0.5] 40 "*G1: W=abc is no whole number of 10 nm*" \
        [list G2 nfet {D d G g S s B VSS} {W 2 m 1}] 40 error \
        [list G3 mim {c0 a c1 b} {W 10 L 10}] 40 error \
    ]
    set seen {}
    foreach {dev lfmax want} $cases {
        set name [lindex $dev 0]
        set rc [catch {dev_device $dev $lfmax} p]
        if {$want eq "error"} {
            if {!$rc && ![llength $p]} { fail "$name ([lindex $dev 3]): the check passed a device it cannot read" }
            lappend seen "$name: [expr {$rc ? "stopped" : "a problem"}]"
            continue
        }
        if {$rc} { fail "$name: the check stopped: $p" }
        if {$want eq "" ? [llength $p] : ![string match $want [join $p {; }]]} { fail "$name ([lindex $dev 3]): expected '$want', got '[join $p {; }]'" }
        lappend seen [expr {[llength $p] ? [lindex $p 0] : "$name: drawn as written"}]
    }
    note [join $seen {; }]
}

proc test_devices_split {} {
    dev_pkg
    lassign [dev_split] p n refused
    if {[llength $p]} { fail "the layout's finger split is not exact: [join $p {; }]" }
    note "$n widths and counts: split exactly or refused ($refused refused)"
}

# A tclsh script that loads the package from LIB (a lib folder), these procs, then runs BODY
proc dev_child {lib body} {
    return [string map [list @LIB@ [list $lib] @TESTS@ [list [file join $::root tests]] @BODY@ $body] {
        lappend auto_path @LIB@
        package require tubias
        if {![string match "*[file join @LIB@ tubias]*" [package ifneeded tubias [package provide tubias]]]} { puts "the package was not loaded from @LIB@"; exit 2 }
        source [file join @TESTS@ lib.tcl]
        source [file join @TESTS@ test_devices.tcl]
        @BODY@
    }]
}

# Every parameter swept, the calls shared between two child processes (each takes every other
# value of each sweep), side by side
proc test_devices_sweep {} {
    dev_pkg
    set names {iref nload wpass cmiller ota}
    set dir [file join $::tbuild devices_sweep]
    file delete -force $dir
    file mkdir $dir
    set nparts 2
    set cmds {}
    for {set k 0} {$k < $nparts} {incr k} {
        set f [file join $dir part$k.tcl]
        spit $f [dev_child [file join $::root lib] [string map [list @K@ $k @N@ $nparts @NAMES@ [list $names]] {
            set res {}
            foreach name @NAMES@ { dict set res $name [dev_sweep $name 0 @K@ @N@] }
            puts [list RESULT $res $::dev_seen]
        }]]
        lappend cmds [list tclsh $f]
    }
    set t0 [clock milliseconds]
    set rs [run_parallel $cmds]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set tot {}
    set seen {}
    foreach r $rs {
        lassign $r rc msg
        if {$rc || ![regexp -line {^RESULT (.*)$} $msg -> line]} { fail "a part of the sweep stopped (exit $rc): $msg" }
        lassign $line res fig
        dict for {name v} $res {
            if {![dict exists $tot $name]} { dict set tot $name {0 0 0 {} {}} }
            set t [dict get $tot $name]
            foreach i {0 1 2} { lset t $i [expr {[lindex $t $i] + [lindex $v $i]}] }
            foreach i {3 4} { lset t $i [concat [lindex $t $i] [lindex $v $i]] }
            dict set tot $name $t
        }
        dict for {k vs} $fig { dict for {v -} $vs { dict set seen $k $v 1 } }
    }
    set bad {}
    set out {}
    foreach name $names {
        lassign [dict get $tot $name] nv calls refused none probs
        set none [lsort -dictionary $none]
        if {[llength $probs]} { lappend bad "$name: [join [lrange $probs 0 19] {; }]" }
        if {[llength $none] == $nv} { fail "$name: no value has a call the generator accepts" }
        lappend out "$name: $nv values, $calls calls ($refused refused by check_user[expr {[llength $none] ? "; no accepted call at [llength $none] values, [lindex $none 0] to [lindex $none end]" : ""}])"
    }
    if {[llength $bad]} { fail "device lists the layout does not draw as written: [join $bad { | }]" }
    set fig {}
    foreach k {wpass_um decap_m mim_side ptat_lf} {
        set vs [lsort -real [dict keys [dict get $seen $k]]]
        lappend fig "$k: [llength $vs] values, [lindex $vs 0] to [lindex $vs end]"
    }
    note [join $out {; }]
    note "seen: [join $fig {; }]"
    note "$nparts parts side by side: $secs s"
}

# The same sweep on a copy of lib/tubias with a deliberate test bug: each patch puts back the
# rounding the generator had before its sizes were quantised for the layout, and the sweep
# must fail on it (run in a child tclsh that loads the copy).
proc test_devices_planted {} {
    dev_pkg
    set plants {
        params.tcl
        {{dict set p wpass_um [lay::drawable_width [expr {[dict get $p wpass] * 1e6}]]}
         {dict set p wpass_um [format %.2f [expr {round([dict get $p wpass] * 1e6 / 0.01) * 0.01}]]}}
        layout.tcl
        {"    set s \[fin_step\]\n    set n0"
         "    set s \[r grid\]\n    set n0"
         "    error \"tubias layout: a width of \$w_um um splits into no equal fingers"
         "    return \[list \$n0 \[gnr \[expr {double(\$w) / \$n0}\]\]\]\n    error \"tubias layout: a width of \$w_um um splits into no equal fingers"}
    }
    set base [file join $::tbuild devices_planted]
    set seen {}
    set cmds {}
    foreach {file map} $plants {
        set dir [file join $base [file rootname $file]]
        file delete -force $dir
        file mkdir [file join $dir lib]
        file copy [file join $::root lib tubias] [file join $dir lib tubias]
        # the package reads the spec tables beside its lib folder
        file copy [file join $::root spec] [file join $dir spec]
        set f [file join $dir lib tubias $file]
        set text [slurp $f]
        foreach {from -} $map { if {[string first $from $text] < 0} { fail "lib/tubias/$file no longer holds '$from': the planted bug needs a new anchor" } }
        spit $f "# A DELIBERATE TEST BUG (tests/test_devices.tcl, test_devices_planted): this copy of\n# lib/tubias/$file rounds sizes as the generator did before they were quantised for the layout.\n[string map $map $text]"
        set script [file join $dir run.tcl]
        spit $script [dev_child [file join $dir lib] {
            lassign [dev_split] p
            lassign [dev_sweep wpass 400] - - - - q
            foreach x [concat $p $q] { puts $x }
            exit [expr {[llength $p] + [llength $q] ? 1 : 0}]
        }]
        lappend cmds [list tclsh $script]
    }
    foreach {file map} $plants r [run_parallel $cmds] {
        lassign $r rc msg
        if {$rc != 1} { fail "the sweep passed, or did not run, on lib/tubias/$file with the old rounding (exit $rc): $msg" }
        lappend seen "$file: exit 1, [lindex [split $msg \n] 0]"
    }
    note [join $seen {; }]
}
