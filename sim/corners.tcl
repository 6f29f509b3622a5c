# Corners are data: the runner crosses these axes; no bench is copied per corner.
# Corner name: <process>_<temperature>_<supply>[_r<resistor>], e.g. ss_0_low or ss_0_low_rhigh.
set processes    {tt ss ff sf fs}
set temperatures {0 27 80}
# Supply corners: the design's own global supply, a named parameter of its design dict
# (vdd_nom and vdd_tol, 1.80 V ±10 % for the three configurations; the generator derives
# vdd_low and vdd_high from them): each corner name's key in the dict (tubias.design)
set supply_keys  {low vdd_low nom vdd_nom high vdd_high}
set typical      tt_27_nom
# Typical and the two extremes: slow-cold-low and fast-hot-high
set extremes     {tt_27_nom ss_0_low ff_80_high}
# Short form (make test, CI): the extremes, and the skewed corners cold at low supply,
# where headroom and phase margin are worst (hand analysis, doc/hand-analysis.md).
set short        [concat $extremes {sf_0_low fs_0_low}]
# Benches that run only at the typical corner of a form
set typical_only {mc ptat_mc ptat_pmc mc_ptat}
# Benches that run on the schematic only: the OTA on fixed rails has no regulator
set schematic_only {ota_fixed}
# Benches whose rows are all info (the OTA demonstrator's own figures, printed beside the
# uncontrolled OTA's): the short form runs them at the extremes only, the full form at
# every corner (tests/test_spec.tcl holds that these benches feed no checked row)
set info_benches {ota ota_fixed ota_ptat}
# Fault form (planted faults in CI): the extremes; a planted fault must fail its row at one
# of them at least
set fault        $extremes
# Corners a bench runs at in the short and fault forms beyond their own, where nothing else
# runs: the start-up at slow, cold and high supply, where the VDDctrl loop's assist devices
# were seen to lock the rail into a relaxation cycle (doc/hand-analysis.md section 6)
set bench_extra  {startup ss_0_high startup_ptat ss_0_high}
# Runs of the fixed-seed mismatch Monte Carlo in each form: the short form runs as many as
# the full one, so that the regulator's share (row mc_reg, near 4.5 % against 5 %) is one
# estimate in CI, in make and in CACE; the planted fault needs only to fail it
set mc_runs      {short 200 fault 30 full 200}
# Runs of the PTAT reference's Monte Carlo (each a start-up transient): its figure (near 4 %
# against 5 %) needs fewer than the pair's mc_reg; a 100-run estimate of a 4 % spread has a
# standard error of 0.3 %
set ptat_mc_runs {short 100 fault 30 full 200}
# Resistor corners: the sheet resistance of the poly resistors low or high (the kit's
# continuous/parameters_res_low|high, about -15 % / +15 %), crossed with the transistor
# corners for the benches where a resistor sets a figure: the PTAT reference's and the served
# block's fed by it (doc/ptat-analysis.md section 2b). The other benches hold no resistor and
# run at the nominal resistor only (a corner name without _r...).
set resistors    {low high}
# The served block fed by the PTAT reference (<bench>_ptat) runs in the short form at typical
# and the resistor corners of res_short only, on the schematic and on the extraction alike; its
# costly Monte Carlo and OTA benches (the OTA's rows are all info) in the full form only, to
# keep CI within its hour on two cores, and so does the reference's process Monte Carlo (an
# info row: the kit's process statistics vary no resistor); its aggressor bench in the short
# form only where the full form found it weakest (short_weakest). The reference's own ptat and
# ptat_su run at every corner of a form.
set feed_benches {op_ptat lg_ptat psrr_ptat aggr_ptat startup_ptat ota_ptat mc_ptat}
set full_only    {aggr_ptat mc_ptat ota_ptat ptat_pmc}
# Corners where the full form found a bench weakest, which the short form runs it at too, before
# and after extraction (make sim-full check-full on the three configurations, README "The PTAT
# reference", hand analysis section 6): the fed block's aggressor's 100 kHz rejection at ss,
# 80 °C, 1.62 V, R low (the reference's largest current); the fed block's start-up at fs, 80 °C,
# 1.62 V, R high (the slowest overshoot recovery, the error amplifier's tail at its smallest);
# the pair's start-up at fs, 80 °C, 1.62 V (its slowest recovery from the overshoot)
set short_weakest {aggr_ptat ss_80_low_rlow startup_ptat fs_80_low_rhigh startup fs_80_low}
set res_benches  {ptat ptat_su op_ptat lg_ptat psrr_ptat aggr_ptat startup_ptat ota_ptat}
# the short form adds the resistor corners where the reference's current is lowest (slow,
# cold, R high) and highest (hot, R low, at fs: the outlier of the transistor corners at 80 C)
set res_short    {ss_0_low_rhigh fs_80_high_rlow}

