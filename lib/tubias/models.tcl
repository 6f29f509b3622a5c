# tubias: the kit's model section as tubias's benches load it.
# The kit's combined library (libs.tech/combined/sky130.lib.spice) gives each process corner a
# .lib section that sets the corner's switches, includes the corner's parameter files and then
# every model file of the kit: the continuous models (fets, bipolars, diodes, resistors,
# capacitors) and the legacy discrete ones (RF devices, vpp capacitors, SONOS and SRAM cells).
# Loaded by its .lib line, such a section took ngspice 4.6 to 5.7 s, most of a short bench's
# time; the same section's files included one by one took 0.19 s, this section 0.08 s (README,
# "The kit's models"): the time went to the .lib line, not to the legacy files. tubias's benches
# load instead a section written at run time from the kit's own section text (model_section):
# its .param lines, its parameter files (a resistor corner's in place of the nominal one) and,
# of its model files, only those tubias's devices need (model_files); every file by its path
# under PDK_ROOT, nothing of the kit copied. sim/run.tcl writes it per run for each .lib line
# of a bench; datasheet/cace_run.tcl writes the same text for CACE's templates. A device whose
# model the section leaves out makes ngspice fail, and the bench with it (tests/test_models.tcl).
namespace eval tubias {
    # The kit's model files that tubias's devices need, each as a pattern (regexp) on the
    # include's path in the section, which must match exactly one include of it:
    # continuous/models_fet (nfet_01v8, nfet_01v8_lvt, nfet_g5v0d10v5, pfet_01v8,
    # pfet_01v8_hvt, pfet_01v8_lvt: the pair, the OTA, the reference, and the standard cells'
    # own devices), models_bjt (pnp_05v5, the reference's bipolars), models_resistors
    # (res_xhigh_po, the reference's resistor), models_capacitors (cap_mim_m3_1, the Miller and
    # kick capacitors), models_global, which the others read, and the section's fixed-width
    # resistor file (rescap/res_<r>__cap_<c>.spice: its parameters and, through
    # sky130_fd_pr__model__res.model.spice, res_xhigh_po_0p35, which the reference's
    # schematic names). Left out: models_diodes and the legacy discrete files (corners/, the
    # rescap __lin files of the vpp capacitors); no netlist of tubias holds a device of theirs.
    variable model_files {
        {^continuous/models_global\.spice$}
        {^continuous/models_fet\.spice$}
        {^continuous/models_bjt\.spice$}
        {^continuous/models_resistors\.spice$}
        {^continuous/models_capacitors\.spice$}
        {^rescap/res_[a-z]+__cap_[a-z]+\.spice$}
    }
}

# The kit's combined library: its path under PDK
proc tubias::kit_library {pdk} {
    return [file join $pdk sky130A libs.tech combined sky130.lib.spice]
}

# The text of section SECTION of the kit's library under PDK as tubias loads it, with the
# resistor corner RES (nom, low, high: the kit's continuous/parameters_res_RES.spice in place of
# parameters_res_nom). Kept from the kit's section, in its order: every .param line, every
# parameter file (continuous/parameters_*, parameters/*), and the files of model_files;
# left out: every other include, named in a comment. Relative paths become absolute. A line the
# section holds that is none of these, a pattern of model_files that matches no include or two, or a
# section without exactly one nominal resistor file (for another RES) is an error.
proc tubias::model_section {pdk section {res nom}} {
    variable model_files
    set lib [kit_library $pdk]
    if {![file readable $lib]} { error "tubias: no kit library $lib" }
    if {![regexp "\n\\.lib [string map {. \\.} $section]\n(.*?)\n\\.endl $section" [slurp $lib] -> body]} {
        error "tubias: no section $section in $lib"
    }
    set dir [file dirname $lib]
    set kept {}
    set left {}
    set found {}
    set nres 0
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} { continue }
        if {[regexp -nocase {^\.param\s} $line]} { lappend kept $line; continue }
        if {![regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> inc]} {
            error "tubias: section $section of $lib holds a line tubias cannot read: $line"
        }
        set name [file rootname [file tail $inc]]
        if {$name eq "parameters_res_nom" && $res ne "nom"} {
            incr nres
            set inc [file join [file dirname $inc] parameters_res_$res.spice]
        } elseif {$name eq "parameters_res_nom"} {
            incr nres
        }
        if {[string match parameters_* $name] || [string match parameters/* $inc]} {
            lappend kept ".include [file join $dir $inc]"
        } elseif {[llength [set m [lmap pat $model_files {expr {[regexp $pat $inc] ? $pat : [continue]}}]]]} {
            lappend kept ".include [file join $dir $inc]"
            lappend found {*}$m
        } else {
            lappend left $inc
        }
    }
    foreach m $model_files {
        set k [llength [lsearch -all -exact $found $m]]
        if {$k != 1} { error "tubias: section $section of $lib includes $k files that match $m, not one" }
    }
    if {$res ne "nom" && $nres != 1} {
        error "tubias: section $section of $lib does not include parameters_res_nom exactly once"
    }
    set rtext [expr {$res eq "nom" ? "" : " with parameters_res_$res"}]
    return [join [list \
        "* the kit's section $section$rtext, the model files tubias's devices need (tubias::model_section)" \
        "* left out: [join $left {, }]" \
        {*}$kept] \n]\n
}
