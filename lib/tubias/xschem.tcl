# tubias: xschem views (schematic and symbol) of a block's device list.
# Every device terminal carries a net label at the pin end; no wires are needed
# for connectivity, and the netlist is therefore exactly the device list.

namespace eval tubias {
    # kit symbol of each device kind, relative to the kit's xschem library
    variable xsym {
        nfet     sky130_fd_pr/nfet_01v8.sym
        pfet     sky130_fd_pr/pfet_01v8.sym
        pfet_hvt sky130_fd_pr/pfet_01v8_hvt.sym
        mim      sky130_fd_pr/cap_mim_m3_1.sym
        nfet_lvt sky130_fd_pr/nfet_01v8_lvt.sym
        pfet_lvt sky130_fd_pr/pfet_01v8_lvt.sym
        nfet_g5  sky130_fd_pr/nfet_g5v0d10v5.sym
        pnp      sky130_fd_pr/pnp_05v5.sym
        res      sky130_fd_pr/res_xhigh_po_0p35.sym
        inv      sky130_stdcells/inv_1.sym
    }
    variable xgrid {dx 280 dy 220 cols 6 x0 300 y0 0}
    # kit symbol pin names that differ from the device list's terminal names
    variable xpinmap {collector C base B emitter E}
}

# Pin offsets of a kit symbol, read from the symbol file itself (B 5 boxes).
proc tubias::sym_pins {sym} {
    global env
    set f [open [file join $env(PDK_ROOT) sky130A libs.tech xschem $sym]]
    set text [read $f]
    close $f
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 pin]} {
            dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} { error "tubias: no pins found in kit symbol $sym" }
    return $pins
}

proc tubias::xnum {v} {
    # xschem coordinates: print integers without a decimal point
    if {$v == int($v)} { return [expr {int($v)}] }
    return $v
}

proc tubias::xlabel {x y net idx} {
    return "C {lab_pin.sym} [xnum $x] [xnum $y] 0 0 {name=l$idx sig_type=std_logic lab=$net}"
}

proc tubias::xattrs {dev} {
    lassign $dev name kind nets prm
    switch $kind {
        mim {
            return "name=$name\nW=[dict get $prm W]\nL=[dict get $prm L]\nMF=[dict get $prm MF]\nmodel=cap_mim_m3_1\nspiceprefix=X\n"
        }
        sub {
            return "name=x$name"
        }
        pnp {
            return "name=$name\nmodel=pnp_05v5_W0p68L0p68\nm=1\nspiceprefix=X\n"
        }
        res {
            return "name=$name\nL=[dict get $prm L]\nmodel=res_xhigh_po_0p35\nmult=1\nspiceprefix=X\n"
        }
        inv {
            set a "name=x$name"
            foreach pin {VGND VNB VPB VPWR} { append a " $pin=[dict get $nets $pin]" }
            return "$a prefix=sky130_fd_sc_hd__ "
        }
        default {
            set model [dict get {nfet nfet_01v8 pfet pfet_01v8 pfet_hvt pfet_01v8_hvt nfet_lvt nfet_01v8_lvt
                pfet_lvt pfet_01v8_lvt nfet_g5 nfet_g5v0d10v5} $kind]
            return "name=$name\nL=[dict get $prm L]\nW=[dict get $prm W]\nnf=1\nmult=[dict get $prm m]\nmodel=$model\nspiceprefix=X\n"
        }
    }
}

# Schematic text of a block.
proc tubias::xschem_sch {cell circ title} {
    variable xsym
    variable xgrid
    set out [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend out "T {$title} 0 -160 0 0 0.6 0.6 {}"
    set li 0
    # ports, one column on the left
    set y 0
    foreach pin [dict get $circ pins] {
        lappend out "C {iopin.sym} 0 $y 0 1 {name=p$li lab=$pin}"
        incr li
        incr y 40
    }
    set i 0
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        if {$kind eq "sub"} {
            set sym [dict get $prm cell].sym
            set pins [sub_pins [dict keys $nets]]
        } else {
            set sym [dict get $xsym $kind]
            if {$kind eq "inv" && [dict exists $prm k]} { set sym sky130_stdcells/inv_[dict get $prm k].sym }
            set pins [sym_pins $sym]
        }
        set x [expr {[dict get $xgrid x0] + ($i % [dict get $xgrid cols]) * [dict get $xgrid dx]}]
        set y [expr {[dict get $xgrid y0] + ($i / [dict get $xgrid cols]) * [dict get $xgrid dy]}]
        lappend out "C {$sym} $x $y 0 0 {[xattrs $dev]}"
        variable xpinmap
        dict for {pin off} $pins {
            if {[dict exists $xpinmap $pin]} { set pin [dict get $xpinmap $pin] }
            if {![dict exists $nets $pin]} { continue }
            lassign $off ox oy
            lappend out [xlabel [expr {$x + $ox}] [expr {$y + $oy}] [dict get $nets $pin] $li]
            incr li
        }
        incr i
    }
    return [join $out \n]\n
}

# Pin offsets of tubias's own symbols (written by xschem_sym below)
proc tubias::sub_pins {pins} {
    set out {}
    set y 0
    foreach pin $pins { dict set out $pin [list -100 $y]; incr y 20 }
    return $out
}

# Symbol text of a block: pins on the left, a box, the cell name.
proc tubias::xschem_sym {cell circ} {
    set pins [dict get $circ pins]
    set h [expr {20 * [llength $pins] + 20}]
    set out [list "v {xschem version=3.4.5 file_version=1.2}" "G {}"]
    lappend out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend out "V {}" "S {}" "E {}"
    lappend out "B 4 -80 -20 80 [expr {$h - 20}] {}"
    lappend out "T {@symname} -60 [expr {$h - 15}] 0 0 0.3 0.3 {}"
    lappend out "T {@name} -60 -40 0 0 0.3 0.3 {}"
    set y 0
    foreach pin $pins {
        lappend out "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$pin dir=inout}"
        lappend out "L 4 -100 $y -80 $y {}"
        lappend out "T {$pin} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    return [join $out \n]\n
}