# The calls form: the lighter check that make test runs on its fixed list of calls beyond the
# three configurations, for time (check/signoff.tcl --form calls; tests/test_calls.tcl): the
# operating point, the rejection and both loops, of the pair at the short form's corners and of the
# block fed by the reference at typical and the resistor corners of res_short, and both start-up
# benches at their weakest corner only (short_weakest: calls_weakest_only). The form holds the rows
# of these benches and the layout's; make signoff's default, the short form, holds every row, as
# the configurations do in make test.
set calls_benches {op psrr lg op_ptat psrr_ptat lg_ptat startup startup_ptat}
set calls_weakest_only {startup startup_ptat}
# does FORM hold the rows of BENCH (a bench's rows outside the calls form's benches are not held there)
proc form_holds {form bench} {
    global calls_benches
    return [expr {$form ne "calls" || $bench in $calls_benches}]
}

# The corners of a form: short, fault, calls or full (every process x temperature x supply)
proc corners_of {form} {
    global processes temperatures supply_keys short fault resistors res_short
    switch $form {
        short { return [lsort -unique -command corner_order [concat $short $res_short [extra_corners] [weakest_corners]]] }
        calls {
            global calls_weakest_only short_weakest
            set w [concat {*}[lmap b $calls_weakest_only {dict get $short_weakest $b}]]
            return [lsort -unique -command corner_order [concat $short $res_short $w]]
        }
        fault { return [lsort -unique -command corner_order [concat $fault [extra_corners]]] }
        full {
            set out {}
            foreach r [concat {{}} $resistors] {
                foreach p $processes { foreach t $temperatures { foreach s [dict keys $supply_keys] {
                    lappend out ${p}_${t}_$s[expr {$r eq "" ? "" : "_r$r"}]
                } } }
            }
            return $out
        }
    }
    error "form '$form' is none of short, fault, calls, full"
}

# the corners of bench_extra, and a stable order for a form's corners: the list's own, the
# extra corners after the others
proc extra_corners {} {
    global bench_extra
    return [lsort -unique [concat {*}[dict values $bench_extra]]]
}
proc weakest_corners {} {
    global short_weakest
    return [lsort -unique [concat {*}[dict values $short_weakest]]]
}
proc corner_order {a b} {
    global short res_short fault
    set base [concat $short $res_short $fault]
    set ia [lsearch $base $a]; set ib [lsearch $base $b]
    if {$ia < 0} { set ia 1000 }
    if {$ib < 0} { set ib 1000 }
    if {$ia != $ib} { return [expr {$ia - $ib}] }
    return [string compare $a $b]
}

# The supply sweep (bench supply, row supply) starts at the design's lowest supply and goes
# down: it runs at the low-supply corners of a form only, where the headroom is least
set low_supply_benches {supply}

# Does BENCH run at CORNER in FORM, on SOURCE (schematic, or cx/rcx: an extraction)?
proc bench_runs {form corner bench {source schematic}} {
    global typical typical_only info_benches extremes res_benches feed_benches full_only res_short short fault bench_extra low_supply_benches short_weakest
    if {![form_holds $form $bench]} { return 0 }
    # the calls form runs its benches where the short form does, without its extra corners, and
    # its start-up benches at their weakest corner only
    if {$form eq "calls"} {
        global calls_weakest_only
        if {$bench in $calls_weakest_only} { return [expr {$corner in [dict get $short_weakest $bench]}] }
        set form short
    }
    if {$bench in $low_supply_benches && [lindex [split $corner _] 2] ne "low"} { return 0 }
    # a bench's weakest corner of the full form, in the short form
    if {$form eq "short" && [dict exists $short_weakest $bench] && $corner in [dict get $short_weakest $bench]} { return 1 }
    if {$form eq "short" && $bench in $full_only} { return 0 }
    if {$form ne "full" && $corner ni [expr {$form eq "fault" ? $fault : [concat $short $res_short]}]} {
        # an extra corner of the short or fault form: only the benches that name it
        return [expr {[dict exists $bench_extra $bench] && $corner in [dict get $bench_extra $bench]}]
    }
    if {[regexp {_r[a-z]+$} $corner] && $bench ni $res_benches} { return 0 }
    if {$form eq "short" && $bench in $feed_benches && $corner ni [concat $typical $res_short]} { return 0 }
    if {$bench in $typical_only} { return [expr {$corner eq $typical}] }
    if {$form eq "short" && $bench in $info_benches} { return [expr {$corner in $extremes}] }
    return 1
}
