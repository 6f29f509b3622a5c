# tubias: replica-bias local-supply regulator generator for sky130.
# One call, tubias::generate, turns four parameters into a design folder:
#   tubias.design          the parameter dict (marks the folder as a tubias design)
#   xschem/                schematics and symbols of the pair and the OTA demonstrator
#   ref/                   reference SPICE written straight from the device lists
#   bench/                 ngspice bench templates, one per measured quantity
#   cace/                  the CACE datasheet, its bench templates and postprocessing script
#   mag/                   the Magic layout (unless --layout no)
#   docs/                  the rendered datasheet (written by make datasheet, not by the
#                          generator; kept across a regeneration with the same parameters)

package require Tcl 8.6
namespace eval tubias {
    variable version 0.1
    variable libdir [file dirname [file normalize [info script]]]
}
# the loop variable lives in tubias's namespace, not in the caller's global one
foreach tubias::libfile {files spec models opref params circuit xschem benches probe layout area cace} {
    source -encoding utf-8 [file join $tubias::libdir $tubias::libfile.tcl]
}
# the area row of the pair (spec/spec.tsv row area), mm²: a drawn pair over it is refused
set tubias::area_max [lindex [tubias::spec_limit spec.tsv area le] 1]

proc tubias::design_text {p} {
    set out "# tubias design parameters (generated; edit configs/, not this file)\n"
    foreach k [lsort [dict keys $p]] {
        append out [format "%-14s %s\n" $k [list [dict get $p $k]]]
    }
    return $out
}

# A folder is a tubias design when it holds a regular file tubias.design that starts with
# the header design_text writes; only such a folder is ever replaced.
proc tubias::is_design {dir} {
    set f [file join $dir tubias.design]
    if {![file isdirectory $dir] || ![file isfile $f]} { return 0 }
    if {[catch {
        set ch [open $f]
        set line [gets $ch]
        close $ch
    }]} { return 0 }
    return [string match "# tubias design parameters*" $line]
}

# Every file of a design, as a dict path -> text. Pure: no file is touched.
proc tubias::views {p} {
    variable benches
    set v {}
    set pair [pair_circuit $p]
    set ota  [ota_circuit $p]
    dict set v tubias.design [design_text $p]
    dict set v xschem/tubias_pair.sch [xschem_sch tubias_pair $pair "tubias regulator pair: [dict get $p name]"]
    dict set v xschem/tubias_pair.sym [xschem_sym tubias_pair $pair]
    dict set v xschem/tubias_ota.sch  [xschem_sch tubias_ota $ota "two-stage inverter OTA demonstrator"]
    dict set v xschem/tubias_ota.sym  [xschem_sym tubias_ota $ota]
    set top [top_circuit $p]
    dict set v xschem/tubias_top.sch  [xschem_sch tubias_top $top "[dict get $p name]: regulator pair, [dict get $p nload] unit loads and the OTA demonstrator"]
    dict set v ref/tubias_pair.spice  [reference_spice tubias_pair $pair]
    dict set v ref/tubias_top.spice   [reference_spice tubias_top $top]
    dict set v ref/tubias_ota.spice   [reference_spice tubias_ota $ota]
    # the PTAT reference, and the served block fed by it (no ideal source on IREF)
    set ptat [ptat_circuit $p]
    dict set v xschem/tubias_ptat.sch [xschem_sch tubias_ptat $ptat "tubias PTAT reference: [fmt_eng [expr {[dict get $p mirror_k] * [dict get $p iref]}] A] at 27 C"]
    dict set v xschem/tubias_ptat.sym [xschem_sym tubias_ptat $ptat]
    dict set v xschem/tubias_top.sym  [xschem_sym tubias_top $top]
    set topp [top_ptat_circuit $p]
    dict set v xschem/tubias_top_ptat.sch [xschem_sch tubias_top_ptat $topp "[dict get $p name]: the served block with IREF from the PTAT reference"]
    dict set v ref/tubias_ptat.spice     [reference_spice tubias_ptat $ptat]
    dict set v ref/tubias_top_ptat.spice [reference_spice tubias_top_ptat $topp]
    foreach b [dict keys $benches] {
        dict set v bench/$b.spice [bench_$b $p]
    }
    # the CACE datasheet, from the same benches (cace.tcl)
    set v [dict merge $v [cace_views $p]]
    return $v
}

#---- Writing a design: refusals, the output path, the safe replacement ----
# Every refusal is one sentence starting "tubias: " (error code TUBIAS); tubias::generate
# turns any other error into such a sentence, so no Tcl trace reaches the user.

proc tubias::refuse {msg} {
    return -code error -errorcode {TUBIAS REFUSED} "tubias: $msg"
}

