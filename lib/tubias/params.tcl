# tubias: the parameter dict. Every view (schematic, benches, layout, datasheet)
# is derived from the dict that `tubias::params` returns; nothing else holds a size.

namespace eval tubias {
    #---- The four user parameters: name, unit, allowed range, why ----
    # Ranges come from doc/hand-analysis.md (section "Ranges the generator accepts").
    variable user {
        iref    {unit A  min 0.25e-9 max 4e-9  what "reference current per unit inverter"}
        nload   {unit {} min 1       max 128   what "number of unit inverters served" integer 1}
        wpass   {unit m  min 1e-6    max 50e-6 what "pass-device width"}
        cmiller {unit F  min 1e-12   max 10e-12 what "Miller capacitor"}
    }

    # Cmiller per Iref, in F/A: above the maximum the start-up exceeds 10 ms at ss, 0 C;
    # below the minimum the crossover nears the replica-drain pole.
    variable ratio {min 0.5e-3 max 4e-3 why "start-up slew and loop crossover scale with iref/cmiller; cmiller/iref must lie between 0.5 and 4 pF per nA"}

    #---- Fixed design decisions (hand analysis, milestone one) ----
    # Global supply and reference voltage the benches use, in volts.
    variable design {
        vdd_nom      1.8
        vref         0.75
        replica_m    16
        unit_mirror_l 4
        tail_w       0.5
        tail_l       8
        ea_in_w      0.5
        ea_in_l      0.5
        ea_load_w    1
        ea_load_l    1
        pass_l       0.5
        mim_ca       2e-15
        mim_dw       0.15
        mim_unit_max 25
        inv_wn       0.65
        inv_wp       1.0
        inv_l        0.15
        ota_cl       1e-12
    }
}

#---- Engineering notation ----
# Accepts 1n, 2.5p, 4u, 1e-9, 16, 4um; returns a double or raises an error.
proc tubias::parse_eng {text} {
    set t [string trim $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)$} $t -> num suffix]} {
        error "not a number"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set s [string tolower $suffix]
    # strip a trailing unit letter (A, F, m for metres after a prefix, V)
    foreach unit {a f m v} {
        if {[string length $s] > 1 && [string index $s end] eq $unit && [dict exists $scale [string range $s 0 end-1]]} {
            set s [string range $s 0 end-1]
            break
        }
    }
    if {$s eq ""} { return [expr {double($num)}] }
    if {$s eq "meg"} { return [expr {$num * 1e6}] }
    if {[dict exists $scale $s]} { return [expr {$num * [dict get $scale $s]}] }
    error "unknown suffix '$suffix'"
}

proc tubias::fmt_eng {value {unit ""}} {
    if {$value == 0} { return "0$unit" }
    foreach {p s} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $p * 1000 * (1 - 1e-9)} {
            return "[format %g [expr {$value / $p}]]$s$unit"
        }
    }
    return "[format %g $value]$unit"
}

#---- Validation: one sentence naming parameter, value and range ----
proc tubias::check_user {args_dict} {
    variable user
    set out {}
    foreach name [dict keys $user] {
        set spec [dict get $user $name]
        set unit [dict get $spec unit]
        set range "[fmt_eng [dict get $spec min] $unit] to [fmt_eng [dict get $spec max] $unit]"
        if {![dict exists $args_dict $name]} {
            error "tubias: parameter '$name' ([dict get $spec what]) is missing; allowed range $range."
        }
        set raw [dict get $args_dict $name]
        if {[catch {parse_eng $raw} v]} {
            error "tubias: parameter '$name' = '$raw' is not a number; allowed range $range."
        }
        if {[dict exists $spec integer]} {
            if {$v != floor($v)} {
                error "tubias: parameter '$name' = '$raw' is not an integer; allowed range $range."
            }
            set v [expr {int($v)}]
        }
        if {$v <= 0} {
            error "tubias: parameter '$name' = '$raw' must be positive; allowed range $range."
        }
        if {$v < [dict get $spec min] * (1 - 1e-9) || $v > [dict get $spec max] * (1 + 1e-9)} {
            error "tubias: parameter '$name' = '$raw' is out of range; allowed range $range."
        }
        dict set out $name $v
    }
    # The loop's crossover and its start-up slew both scale with Iref/Cmiller (the error
    # amplifier's tail is a fixed fraction of Iref): hand analysis section 6 and 10.
    variable ratio
    set lo [expr {[dict get $ratio min] * [dict get $out iref]}]
    set hi [expr {[dict get $ratio max] * [dict get $out iref]}]
    set c [dict get $out cmiller]
    if {$c < $lo * (1 - 1e-9) || $c > $hi * (1 + 1e-9)} {
        error "tubias: parameter 'cmiller' = '[dict get $args_dict cmiller]' does not suit iref = '[dict get $args_dict iref]' ([dict get $ratio why]); allowed range for this iref [fmt_eng [expr {max($lo, [dict get $user cmiller min])}] F] to [fmt_eng [expr {min($hi, [dict get $user cmiller max])}] F]."
    }
    # name: safe as a SPICE/Magic cell name and as a file name
    if {[dict exists $args_dict name] && ![regexp {^[A-Za-z_][A-Za-z0-9_]{0,63}$} [dict get $args_dict name]]} {
        error "tubias: parameter 'name' = '[string map {\n \\n \r \\r \t \\t} [dict get $args_dict name]]' is not a safe cell name; accepted: a letter or underscore, then up to 63 letters, digits or underscores."
    }
    foreach name [dict keys $args_dict] {
        if {![dict exists $user $name] && $name ne "out" && $name ne "name"} {
            error "tubias: unknown parameter '$name'; known parameters are [join [dict keys $user] {, }]."
        }
    }
    return $out
}

#---- The dict: user values plus everything derived from them ----
proc tubias::params {args_dict} {
    variable design
    set p [check_user $args_dict]
    set p [dict merge $design $p]
    # MIM Miller capacitor: MF equal squares no larger than mim_unit_max on a side.
    set ca [dict get $p mim_ca]
    set dw [dict get $p mim_dw]
    set umax [expr {$ca * pow([dict get $p mim_unit_max] + $dw, 2)}]
    set nu [expr {int(ceil([dict get $p cmiller] / $umax - 1e-9))}]
    set side [expr {sqrt([dict get $p cmiller] / $nu / $ca) - $dw}]
    # snap to the 5 nm manufacturing grid (twice: keep it on an even grid for symmetric layout)
    set side [expr {round($side / 0.01) * 0.01}]
    dict set p mim_mf $nu
    dict set p mim_side [format %.2f $side]
    dict set p cmiller_drawn [expr {$nu * $ca * pow($side + $dw, 2)}]
    dict set p wpass_um [format %.2f [expr {round([dict get $p wpass] * 1e6 / 0.01) * 0.01}]]
    if {[dict exists $args_dict name]} {
        dict set p name [dict get $args_dict name]
    } else {
        dict set p name "tubias_n[dict get $p nload]"
    }
    return $p
}
