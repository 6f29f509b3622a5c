# The least and most figures the datasheet prints, each on unequal figures fed in both
# orders, so that a least taken for a most (or a most for a least) fails here: CACE's min and
# max of a row held by several CACE parameters (datasheet/agree.tcl), the least and most over
# the corners of the check tables of both views and the corner of each (with the typical figure,
# the Monte Carlo cells and the verdicts of the page's table of every row), the least and most of each electrical
# row of CACE on the layout, and the GBW spread of the PTAT page (datasheet/report.py). Also
# how agree.tcl shows an inf or nan figure, its verdicts row by row, and a figure printed
# beside its limit with the digits that tell the two apart (15.01 against ±15 is not "15.0").
# Also the pages' design hashes against sha256sum's. Everything runs on small tables written here
# (build/test/test_tables/tables), no simulation.

source [file join $::root datasheet agree.tcl]
set ::tables_dir [file join $::tbuild tables]

# The project's Python (the venv of mk/cace.mk, which holds matplotlib and numpy, both of which
# report.py imports); made when it is missing. A test of report.py that cannot run fails.
proc tables_python {} {
    set py [file join $::root .venv bin python]
    if {![file executable $py]} {
        lassign [run make -C $::root -s -f mk/cace.mk venv] rc out
        if {$rc || ![file executable $py]} {
            fail "the project's Python (.venv, made by make -f mk/cace.mk venv) is missing and could not be made, so datasheet/report.py cannot be tested: $out"
        }
    }
    return $py
}

# Run CODE (Python) with R the module datasheet/report.py and D the test folder; returns what
# it prints. The script is written into the test folder as NAME.py.
proc tables_report {name code} {
    set py [tables_python]
    file mkdir $::tables_dir
    set f [file join $::tables_dir $name.py]
    spit $f [join [list \
        "import importlib.util, sys" \
        "spec = importlib.util.spec_from_file_location('report', sys.argv\[1\])" \
        "R = importlib.util.module_from_spec(spec)" \
        "spec.loader.exec_module(R)" \
        "D = sys.argv\[2\]" \
        $code] \n]\n
    lassign [run $py $f [file join $::root datasheet report.py] $::tables_dir] rc out
    if {$rc} { fail "datasheet/report.py, driven by $name.py, stops: $out" }
    return $out
}

# a CACE verdict row (verdicts.tsv) and a check row (check_FORM.tsv), as compare reads them
proc tables_verdict {parameter row min typ max status} {
    return [dict create parameter $parameter row $row min $min typ $typ max $max status $status]
}
proc tables_check {row limit verdict} {
    return [dict create row $row specification "at least 100 mV" limit $limit verdict $verdict]
}

# compare's row ROW of VERDICTS against CHECK: the dict of the table, and the disagreements
proc tables_agree_row {verdicts check row} {
    lassign [tubias::agree::compare $verdicts $check] table bad
    foreach r $table { if {[dict get $r row] eq $row} { return [list $r $bad] } }
    fail "compare gives no row $row"
}

# A row held by two CACE parameters (the same bench at two corners): cace_min is the least of
# their min cells, cace_max the most of their max cells, whichever parameter comes first; a row
# with min cells only has no max ("—"). Each cell is printed as CACE printed it, unit and
# digits kept.
proc test_tables_agree_least_most {} {
    set a [tables_verdict op_ss_0_low headroom "210.936 mV" "" "250.004 mV" "Pass ✅"]
    set b [tables_verdict op_ff_80_high headroom "294.915 mV" "" "310.250 mV" "Pass ✅"]
    set c [tables_verdict op_ss_0_low ipair "" "" "271.268 nA" "Pass ✅"]
    set d [tables_verdict op_ff_80_high ipair "" "" "272.431 nA" "Pass ✅"]
    set check [list [tables_check headroom ≥100 pass] [tables_check ipair ≤300 pass]]
    foreach {order vs} [list "A then B" [list $a $b $c $d] "B then A" [list $b $a $d $c]] {
        lassign [tables_agree_row $vs $check headroom] r
        if {[dict get $r cace_min] ne "210.936 mV"} { fail "headroom, $order: cace_min is '[dict get $r cace_min]', not the least min cell 210.936 mV" }
        if {[dict get $r cace_max] ne "310.250 mV"} { fail "headroom, $order: cace_max is '[dict get $r cace_max]', not the most max cell 310.250 mV" }
        lassign [tables_agree_row $vs $check ipair] r
        if {[dict get $r cace_min] ne "—"} { fail "ipair (max cells only), $order: cace_min is '[dict get $r cace_min]', not —" }
        if {[dict get $r cace_max] ne "272.431 nA"} { fail "ipair, $order: cace_max is '[dict get $r cace_max]', not the most max cell 272.431 nA" }
    }
    note "cace_min 210.936 mV, cace_max 310.250 mV over two parameters in either order; a max-only row has no min"
}

