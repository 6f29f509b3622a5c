# Corners are data: the runner crosses these axes; no bench is copied per corner.
# Corner name: <process>_<temperature>_<supply>, e.g. ss_0_low.
set processes    {tt ss ff sf fs}
set temperatures {0 27 80}
set supplies     {low 1.62 nom 1.80 high 1.98}
set typical      tt_27_nom
# Typical and the two extremes: slow-cold-low and fast-hot-high
set extremes     {tt_27_nom ss_0_low ff_80_high}
# Short form (make test, CI): the extremes, and the skewed corners cold at low supply,
# where headroom and phase margin are worst (hand analysis, doc/hand-analysis.md).
set short        [concat $extremes {sf_0_low fs_0_low}]
# Benches that run only at the typical corner of a form
set typical_only {mc}
# Benches that run on the schematic only: the OTA on fixed rails has no regulator
set schematic_only {ota_fixed}
# Benches whose rows are all info (the OTA demonstrator's own figures, printed beside the
# uncontrolled OTA's): the short form runs them at the extremes only, the full form at
# every corner (tests/test_spec.tcl holds that these benches feed no checked row)
set info_benches {ota ota_fixed}
# Fault form (planted faults in CI): the extremes; a planted fault must fail its row at one
# of them at least
set fault        $extremes
# Runs of the fixed-seed mismatch Monte Carlo in each form: the short form runs as many as
# the full one, so that the regulator's share (row mc_reg, near 4.5 % against 5 %) is one
# estimate in CI, in make and in CACE; the planted fault needs only to fail it
set mc_runs      {short 200 fault 30 full 200}

# The corners of a form: short, fault or full (every process x temperature x supply)
proc corners_of {form} {
    global processes temperatures supplies short fault
    switch $form {
        short { return $short }
        fault { return $fault }
        full {
            set out {}
            foreach p $processes { foreach t $temperatures { foreach s [dict keys $supplies] { lappend out ${p}_${t}_$s } } }
            return $out
        }
    }
    error "form '$form' is neither short, fault nor full"
}

# Does BENCH run at CORNER in FORM (on the schematic)?
proc bench_runs {form corner bench} {
    global typical typical_only info_benches extremes
    if {$bench in $typical_only} { return [expr {$corner eq $typical}] }
    if {$form eq "short" && $bench in $info_benches} { return [expr {$corner in $extremes}] }
    return 1
}