# A value as it may appear inside a one-line message: control characters made visible.
proc tubias::show {value} {
    set out ""
    foreach c [split $value ""] {
        scan $c %c code
        if {$code < 32 || $code == 127} {
            append out [format "\\x%02x" $code]
        } else {
            append out $c
        }
    }
    return $out
}

# The output folder as the user gave it -> dict abs (normalised absolute path), parent,
# missing (ancestors to create, nearest first), exists, raw (as given). Refuses what cannot be written safely.
proc tubias::out_path {raw} {
    set what "parameter 'out' = '[show $raw]'"
    set ok "give a folder path such as designs/tubias_n16"
    if {[string trim $raw] eq ""} {
        refuse "$what is empty; $ok."
    }
    if {[regexp {[\x00-\x1f\x7f]} $raw]} {
        refuse "$what contains a control character; $ok, without control characters."
    }
    # Tcl 8.6 reads a leading ~ as a home folder; the user means a folder of that name
    set p $raw
    if {[string index $p 0] eq "~"} { set p ./$p }
    if {[catch {file normalize $p} abs] || [string index $abs 0] ne "/"} {
        refuse "$what is not a usable path; $ok."
    }
    set abs [string trimright $abs /]
    if {$abs eq ""} {
        refuse "$what is the root folder; $ok."
    }
    # plain string surgery from here on: Tcl's file dirname/tail treat ~ specially
    set parent [string range $abs 0 [string last / $abs]-1]
    if {$parent eq ""} { set parent / }
    # the nearest existing ancestor must be a folder; the ancestors missing are made later
    set missing {}
    set d $parent
    while {![file exists $d] && [catch {file lstat $d st}]} {
        lappend missing $d
        set d [string range $d 0 [string last / $d]-1]
        if {$d eq ""} { set d / }
    }
    if {![file isdirectory $d]} {
        refuse "$what has a parent '[show $d]' that is not a folder; $ok whose parent is a folder or does not exist yet."
    }
    # a design is replaced whole, so no design may hold another folder
    for {set a $d} {1} {set a [string range $a 0 [string last / $a]-1]} {
        if {$a eq ""} { set a / }
        if {[is_design $a]} {
            refuse "$what lies inside the tubias design '[show $a]'; $ok outside any design."
        }
        if {$a eq "/"} { break }
    }
    set exists [expr {![catch {file lstat $abs st}]}]
    if {$exists} {
        if {$st(type) eq "link"} {
            refuse "$what is a symbolic link; give the folder it points to, or a new folder."
        }
        if {!([file isdirectory $abs] && [is_design $abs])} {
            refuse "$what exists and is not a tubias design; give a new folder or an existing tubias design (it is replaced), or remove it first."
        }
        set here [file normalize [pwd]]
        if {$here eq $abs || [string match "$abs/*" $here]} {
            refuse "$what is the working folder or holds it; run tubias from outside the design it replaces."
        }
    }
    return [dict create raw $raw abs $abs parent $parent missing $missing exists $exists]
}

# A name beside TARGET that nothing uses: .tubias-KIND.<pid>[.<n>] in PARENT.
proc tubias::fresh {parent kind} {
    set base [string trimright $parent /]/.tubias-$kind.[pid]
    set name $base
    for {set n 1} {[file exists $name] || ![catch {file lstat $name st}]} {incr n} {
        set name $base.$n
    }
    return $name
}

# Moves a folder to a name that must not exist (file rename would move it *into* a folder).
# A separate proc so that tests can plant a failure.
proc tubias::move {from to} {
    if {[file exists $to] || ![catch {file lstat $to st}]} {
        error "'$to' exists"
    }
    file rename -- $from $to
}

# Writes the files of a views dict (relative path -> text) into DIR.
# The whole design into DIR: the text views, then (unless LAYOUT is no) the Magic layout
# drawn from the same device lists into DIR/mag, the pair as CHOICE plans it (area_decide).
proc tubias::write_design {v p layout choice dir} {
    write_views $v $dir
    if {$layout eq "yes"} {
        set m [draw_layout $p $dir {} $choice]
        # the last guard: the estimate (area_decide) refused every pair over the area row
        # before anything was written; a drawing over it still is refused
        variable area_max
        if {[dict get $m pair_area_mm2] > $area_max} {
            refuse "the pair drawn for [area_call_text $p] is [dict get $m pair_area_mm2] mm², over the $area_max mm² area row; [area_lower]."
        }
    }
}

proc tubias::write_views {v dir} {
    dict for {path text} $v {
        if {[file pathtype $path] ne "relative" || ".." in [file split $path] || [string match ~* $path]} {
            error "view path '$path' is not a plain relative path"
        }
        spit $dir/$path $text
    }
}