# Cells as CACE prints them when a figure is not a number: "-inf %", "inf %", "nan %". -inf and
# inf order as numbers (a -inf min cell is the row's least, an inf max cell its most); a nan has
# no order, and a least or most taken past it would print a figure that hides it, so it is the
# row's least or most, in either order. A figure just past its limit keeps CACE's three
# decimals (29.996 dB is not "30 dB" beside "at least 30").
proc test_tables_agree_inf_nan {} {
    set check [list [tables_check sys_err ±2 FAIL] [tables_check rej_dc ≥30 FAIL]]
    set cases {
        {-0.364 % -0.364 %}   {-inf % -0.488 %}     {-inf % -0.364 %}
        {-0.364 % -0.364 %}   {-0.488 % inf %}      {-0.488 % inf %}
        {-0.364 % -0.364 %}   {nan % nan %}         {nan % nan %}
        {-0.364 % -0.364 %}   {-0.488 % nan %}      {-0.488 % nan %}
        {-0.364 % -0.364 %}   {nan % 0.200 %}       {nan % 0.200 %}
    }
    foreach {one two want} $cases {
        set a [tables_verdict op_tt_27_nom sys_err "[lrange $one 0 1]" "" "[lrange $one 2 3]" "Pass ✅"]
        set b [tables_verdict op_ss_0_low sys_err "[lrange $two 0 1]" "" "[lrange $two 2 3]" "Fail ❌"]
        foreach {order vs} [list "A then B" [list $a $b] "B then A" [list $b $a]] {
            if {[catch {tables_agree_row $vs $check sys_err} got]} { fail "cells {$one} and {$two}, $order: compare stops: $got" }
            set r [lindex $got 0]
            if {[dict get $r cace_min] ne [lrange $want 0 1] || [dict get $r cace_max] ne [lrange $want 2 3]} {
                fail "cells {$one} and {$two}, $order: cace_min '[dict get $r cace_min]', cace_max '[dict get $r cace_max]'; expected '[lrange $want 0 1]' and '[lrange $want 2 3]'"
            }
        }
    }
    set a [tables_verdict psrr_ss_0_low rej_dc "29.996 dB" "" "" "Fail ❌"]
    set b [tables_verdict psrr_ff_80_high rej_dc "41.250 dB" "" "" "Pass ✅"]
    foreach {order vs} [list "A then B" [list $a $b] "B then A" [list $b $a]] {
        lassign [tables_agree_row $vs $check rej_dc] r
        if {[dict get $r cace_min] ne "29.996 dB"} { fail "rej_dc, $order: cace_min is '[dict get $r cace_min]', not CACE's 29.996 dB" }
    }
    note "-inf and inf order as numbers, nan is the row's least or most, 29.996 dB keeps its digits"
}

# A row's CACE verdict: FAIL when any parameter holding it fails (in either order), pass when
# every one passes. tubias's "FAIL (listed)" (a row on the list of what tubias does not meet)
# agrees with CACE's Fail; a row where the two differ, either way, reads agree NO and is the
# second value compare returns.
proc test_tables_agree_verdicts {} {
    set p1 [tables_verdict op_tt_27_nom headroom "294.930 mV" "" "" "Pass ✅"]
    set p2 [tables_verdict op_ss_0_low headroom "210.936 mV" "" "" "Pass ✅"]
    set f1 [tables_verdict op_ff_80_high headroom "95.100 mV" "" "" "Fail ❌"]
    foreach {what vs tv cace agree} [list \
        "one Fail among Passes, the Fail last" [list $p1 $p2 $f1] FAIL FAIL yes \
        "one Fail among Passes, the Fail first" [list $f1 $p1 $p2] FAIL FAIL yes \
        "one Fail among Passes, tubias's row listed" [list $p2 $f1 $p1] "FAIL (listed)" FAIL yes \
        "every parameter passes" [list $p1 $p2] pass pass yes \
        "CACE fails a row tubias passes" [list $p1 $f1] pass FAIL NO \
        "CACE passes a row tubias fails" [list $p2 $p1] FAIL pass NO \
        "CACE passes a listed failing row" [list $p1 $p2] "FAIL (listed)" pass NO] {
        set check [list [tables_check headroom ≥100 $tv] [tables_check ipair ≤300 pass]]
        set other [tables_verdict op_tt_27_nom ipair "" "" "272.431 nA" "Pass ✅"]
        lassign [tables_agree_row [concat $vs [list $other]] $check headroom] r bad
        if {[dict get $r cace] ne $cace} { fail "$what: CACE's verdict is '[dict get $r cace]', not $cace" }
        if {[dict get $r agree] ne $agree} { fail "$what: agree is '[dict get $r agree]', not $agree (tubias: $tv)" }
        set want [expr {$agree eq "NO" ? "headroom" : ""}]
        if {$bad ne $want} { fail "$what: the disagreements are '$bad', not '$want'" }
    }
    note "Fail among Passes is FAIL in any order, FAIL (listed) agrees with Fail, a disagreement is returned"
}

