
# The benches' own least/most measures, each on a tiny deck of ideal sources: the lines that
# compute a figure are taken from the design's generated bench as they stand (never retyped),
# fed nodes and currents whose values the test sets, and run in ngspice. Every measure is run
# in both orders (the one input the larger, then the other), so that min and max changing
# places, a dropped abs(), or the two inputs mixed up give a figure the test does not expect.
# A bench whose formula moved or changed shape fails here loudly: a line not found is a
# failure, not a skip.

set ::meas_design tubias_n4
set ::meas_dir [file join $::tbuild measures]
# ngspice prints six significant digits, and every deck is linear between the breakpoints of
# its sources (a crossing interpolated on a straight segment is exact): 0.1 % holds the figure,
# and a factor 2 or the other input's value lies far outside it in every case below
set ::meas_rel 1e-3

# the design's parameters (tubias.design: "name value" lines) as a dict
proc meas_design {} {
    set d {}
    foreach line [split [slurp [file join $::root designs $::meas_design tubias.design]] \n] {
        if {[regexp {^(\w+)\s+(\S+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# The lines of bench BENCH that compute a measure, in the order WHAT gives them: WHAT is a list
# of pairs {kind regexp}, kind "line" (the one line that matches) or "block" (the one line that
# matches, through the next line that is `end` alone: an `if` of the bench, nested blocks and
# all). Each regexp must match exactly one line of the bench.
proc meas_lines {bench what} {
    set path [file join $::root designs $::meas_design bench $bench.spice]
    if {![file exists $path]} { fail "design $::meas_design has no $bench bench" }
    set lines [split [slurp $path] \n]
    set out {}
    foreach {kind re} $what {
        set at [lsearch -all -regexp $lines $re]
        if {[llength $at] == 0} {
            fail "the $bench bench has no line matching '$re': the measure moved, and this test must follow it"
        }
        if {[llength $at] > 1} { fail "the $bench bench has [llength $at] lines matching '$re', where the test expects one" }
        set i [lindex $at 0]
        if {$kind eq "line"} {
            lappend out [lindex $lines $i]
            continue
        }
        set end [lsearch -start $i -exact $lines end]
        if {$end < 0} { fail "the $bench bench's block from '[lindex $lines $i]' has no closing end" }
        lappend out {*}[lrange $lines $i $end]
    }
    return $out
}

# Run a deck of CIRCUIT lines and CONTROL lines (a bench's, placeholders filled from MAP; the
# result file is the case's own) as CASE in the test's folder, one ngspice thread; returns the
# result file's "name value" lines as a dict.
proc meas_run {case title circuit control map} {
    file mkdir $::meas_dir
    spit [file join $::meas_dir .spiceinit] "set num_threads=1\n"
    set res [file join $::meas_dir $case.res]
    file delete $res
    set ctl [string map [concat [list @RESULT@ $case.res] $map] [join $control \n]]
    if {[regexp {@[A-Z_]+@} $ctl ph]} { fail "$case: the bench's lines keep placeholder $ph, which the test does not fill" }
    spit [file join $::meas_dir $case.spice] "* $title\n[join $circuit \n]\n.control\n$ctl\nquit\n.endc\n.end\n"
    lassign [run sh -c "cd [list $::meas_dir] && ngspice -b $case.spice > $case.log 2>&1"] rc out
    if {$rc != 0} { fail "$case: ngspice exited with $rc (see the log beside the deck)" }
    if {![file exists $res]} { fail "$case: ngspice wrote no result" }
    set d {}
    foreach line [split [string trim [slurp $res]] \n] {
        dict set d [lindex $line 0] [lindex $line 1]
    }
    return $d
}

# The figure NAME of result RES: a finite number (missing, empty or nan fails)
proc meas_get {case res name} {
    if {![dict exists $res $name]} { fail "$case: the result has no $name" }
    set v [dict get $res $name]
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { fail "$case: $name is '$v', not a finite number" }
    return $v
}

# the figure NAME of RES against WANT (within meas_rel of it); returns the figure
proc meas_expect {case res name want} {
    set got [meas_get $case $res $name]
    if {abs($got - $want) > $::meas_rel * abs($want)} {
        fail "$case: $name is $got, expected [format %.6g $want]"
    }
    return $got
}

#---- headroom: the smaller of the two rails' distances to their own end of the supply ----
# op (and op_ptat, the same lines): min(VDD - VDDctrl, VSSctrl) at the operating point, in mV.
# Each order once: VDD - VDDctrl the smaller, then VSSctrl the smaller; the other term is more
# than twice the smaller, so max for min fails, and so does a rail read from the wrong end.
proc test_headroom_op {} {
    set vdd [dict get [meas_design] vdd_nom]
    set figs {}
    foreach bench {op op_ptat} {
        set lines [meas_lines $bench {line {^op$} line {^let headroom = } line {^echo headroom }}]
        # case: VDDctrl, VSSctrl (V), and which term is the smaller
        foreach {case vddc vssc smaller} {top 1.65 0.4 vddc bottom 1.5 0.12 vssc} {
            set up [expr {($vdd - $vddc) * 1e3}]
            set dn [expr {$vssc * 1e3}]
            if {($smaller eq "vddc") != ($up < $dn)} { fail "$bench/$case: the case does not make $smaller the smaller term" }
            set want [expr {$smaller eq "vddc" ? $up : $dn}]
            set res [meas_run ${bench}_$case "headroom of the $bench bench, $smaller the smaller" \
                [list "Vc vddc 0 $vddc" "Vs vssc 0 $vssc"] $lines [list @VDD@ $vdd]]
            lappend figs "$bench $case [meas_expect $bench/$case $res headroom $want] (expected [format %.6g $want])"
        }
    }
    note "headroom (mV) at VDD $vdd V: [join $figs {; }]"
}

# supply: the sweep's own headroom line, min(v(vdd) - v(vddc), v(vssc)) per point, read at one
# operating point in each order (at one point the sweep's vector is that point's figure); the
# operating point and the echo are the test's, the bench keeping the figure in its own vectors
proc test_headroom_supply {} {
    set vdd [dict get [meas_design] vdd_low]
    set lines [meas_lines supply {line {^\s*let sw_hr = }}]
    set lines [concat op [lmap l $lines {string trim $l}] [list {echo sw_hr $&sw_hr >> @RESULT@}]]
    set figs {}
    foreach {case vddc vssc smaller} {top 1.5 0.35 vddc bottom 1.3 0.11 vssc} {
        set up [expr {($vdd - $vddc) * 1e3}]
        set dn [expr {$vssc * 1e3}]
        if {($smaller eq "vddc") != ($up < $dn)} { fail "supply/$case: the case does not make $smaller the smaller term" }
        set want [expr {$smaller eq "vddc" ? $up : $dn}]
        set res [meas_run supply_$case "headroom of the supply sweep, $smaller the smaller" \
            [list "Vdd vdd 0 $vdd" "Vc vddc 0 $vddc" "Vs vssc 0 $vssc"] $lines {}]
        lappend figs "$case [meas_expect supply/$case $res sw_hr $want] (expected [format %.6g $want])"
    }
    note "supply sweep headroom (mV) at VDD $vdd V: [join $figs {; }]"
}

#---- startup: the later rail's settling time and the larger rail's end error ----
# Each rail is an ideal source: dc 0 pwl(0 0 TA A TB F). The transient follows the pwl (a ramp
# to A, then a straight line to F at TB, held to the end), so the rail last enters 5 mV of its
# end value F on that line, at TB - (TB - TA) 5 mV/|A - F|. The end is held against the
# operating point of the op bench at the same corner, X, which reaches the deck as the runner
# passes it: a file of constants (lib/tubias/opref.tcl, tubias::opref_text) written from the op
# bench's node voltages and result, here node voltages and a result the test writes. The end
# error is F - X. Order 1: VDDctrl settles later and has the larger error; order 2: VSSctrl
# does. The larger error is negative in both, so a dropped abs() picks the other rail's.
source [file join $::root lib tubias opref.tcl]
source [file join $::root lib tubias spec.tcl]

proc meas_rail_settle {x a ta f tb} {
    return [expr {$tb - ($tb - $ta) * 0.005 / abs($a - $f)}]
}

# The file of the op bench OPBENCH's operating point for CASE (its rails VDDC, VSSC in V, and for
# op_ptat the current IREF_NA it delivers, nA), written by tubias::opref_text from the node
# voltages and result lines the op bench would leave; returns its path
proc meas_opref {case opbench vddc vssc {iref_na ""}} {
    set nodes "* node voltages of $opbench.res (sim/run.tcl nodeset_write)\n.nodeset v(iref)=7.9e-01\n.nodeset v(vddc)=$vddc\n.nodeset v(vssc)=$vssc\n"
    set res "vddc $vddc\nvssc $vssc\n[expr {$iref_na eq "" ? "" : "iref_del $iref_na\n"}]"
    set f [file join $::meas_dir $case.opref]
    spit $f [tubias::opref_text $opbench tt_27_nom $nodes $res]
    return $f
}

# the start-up bench's lines (BENCH startup or startup_ptat) that measure the settling time and
# the rails' end error: the transient, the settling, the end error, their echoes
proc meas_startup_lines {bench} {
    return [meas_lines $bench {
        line {^tran } line {^let ed = } line {^let es = }
        line {^meas tran ts_vddc } line {^meas tran ts_vssc } line {^let t_settle = }
        line {^let vddc_end = } line {^let vssc_end = } line {^echo t_settle }
        line {^let vddc_err = } line {^let vssc_err = } line {^let stuck = }
        line {^echo vddc_err } line {^echo vssc_err } line {^echo stuck }
    }]
}

# The bench's include of the operating point's file: the one line that names the placeholder,
# as the bench writes it (PH @OPREF@ or @OPREF_PTAT@)
proc meas_opref_line {bench ph} {
    set l [meas_lines $bench [list line "^\\.include $ph\$"]]
    return [lindex $l 0]
}

proc test_startup_settle_stuck {} {
    set figs {}
    foreach {bench ph ob} {startup @OPREF@ op startup_ptat @OPREF_PTAT@ op_ptat} {
        set lines [meas_startup_lines $bench]
        set inc [meas_opref_line $bench $ph]
        # case, the later rail, then each rail's {X A TA F TB} (V, s)
        foreach {case later pd ps} {
            vddc_later vddc {1.62 1.4 1e-3 1.6 5e-3} {0.29 0.5 1e-3 0.3 3e-3}
            vssc_later vssc {1.59 1.7 0.5e-3 1.6 2e-3} {0.33 0.6 1e-3 0.3 7e-3}
        } {
            lassign $pd xd ad tad fd tbd
            lassign $ps xs as tas fs tbs
            set td [meas_rail_settle {*}$pd]
            set ts [meas_rail_settle {*}$ps]
            set errd [expr {($fd - $xd) * 1e3}]
            set errs [expr {($fs - $xs) * 1e3}]
            # the case as described: the later rail settles later, its error is the larger and negative
            set tl [expr {$later eq "vddc" ? $td : $ts}]
            set to [expr {$later eq "vddc" ? $ts : $td}]
            set el [expr {$later eq "vddc" ? $errd : $errs}]
            set eo [expr {$later eq "vddc" ? $errs : $errd}]
            if {!($tl > 1.2 * $to && $el < 0 && -$el > 1.5 * $eo && $eo > 0)} { fail "$bench/$case: the case does not make $later the later rail with the larger, negative error" }
            set op [meas_opref ${bench}_$case $ob $xd $xs [expr {$ob eq "op_ptat" ? 8 : ""}]]
            set res [meas_run ${bench}_$case "start-up measures, $later the later rail" \
                [list "Vc vddc 0 dc 0 pwl(0 0 $tad $ad $tbd $fd)" "Vs vssc 0 dc 0 pwl(0 0 $tas $as $tbs $fs)" [string map [list $ph $op] $inc]] $lines {}]
            set t [meas_expect $bench/$case $res t_settle [expr {$tl * 1e3}]]
            meas_expect $bench/$case $res vddc_err $errd
            meas_expect $bench/$case $res vssc_err $errs
            set s [meas_expect $bench/$case $res stuck [expr {-$el}]]
            lappend figs "$bench $case: t_settle $t ms (expected [format %.6g [expr {$tl * 1e3}]]), stuck $s mV (expected [format %.6g [expr {-$el}]])"
        }
    }
    note [join $figs {; }]
}

# Row stuck (and sys_stuck, the same lines) at its bound: the end error of one rail 0.01 mV
# inside and 0.01 mV past the row's limit (read from spec/spec.tsv), each sign, on VDDctrl
# (VSSctrl 1 mV off) and on VSSctrl (VDDctrl 1 mV off); each figure is held against the limit as
# the check holds it
proc test_startup_stuck_bounds {} {
    set lim [tubias::spec_limit [file join $::root spec spec.tsv] stuck abs]
    set lim2 [tubias::spec_limit [file join $::root spec ptat.tsv] sys_stuck abs]
    if {$lim ne $lim2} { fail "rows stuck and sys_stuck hold the same lines against different limits: $lim, $lim2" }
    set b [lindex $lim 1]
    set lines [meas_startup_lines startup]
    set inc [meas_opref_line startup @OPREF@]
    set figs {}
    foreach rail {vddc vssc} {
        foreach sign {1 -1} {
            foreach {side d} {inside -0.01 past 0.01} {
                set err [expr {$sign * ($b + $d)}]
                set x {vddc 1.3 vssc 0.3}
                set f [dict create vddc [expr {1.3 + 0.001}] vssc [expr {0.3 - 0.001}]]
                dict set f $rail [expr {[dict get $x $rail] + $err / 1e3}]
                set case startup_bound_${rail}_[expr {$sign > 0 ? "plus" : "minus"}]_$side
                set op [meas_opref $case op [dict get $x vddc] [dict get $x vssc]]
                set res [meas_run $case "stuck at its bound: $rail $err mV" \
                    [list "Vc vddc 0 dc 0 pwl(0 0 1m [dict get $f vddc])" "Vs vssc 0 dc 0 pwl(0 0 1m [dict get $f vssc])" [string map [list @OPREF@ $op] $inc]] $lines {}]
                set s [meas_expect $case $res stuck [expr {abs($err)}]]
                meas_expect $case $res ${rail}_err $err
                set holds [tubias::limit_holds $lim $s]
                if {$holds != ($side eq "inside")} { fail "$case: stuck $s mV [expr {$holds ? "holds" : "fails"}] the limit ±$b" }
                lappend figs "$rail [format %+.2f $err] mV: stuck $s, [expr {$holds ? "holds" : "fails"}]"
            }
        }
    }
    note "limit ±$b mV (spec/spec.tsv stuck, spec/ptat.tsv sys_stuck): [join $figs {; }]"
}

#---- startup_ptat: the state of the reference (row sys_stuck_ref) ----
# The reference's current into IREF is an ideal current source through the bench's own ammeter
# Vir: I0 from 17.9 ms on, 0 before, with a square wave of +-A over it at 5 kHz (ten periods in
# the bench's window, 18 to 20 ms: trapezoidal integration alternates the current of the real
# node from step to step); the bench takes the window's mean, I0. The op bench's current Iop
# (iref_del) reaches the deck through the operating point's file. Each deviation from the
# design value mirror_k x iref x T/300.15 K, at 80 C; ref_dev is the larger in magnitude, with
# its sign. Order 1: the end's deviation is the larger; order 2: the operating point's.
proc meas_ref_design {t} {
    set d [meas_design]
    return [expr {[dict get $d mirror_k] * [dict get $d iref] * ($t + 273.15) / 300.15}]
}

proc meas_ref_lines {} {
    return [meas_lines startup_ptat {
        line {^meas tran iref_end } line {^let ref_end_dev = } line {^let ref_op_dev = }
        line {^let ref_end_larger = } line {^let ref_dev = }
        line {^echo ref_end_dev } line {^echo ref_op_dev } line {^echo ref_dev }
    }]
}

# the deck's sources for the end's current I0 (A), a square wave of amplitude A over it
proc meas_ref_circuit {i0 a op inc} {
    return [list "Vir irp 0 0" "I0 0 irp dc 0 pwl(0 0 17.9m 0 17.91m $i0)" "Ia 0 irp dc 0 pulse(-$a $a 0 1n 1n 0.1m 0.2m)" \
        [string map [list @OPREF_PTAT@ $op] $inc]]
}

proc test_startup_ref_state {} {
    set lim [tubias::spec_limit [file join $::root spec ptat.tsv] sys_stuck_ref abs]
    set b [lindex $lim 1]
    set t 80
    set ides [meas_ref_design $t]
    # the transient's own lines: the window's mean needs a transient of the bench's length
    set lines [concat [meas_lines startup_ptat {line {^tran }}] [meas_ref_lines]]
    set inc [meas_opref_line startup_ptat @OPREF_PTAT@]
    set figs {}
    # case: the end's and the operating point's deviation (%), which is the larger
    set cases {}
    foreach sign {1 -1} {
        foreach {side d} {inside -0.1 past 0.1} {
            set big [expr {$sign * ($b + $d)}]
            set small [expr {-$sign * 3.0}]
            lappend cases end_[expr {$sign > 0 ? "plus" : "minus"}]_$side $big $small end $side
            lappend cases op_[expr {$sign > 0 ? "plus" : "minus"}]_$side $small $big op $side
        }
    }
    # a reference that never started, at the end or in the operating point; the other started
    lappend cases dead_end -99.9 0.5 end past dead_op 0.5 -99.9 op past
    foreach {case dend dop larger side} $cases {
        set i0 [expr {$ides * (1 + $dend / 100.0)}]
        set iop [expr {$ides * (1 + $dop / 100.0)}]
        set op [meas_opref ref_$case op_ptat 1.3 0.3 [format %.9g [expr {$iop * 1e9}]]]
        set res [meas_run ref_$case "the reference's state, the $larger's deviation the larger" \
            [meas_ref_circuit $i0 [expr {0.4 * $ides}] $op $inc] $lines [list @TEMP@ $t]]
        meas_expect ref_$case $res ref_end_dev $dend
        meas_expect ref_$case $res ref_op_dev $dop
        set want [expr {$larger eq "end" ? $dend : $dop}]
        set r [meas_expect ref_$case $res ref_dev $want]
        set holds [tubias::limit_holds $lim $r]
        if {$holds != ($side eq "inside")} { fail "ref_$case: ref_dev $r % [expr {$holds ? "holds" : "fails"}] the limit ±$b" }
        lappend figs "$case: ref_dev $r % (expected [format %.6g $want]), [expr {$holds ? "holds" : "fails"}]"
    }
    note "limit ±$b % (spec/ptat.tsv sys_stuck_ref), design current [format %.5g [expr {$ides * 1e9}]] nA at $t C: [join $figs {; }]"
}

# Garbled inputs of the operating point the end is held against: the runner's file refuses
# node voltages or a result that lack a figure or hold one that is not a number (the runner
# then stops with the sentence and the bench writes no result); a file without the reference's
# current, read by the bench, leaves ref_dev without a figure (the runner writes nan)
proc test_startup_opref_garbled {} {
    set good_nodes ".nodeset v(vddc)=1.3\n.nodeset v(vssc)=0.3\n"
    set seen {}
    foreach {what ob nodes res want} [list \
        "no v(vssc)" op ".nodeset v(vddc)=1.3\n" "" "*have no v(vssc)*" \
        "v(vddc) not a number" op ".nodeset v(vddc)=nan\n.nodeset v(vssc)=0.3\n" "" "*v(vddc) of op at * is 'nan', not a finite number*" \
        "no iref_del" op_ptat $good_nodes "vddc 1.3\n" "*has no iref_del*" \
        "iref_del inf" op_ptat $good_nodes "iref_del inf\n" "*iref_del of op_ptat at * is 'inf', not a finite number*" \
        "iref_del a word" op_ptat $good_nodes "iref_del eight\n" "*is 'eight', not a finite number*" \
    ] {
        if {![catch {tubias::opref_text $ob tt_27_nom $nodes $res} m]} { fail "opref_text took node voltages or a result with $what" }
        if {![string match $want $m]} { fail "opref_text, $what: '$m'" }
        lappend seen "$what ($m)"
    }
    # the bench on a file of the pair's op (no op_iref): ngspice cannot form ref_op_dev
    set inc [meas_opref_line startup_ptat @OPREF_PTAT@]
    set op [meas_opref ref_garbled op 1.3 0.3]
    set lines [concat [meas_lines startup_ptat {line {^tran }}] [meas_ref_lines]]
    set ides [meas_ref_design 27]
    set case ref_garbled
    file mkdir $::meas_dir
    set ctl [string map [list @RESULT@ $case.res @TEMP@ 27] [join $lines \n]]
    file delete [file join $::meas_dir $case.res]
    spit [file join $::meas_dir $case.spice] "* the reference's state without op_iref\n[join [meas_ref_circuit $ides 0 $op $inc] \n]\n.control\n$ctl\nquit\n.endc\n.end\n"
    lassign [run sh -c "cd [list $::meas_dir] && ngspice -b $case.spice > $case.log 2>&1"] rc -
    set v ""
    if {[file exists [file join $::meas_dir $case.res]]} {
        foreach line [split [slurp [file join $::meas_dir $case.res]] \n] { if {[lindex $line 0] eq "ref_dev"} { set v [lindex $line 1] } }
    }
    if {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]} { fail "the bench gave ref_dev $v without the operating point's current" }
    lappend seen "the file of op (no op_iref) read by startup_ptat: ref_dev '$v' (ngspice exit $rc)"
    note [join $seen {; }]
}

#---- ptat: the spread of the output current over the output-voltage and supply sweeps ----
# The reference's output is an ideal current into the output pin, i(vo) = I0 (1 + a (v(o) - vout)
# + b (v(vdd) - VDD) + the strays), so the operating point's current is I0 and the spread over a
# sweep is |a| or |b| times the swept range: load_dev = |a| (vout_max - vout_min) 100 and
# psens = |b| 100 (%/V). Rising, then falling with the sweep (max - min with min and max
# changed places is negative); within the sweep's stray span (a factor 1.5 of the operating
# current) the sweep runs once. The last case puts the first point of each sweep outside the
# span (a step on that point alone: the sweeps step by 50 and 20 mV), so the bench sweeps again
# from the other end, puts the vector back in order and says so: the figure holds the stray
# point too.

# A sweep from A to B of a current 1 + SLOPE (v - AT) (in units of the operating current), STRAY
# more on its first point: {the spread max - min, whether a point leaves the span 1/1.5 to 1.5}.
# The extremes are the ends, the first one with its stray: a stray case falls with the sweep,
# so the point after the stray lies between them.
proc meas_spread {slope a b at stray} {
    set first [expr {1 + $slope * ($a - $at) + $stray}]
    set last [expr {1 + $slope * ($b - $at)}]
    set hi [expr {max($first, $last)}]
    set lo [expr {min($first, $last)}]
    return [list [expr {$hi - $lo}] [expr {$hi > 1.5 || $lo < 1 / 1.5}]]
}

proc test_ptat_load_psens {} {
    set d [meas_design]
    set vout [dict get $d ptat_vout]
    set vomin [dict get $d ptat_vout_min]
    set vomax [dict get $d ptat_vout_max]
    set vnom [dict get $d vdd_nom]
    set vlo [dict get $d vdd_low]
    set vhi [dict get $d vdd_high]
    set i0 [expr {[dict get $d mirror_k] * [dict get $d iref]}]
    set lines [meas_lines ptat {
        line {^op$} line {^let i_op = i\(vo\)$}
        block {^dc vo } line {^let load_dev = } line {^echo load_dev }
        line {^alter vo dc = } block {^dc vdd } line {^let psens = } line {^echo psens }
    }]
    # each sweep's block: the sweep, its vector, the re-run for a stray point
    foreach {v vec} {vo iv vdd is} {
        set at [lsearch -regexp $lines "^dc $v "]
        if {![regexp "^let $vec = i\\(vo\\)\$" [lindex $lines $at+1]] || ![regexp {^if } [lindex $lines $at+2]]} {
            fail "the ptat bench's $v sweep is not its sweep, its vector $vec and the re-run for a stray point"
        }
    }
    set figs {}
    # case, a, b, the stray steps on the first point of each sweep (in units of I0)
    foreach {case a b stray} {rising 0.4 0.5 0 falling -0.6 -0.8 0 stray -0.6 -0.8 0.5} {
        set expr "$i0*(1 + $a*(v(o) - $vout) + $b*(v(vdd) - $vnom)"
        if {$stray > 0} {
            append expr " + $stray*u([expr {$vomin + 0.01}] - v(o)) + $stray*u([expr {$vlo + 0.005}] - v(vdd))"
        }
        append expr ")"
        lassign [meas_spread $a $vomin $vomax $vout $stray] sl strays_l
        lassign [meas_spread $b $vlo $vhi $vnom $stray] sp strays_p
        set want_l [expr {$sl * 100}]
        set want_p [expr {$sp / ($vhi - $vlo) * 100}]
        if {$strays_l != ($stray > 0) || $strays_p != ($stray > 0)} { fail "ptat/$case: the case's sweeps do not stray as it intends" }
        set res [meas_run ptat_$case "ptat spreads, the output current $case with the sweeps" \
            [list "Vdd vdd 0 $vnom" "Vo o 0 $vout" "B1 0 o I={$expr}"] $lines {}]
        set l [meas_expect ptat/$case $res load_dev $want_l]
        set p [meas_expect ptat/$case $res psens $want_p]
        foreach v {vo vdd} {
            if {[dict exists $res swept_$v] != ($stray > 0)} {
                fail "ptat/$case: the $v sweep [expr {$stray > 0 ? "was not run again" : "was run again"}]"
            }
        }
        lappend figs "$case: load_dev $l % (expected [format %.6g $want_l]), psens $p %/V (expected [format %.6g $want_p])"
    }
    note [join $figs {; }]
}

#---- ptat_su: the later copy's settling time after its ramp, the larger copy's end error ----
# Each copy's output current follows a control voltage: i(voN) = I0 v(cN)/1 V, the control a
# source dc X pwl(0 0 TA A TB F), so the bench's `op` gives the DC current I0 X and the transient
# ends at I0 F: an end error |F/X - 1|. The copy's error last enters 2 % on the line from A to F,
# at TA + (TB - TA)(A - V)/(A - F) where V = X (1 +- 0.02) on the side of A; its time counts
# from the end of its own supply ramp (10 us for copy 1, 1 ms for copy 2). Order 1: copy 1
# settles later and has the larger end error; order 2: copy 2 does. The larger end error lies
# below the DC current in both (the end error is a distance: a dropped abs() picks the other
# copy's). The bench's own transient (6 ms) runs.
proc meas_copy_settle {x a ta f tb} {
    set v [expr {$x * (1 + ($a > $x ? 0.02 : -0.02))}]
    return [expr {$ta + ($tb - $ta) * ($a - $v) / ($a - $f)}]
}

proc test_ptat_su {} {
    set lines [meas_lines ptat_su {
        line {^op$} line {^let idc1 = } line {^let idc2 = } line {^tran }
        line {^let e1 = } line {^let e2 = } line {^let ts1 = } line {^let ts2 = } line {^meas tran ts1 } line {^meas tran ts2 }
        line {^let t_su = } line {^let end_err = } line {^echo t_su } line {^echo end_err }
    }]
    set d [meas_design]
    set i0 [expr {[dict get $d mirror_k] * [dict get $d iref]}]
    set vout [dict get $d ptat_vout]
    set figs {}
    # case, the later copy, then each copy's {X A TA F TB} (V, s)
    foreach {case later p1 p2} {
        copy1_later 1 {1 1.2 0.2e-3 0.985 2.2e-3} {1 0.9 1e-3 0.995 1.5e-3}
        copy2_later 2 {1 1.1 0.2e-3 1.004 0.8e-3} {1 0.7 1e-3 0.988 4e-3}
    } {
        set t1 [expr {[meas_copy_settle {*}$p1] - 10e-6}]
        set t2 [expr {[meas_copy_settle {*}$p2] - 1e-3}]
        set e1 [expr {abs([lindex $p1 3] / [lindex $p1 0] - 1) * 100}]
        set e2 [expr {abs([lindex $p2 3] / [lindex $p2 0] - 1) * 100}]
        lassign [expr {$later == 1 ? [list $t1 $e1 $t2 $e2] : [list $t2 $e2 $t1 $e1]}] tl el to eo
        if {!($to > 0 && $tl > 1.2 * $to && $el > 1.5 * $eo && $el < 2)} { fail "ptat_su/$case: the case does not make copy $later the later one with the larger end error" }
        set circuit {}
        foreach n {1 2} p [list $p1 $p2] {
            lassign $p x a ta f tb
            lappend circuit "Vc$n c$n 0 dc $x pwl(0 0 $ta $a $tb $f)" "B$n 0 o$n I={$i0*v(c$n)}" "Vo$n o$n 0 $vout"
        }
        set res [meas_run ptat_su_$case "ptat start-up measures, copy $later the later" $circuit $lines {}]
        set t [meas_expect ptat_su/$case $res t_su [expr {$tl * 1e3}]]
        set e [meas_expect ptat_su/$case $res end_err $el]
        lappend figs "$case: t_su $t ms (expected [format %.6g [expr {$tl * 1e3}]]), end_err $e % (expected [format %.6g $el])"
    }
    # a copy that never comes within 2 % in the window (copy 2 stays at half its DC current):
    # its start-up time reads the window's end from its ramp's end, 6 ms - 1 ms, not nothing
    set circuit {}
    foreach n {1 2} p {{1 1.2 0.2e-3 0.985 2.2e-3} {1 0.5 1e-3 0.5 4e-3}} {
        lassign $p x a ta f tb
        lappend circuit "Vc$n c$n 0 dc $x pwl(0 0 $ta $a $tb $f)" "B$n 0 o$n I={$i0*v(c$n)}" "Vo$n o$n 0 $vout"
    }
    set res [meas_run ptat_su_never "ptat start-up measures, copy 2 never within 2 %" $circuit $lines {}]
    set t [meas_expect ptat_su/never $res t_su 5.0]
    set e [meas_expect ptat_su/never $res end_err 50.0]
    lappend figs "copy 2 never within 2 %: t_su $t ms (the window's end, expected 5), end_err $e % (expected 50)"
    note [join $figs {; }]
}