# Puts a new design at OUT (dict from out_path). FILL is a command prefix called with a
# fresh empty folder beside OUT (same filesystem) that it fills with the whole design;
# whatever FILL writes is installed, whatever it is. The existing design is moved aside,
# the new one moved in, and only then the old one removed; on any failure the old design
# is back in place and no temporary folder or created parent is left.
proc tubias::install {out fill} {
    set abs [dict get $out abs]
    set parent [dict get $out parent]
    set created {}
    set tmp ""
    set old ""
    set stage "creating the parent folder"
    try {
        foreach d [lreverse [dict get $out missing]] {
            file mkdir $d
            lappend created $d
        }
        set stage "writing the design"
        set tmp [fresh $parent new]
        file mkdir $tmp
        {*}$fill $tmp
        set stage "moving the design into place"
        if {[dict get $out exists]} {
            set old [fresh $parent old]
            move $abs $old
            move $tmp $abs
            # the rendered datasheet (make datasheet) stays when the parameters are the same
            set od [file join $old docs]
            catch {
                if {[file isdirectory $od] && ![file exists [file join $abs docs]]
                    && [slurp [file join $old tubias.design]] eq [slurp [file join $abs tubias.design]]} {
                    file rename -- $od [file join $abs docs]
                }
            }
        } else {
            move $tmp $abs
        }
        set tmp ""
    } on error {err opts} {
        set refusal [expr {[lrange [dict get $opts -errorcode] 0 1] eq {TUBIAS REFUSED}}]
        set fate "nothing was changed"
        if {$old ne "" && ![file exists $abs] && [file isdirectory $old]} {
            if {[catch {move $old $abs}]} {
                set fate "the existing design is in '[show $old]'"
            } else {
                set old ""
            }
        } elseif {$old ne ""} {
            set old ""
        }
        if {$tmp ne "" && [catch {file delete -force -- $tmp}]} {
            set fate "$fate, but the unfinished copy '[show $tmp]' could not be removed"
        }
        foreach d [lreverse $created] { catch {file delete -- $d} }
        # a refusal of the design itself (found while it was written) keeps its own sentence
        if {$refusal && $fate eq "nothing was changed"} { return -code error -errorcode {TUBIAS REFUSED} $err }
        refuse "parameter 'out' = '[show [dict get $out raw]]': $stage failed ([show [string trimright $err .]]); $fate."
    }
    if {$old ne "" && [catch {file delete -force -- $old} err]} {
        refuse "parameter 'out' = '[show [dict get $out raw]]': the new design is in place but the previous one, moved to '[show $old]', could not be removed ([show [string trimright $err .]]); remove it by hand."
    }
    return $abs
}

# tubias::generate iref 1n nload 16 wpass 4u cmiller 5p out designs/tubias_n16 ?name NAME?
proc tubias::generate {args} {
    if {[catch {generate_checked {*}$args} r opts]} {
        if {[string match "tubias: *" $r] && ![string match "*\n*" $r]} {
            return -code error -errorcode {TUBIAS REFUSED} $r
        }
        return -code error -errorcode {TUBIAS INTERNAL} "tubias: internal error ([show $r]); report it with the call that caused it."
    }
    return $r
}

proc tubias::generate_checked {args} {
    set example "iref 1n nload 16 wpass 4u cmiller 2.5p out designs/tubias_n16"
    if {[llength $args] % 2} {
        refuse "arguments come in name value pairs, got [llength $args] words; give for example $example."
    }
    set seen {}
    foreach {k val} $args {
        if {[dict exists $seen $k]} {
            refuse "parameter '[show $k]' is given twice ('[show [dict get $seen $k]]' and '[show $val]'); give each parameter once."
        }
        dict set seen $k $val
    }
    if {![dict exists $args out]} {
        refuse "parameter 'out' (output folder) is missing; give a folder path such as designs/tubias_n16."
    }
    # everything is checked and built in memory before the first file is written, the
    # cheap checks first
    set p [params $args]
    set out [out_path [dict get $args out]]
    set layout [expr {[dict exists $args layout] ? [dict get $args layout] : "yes"}]
    # the area row (spec/spec.tsv row area), decided before anything is drawn (area.tcl): a
    # pair well over it is refused in a fraction of a second, any other pair over it after
    # the layout engine's search, which the drawing then takes
    set choice {}
    if {$layout eq "yes"} {
        # the screen on the pair without MIM over its decoupling: fewer squares cannot save a
        # pair well over the row; then the MIM squares the row leaves room for (area.tcl)
        area_screen_decide [decap_mim $p 0]
        lassign [decoupling_mim $p] p choice
    }
    set v [views $p]
    install $out [list [namespace current]::write_design $v $p $layout $choice]
    return $p
}

package provide tubias $tubias::version