# rows_table reads build/check_<form>.tsv and check_cx_<form>.tsv: each row's figure at typical
# on both views, its least and most over the corners that give a figure, each with its corner,
# on both views, the Monte Carlo cells and the verdicts. Two trees with the same cells, the
# corners' columns in the two orders, the extracted figures apart from the schematic's so that
# one view taken for the other shows; "—", "missing" and "nan" are no figures (the check's
# verdict says FAIL for those), an extracted cell "12.3 (12.1)" counts its first figure, and a
# figure beside its limit keeps the digits that tell it from the limit. A failing row on the
# list reads unmet with the line's figure; one that is not listed reads FAIL. The Monte Carlo:
# the specification's mismatch bench (mean 1.1 nA per load against Iref 1 nA, σ/µ 20 %: 10 %
# ± 22 %-points) and the characterisation's process runs (0.96 and 1.00 nA: −2 % ± 2.83).
proc test_tables_rows_table {} {
    set sch {
        {iload {within ±15%} ±15 -0.5 0.7 0.1 pass}
        {rej_dc {at least 30 dB} ≥30 29.99 45.2 nan {FAIL (listed)}}
        {ipair {no more than 300 nA} ≤300 300.0004 250.4 missing FAIL}
        {gain_ctl — info 12.345 11.2 — info}
        {none — ≥45 — missing nan FAIL}
    }
    set cx {
        {iload {within ±15%} ±15 {-0.6 (-0.5)} {0.8 (0.7)} {0.15 (0.1)} pass}
        {rej_dc {at least 30 dB} ≥30 {29.98 (29.99)} {45.3 (45.2)} {nan (nan)} {FAIL (listed)}}
        {ipair {no more than 300 nA} ≤300 {300.0005 (299.1)} {250.5 (251.0)} missing FAIL}
        {gain_ctl — info 12.4 11.3 — info}
        {none — ≥45 — missing nan FAIL}
    }
    foreach {dir cols} {ab {3 4 5} ba {4 3 5}} {
        set head [expr {$dir eq "ab" ? {row specification limit ss_0_low ff_80_high tt_27_nom verdict} : {row specification limit ff_80_high ss_0_low tt_27_nom verdict}}]
        foreach {name rows} [list check_full.tsv $sch check_cx_full.tsv $cx] {
            set lines [list [join $head \t]]
            foreach r $rows { lappend lines [join [concat [lrange $r 0 2] [lmap i $cols {lindex $r $i}] [list [lindex $r end]]] \t] }
            spit [file join $::tables_dir $dir $name] [join $lines \n]\n
        }
        spit [file join $::tables_dir $dir tt_27_nom mc.res] "mc_runs 200\niload_mean 1.1\niload_mean_sigma_pct 20\n"
    }
    set out [tables_report rows_table [join {
        "import os"
        "import numpy as np"
        "p = {'iref': '1e-9', 'mirror_k': '8'}"
        "mc = {'mismatch': None, 'process': {'iload_c': np.array([0.96, 1.00]), 'gain_c': np.array([40.0, 44.0])}}"
        "lines = [{'row': 'rej_dc', 'design': 'syn', 'form': '*', 'view': '*', 'status': 'unmet', 'figure': '29.9 dB', 'corner': 'ss_0_low', 'attempts': '3 (doc/x.md; more)', 'line': 9}]"
        "for d in ('ab', 'ba'):"
        "    tab, form, _ = R.rows_table(os.path.join(D, d), 'syn', p, 'spec.tsv', '', mc, lines)"
        "    for line in tab:"
        "        if line.startswith('| ') and not line.startswith('| row '): print(d + '|' + '|'.join(c.strip() for c in line.strip('|').split('|')))"
        "        elif line.startswith('- '): print(d + '|' + line)"
    } \n]]
    # row -> typical (schematic, extracted), least and most of each view, Monte Carlo (mismatch,
    # process), verdict
    set want {
        iload  {0.1 0.15 {-0.5 at ss_0_low} {0.7 at ff_80_high} {-0.6 at ss_0_low} {0.8 at ff_80_high} {10.0 ± 22.0 (`mc`, 200 runs)} {-2 ± 2.83 (characterisation, 2 runs)} pass}
        rej_dc {nan {nan (nan)} {29.99 at ss_0_low (1 corner without a figure)} {45.2 at ff_80_high (1 corner without a figure)} {29.98 at ss_0_low (1 corner without a figure)} {45.3 at ff_80_high (1 corner without a figure)} — — {**unmet** (listed: 29.9 dB at ss_0_low)}}
        ipair  {missing missing {250 at ff_80_high (1 corner without a figure)} {300.0004 at ss_0_low (1 corner without a figure)} {250 at ff_80_high (1 corner without a figure)} {300.0005 at ss_0_low (1 corner without a figure)} — — **FAIL**}
        gain_ctl {— — {11.2 at ff_80_high} {12.3 at ss_0_low} {11.3 at ff_80_high} {12.4 at ss_0_low} — {42.0 ± 2.83 (characterisation, 2 runs)} info}
        none   {nan nan — — — — — — **FAIL**}
    }
    set seen 0
    set listed 0
    foreach line [split $out \n] {
        if {[string match {*|- rej_dc *} $line]} {
            if {![string match "*- rej_dc (syn, form \*, view \*): unmet, best figure 29.9 dB at ss_0_low; attempts 3 recorded (doc/x.md).*" $line]} { fail "the listed row's line reads: $line" }
            incr listed
            continue
        }
        set c [split $line |]
        set dir [lindex $c 0]
        set row [lindex $c 1]
        if {![dict exists $want $row]} { fail "rows_table prints a row '$row' no table holds: $line" }
        set order [expr {$dir eq "ab" ? "ss_0_low's column first" : "ff_80_high's column first"}]
        set got [concat [lrange $c 4 5] [list {*}[lrange $c 6 end]]]
        if {$got ne [dict get $want $row]} {
            fail "$row, $order: [join $got { | }]; expected [join [dict get $want $row] { | }]"
        }
        incr seen
    }
    if {$seen != 10 || $listed != 2} { fail "rows_table printed $seen rows of the two trees, not 10, and $listed listed lines, not 2: $out" }
    note "typical, least and most with their corners on both views, in either order of columns; 29.99 beside ≥30 and 300.0004 beside ≤300 keep their digits; Monte Carlo µ ± σ of the bench and of the characterisation; a listed failing row unmet with its line's figure, an unlisted one FAIL"
}

# report.py's design hashes (the pages' provenance) against the ones tests/lib.tcl computes with
# sha256sum, on a copy of a configuration's design folder: the same, and both move when one view
# changes by a byte
proc test_tables_design_hashes {} {
    set d [file join $::tables_dir hashes tubias_n4]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $::root designs tubias_n4] $d
    foreach step {same changed} {
        if {$step eq "changed"} { set b [file join $d bench op.spice]; spit $b "[slurp $b] " }
        set py [string trim [tables_report hashes_$step "print(' '.join(R.design_hashes(D + '/hashes/tubias_n4')))"]]
        set tcl [design_hashes $d]
        if {$py ne $tcl} { fail "$step: report.py's hashes '$py', sha256sum's '$tcl'" }
        lappend seen [lindex $tcl 1]
    }
    if {[lindex $seen 0] eq [lindex $seen 1]} { fail "the views' hash did not move when a bench changed" }
    note "report.py and sha256sum give the same two hashes; the views' hash moves with one byte of a bench"
}

# CACE on the layout: each electrical row's least and most over its parameters' min, typ and
# max cells, as CACE printed them, in either order of the parameters; a physical row (its
# parameter its own name) is left out; a row fails when any parameter does not pass.
proc test_tables_layout_rows {} {
    set out [tables_report layout_rows [join {
        "def v(p, row, mn, ty, mx, st): return {'parameter': p, 'row': row, 'min': mn, 'typ': ty, 'max': mx, 'status': st}"
        "a = [v('op_ss_0_low', 'iload', '-0.488 %', '', '0.100 %', 'Pass ✅'), v('op_ss_0_low', 'iota_ctl', '', '4.982 nA', '', 'Pass ✅')]"
        "b = [v('op_ff_80_high', 'iload', '-0.300 %', '', '0.551 %', 'Fail ❌'), v('op_ff_80_high', 'iota_ctl', '', '5.104 nA', '', 'Pass ✅')]"
        "phys = [v('area', 'area', '', '', '0.012 mm²', 'Pass ✅')]"
        "for order, ver in (('A then B', a + phys + b), ('B then A', b + phys + a)):"
        "    for k, r in R.layout_rows(ver).items():"
        "        print('|'.join([order, k, repr(r['lo']), r['lot'], repr(r['hi']), r['hit'], r['st']]))"
    } \n]]
    set want {
        iload    {-0.488 {-0.488 %} 0.551 {0.551 %} Fail}
        iota_ctl {4.982 {4.982 nA} 5.104 {5.104 nA} Pass}
    }
    set seen 0
    foreach line [split $out \n] {
        set c [split $line |]
        set order [lindex $c 0]
        set row [lindex $c 1]
        if {![dict exists $want $row]} { fail "CACE's layout table holds a row '$row' ($order) that is not an electrical row: $line" }
        if {[lrange $c 2 end] ne [dict get $want $row]} { fail "$row, $order: least, its text, most, its text, CACE: [lrange $c 2 end]; expected [dict get $want $row]" }
        incr seen
    }
    if {$seen != 4} { fail "the layout rows, in two orders, gave $seen rows, not 4: $out" }
    note "least -0.488 %, most 0.551 % over two parameters in either order; the physical row left out"
}

# The PTAT page's GBW spread: most over least, then least to most, for the points in either order.
proc test_tables_gbw_spread {} {
    set out [tables_report gbw_spread [join {
        "print(R.gbw_spread([10.0, 12.5, 15.0], 'fixed Iref'))"
        "print(R.gbw_spread([15.0, 12.5, 10.0], 'fixed Iref'))"
    } \n]]
    set want "GBW spread over these 3 points, fixed Iref: 1.50× (10.0 to 15.0 kHz)."
    foreach line [split $out \n] order {"least first" "most first"} {
        if {$line ne $want} { fail "GBW spread, $order: '$line', not '$want'" }
    }
    note $want
}

# A figure beside its limit prints with the digits that tell it from the limit: a failing 15.01
# (or -15.01) against ±15 is neither "15.0" nor "15", 29.99 against ≥30 not "30.0", 300.0004
# against ≤300 not "300", an area of 0.0150001 mm² against the area row's ≤0.015 in the physical
# table (its limits read from spec/spec.tsv) not
# "0.015"; each reads back on the figure's side of the limit. A figure comfortably inside
# prints as short as before (12.345 against ±15: "12.3"), and one on the limit as the limit.
proc test_tables_fmt_against_limit {} {
    spit [file join $::tables_dir phys layout build.res] "pair_area_mm2 0.0150001\n"
    spit [file join $::tables_dir phys layout lvs.res] "lvs_match 1\n"
    set out [tables_report fmt_against [join {
        "import os"
        "for v, lim in ((15.01, '±15'), (-15.01, '±15'), (29.99, '≥30'), (300.0004, '≤300'), (12.345, '±15'), (30.0, '≥30'), (0.89, '0.90 ±10%')):"
        "    print('|'.join([repr(v), lim, R.fmt_against(v, lim)]))"
        "for line in R.physical(os.path.join(D, 'phys')):"
        "    c = [x.strip() for x in line.strip('|').split('|')]"
        "    if c[0] in ('area', 'netgen LVS'): print('|'.join([c[0], c[2], c[1]]))"
    } \n]]
    set want {
        15.01|±15 {15.0 15}
        -15.01|±15 {-15.0 -15}
        29.99|≥30 {30.0 30}
        300.0004|≤300 {300 300.0}
        {area|≤0.015} {{0.015 mm²} {0.0150 mm²}}
    }
    set short {12.345|±15 12.3 30.0|≥30 30.0 0.89|0.90\ ±10% 0.89 {netgen LVS|≥1} {1 match}}
    set seen 0
    foreach line [split $out \n] {
        set c [split $line |]
        set key [join [lrange $c 0 1] |]
        set got [lindex $c 2]
        if {[dict exists $want $key]} {
            if {$got in [dict get $want $key]} { fail "[lindex $c 0] against [lindex $c 1] prints '$got', which reads as its limit" }
            set v [expr {[lindex $c 0] eq "area" ? 0.0150001 : [lindex $c 0]}]
            set back [lindex $got 0]
            set lim [expr {[lindex $c 0] eq "area" ? 0.015 : [regsub {^[^0-9]+} [lindex $c 1] {}]}]
            if {([expr {abs($v)}] > $lim) != ([expr {abs($back)}] > $lim) || $back == $lim} {
                fail "[lindex $c 0] against [lindex $c 1] prints '$got', which reads back on the other side of the limit or on it"
            }
        } elseif {[dict exists $short $key]} {
            if {$got ne [dict get $short $key]} { fail "[lindex $c 0] against [lindex $c 1] prints '$got', not '[dict get $short $key]'" }
        } else {
            fail "an unexpected line: $line"
        }
        incr seen
    }
    if {$seen != 9} { fail "[expr {9 - $seen}] of the 9 figures printed no line: $out" }
    note "15.01, 29.99, 300.0004 and 0.0150001 keep their digits beside their limits; 12.345 prints 12.3"
}

# The physical table reads its limits from spec/spec.tsv (rows area, drc_magic, drc_klayout,
# drc_rules, lvs), never typed in report.py: an area of 0.0145 mm² passes the table's ≤0.015,
# fails a copy of the table whose area row reads ≤0.014; a copy without the row stops the report
# with a sentence; a layout figure that is not one (nan) reads FAIL, not "not run"
proc test_tables_physical_limits_from_spec {} {
    spit [file join $::tables_dir phys2 layout build.res] "pair_area_mm2 0.0145\n"
    spit [file join $::tables_dir phys2 layout drc.res] "magic_drc nan\nklayout_drc 0\nklayout_categories 150\n"
    set spec [slurp [file join $::root spec spec.tsv]]
    if {![regsub -line {^(area(\t[^\t]*){2}\t)≤0\.015\t} $spec "\\1≤0.014\t" tight]} { fail "spec/spec.tsv has no area row at ≤0.015 to plant on" }
    spit [file join $::tables_dir spec_tight spec.tsv] $tight
    spit [file join $::tables_dir spec_noarea spec.tsv] [regsub -line {^area\t.*\n} $spec {}]
    set out [tables_report physical_limits [join {
        "import os"
        "for name in ('', 'spec_tight'):"
        "    if name: R.SPEC_DIR = os.path.join(D, name)"
        "    for line in R.physical(os.path.join(D, 'phys2')):"
        "        c = [x.strip() for x in line.strip('|').split('|')]"
        "        if c[0] in ('area', 'Magic DRC'): print('|'.join([name or 'spec', c[0], c[2], c[3]]))"
    } \n]]
    set want [list "spec|area|≤0.015|pass" "spec|Magic DRC|≤0|FAIL (not a figure)" "spec_tight|area|≤0.014|FAIL" "spec_tight|Magic DRC|≤0|FAIL (not a figure)"]
    if {[split [string trim $out] \n] ne $want} { fail "the physical table read:\n$out\nexpected:\n[join $want \n]" }
    set py [tables_python]
    set f [file join $::tables_dir physical_noarea.py]
    spit $f "import importlib.util, sys\nspec = importlib.util.spec_from_file_location('report', sys.argv\[1\])\nR = importlib.util.module_from_spec(spec)\nspec.loader.exec_module(R)\nR.SPEC_DIR = sys.argv\[2\]\nR.physical(sys.argv\[3\])\n"
    lassign [run $py $f [file join $::root datasheet report.py] [file join $::tables_dir spec_noarea] [file join $::tables_dir phys2]] rc out
    if {!$rc || ![string match "*has no row area*" $out]} { fail "a spec table without the area row: exit $rc: $out" }
    note "0.0145 mm² passes ≤0.015 and fails a table planted at ≤0.014; no area row stops the report ($out); a nan DRC count reads FAIL"
}
