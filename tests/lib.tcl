# Helpers shared by the tests. Each test file defines procs named test_*; run.tcl
# calls them in order. A test fails by calling `fail MESSAGE`.
set ::root [file normalize [file join [file dirname [info script]] ..]]
# the run folder of the test file that runs (tests/run.tcl gives each its own), else build/test
set ::tbuild [expr {[info exists ::env(TUBIAS_TEST_DIR)] ? [file normalize $::env(TUBIAS_TEST_DIR)] : [file join $::root build test]}]
file mkdir $::tbuild

proc fail {msg} { return -code error -errorcode TUBIAS_TEST $msg }
proc note {msg} { puts "    $msg" }
source [file join $::root lib tubias files.tcl]
namespace import tubias::slurp tubias::spit tubias::read_tsv
proc slurpb {path} { set f [open $path]; fconfigure $f -translation binary; set t [read $f]; close $f; return $t }

# run a command in the repo; returns {exit_code output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} { return [list [lindex [dict get $opts -errorcode] 2] $out] }
        return [list 1 $out]
    }
    return [list 0 $out]
}

# files of a folder, relative, sorted
proc tree {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} {
            foreach g [tree $f] { lappend out [file join [file tail $f] $g] }
        } else { lappend out [file tail $f] }
    }
    return [lsort $out]
}

# differences between two folders: list of messages (empty = identical bytes)
proc diff_trees {a b} {
    set ta [tree $a]
    set tb [tree $b]
    set msgs {}
    foreach f $ta { if {$f ni $tb} { lappend msgs "only in $a: $f" } }
    foreach f $tb { if {$f ni $ta} { lappend msgs "only in $b: $f" } }
    foreach f $ta {
        if {$f in $tb && [slurpb [file join $a $f]] ne [slurpb [file join $b $f]]} { lappend msgs "differs: $f" }
    }
    return $msgs
}


# Everything under DIR, hidden entries and empty folders included, as a dict
# relative path -> "dir", "link TARGET" or "file BYTES" (a snapshot to compare before/after).
proc snapshot {dir} {
    set out {}
    set all [concat [glob -nocomplain -directory $dir *] [glob -nocomplain -directory $dir -types hidden *]]
    foreach f [lsort -unique $all] {
        set t [string range $f [string last / $f]+1 end]
        if {$t in {. ..}} { continue }
        file lstat $f st
        switch -- $st(type) {
            link      { dict set out $t "link [file readlink $f]" }
            directory {
                dict set out $t dir
                dict for {k v} [snapshot $f] { dict set out $t/$k $v }
            }
            default   { dict set out $t "file [slurpb $f]" }
        }
    }
    return $out
}

# differences between two snapshots: list of messages (empty = identical)
proc snapshot_diff {a b} {
    set msgs {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $b $k]} { lappend msgs "gone: $k" } elseif {![dict exists $a $k]} { lappend msgs "new: $k" } elseif {[dict get $a $k] ne [dict get $b $k]} { lappend msgs "changed: $k" }
    }
    return $msgs
}

# Run several commands at once, at most nproc (and at most MOST, if given) at a time; returns
# {exit_code output} of each, in the order given (as `run` returns for one):
# tubias::run_parallel, in a folder of the tests'
proc run_parallel {cmds {most 0}} {
    set n [string trim [exec nproc]]
    if {$most > 0} { set n [expr {min($n, $most)}] }
    return [tubias::run_parallel $cmds $n [file join $::tbuild parallel.[pid]]]
}

# The design a page describes, computed here apart from datasheet/report.py: the SHA-256 of
# DESIGN/tubias.design, and of its views, the text sha256sum prints for every regular file of
# the folder but docs/ ("<hash>  <path>" a line, paths relative to the folder, in byte order)
proc design_hashes {design} {
    set files {}
    set todo [list .]
    while {[llength $todo]} {
        set todo [lassign $todo rel]
        foreach f [glob -nocomplain -directory [file join $design $rel] -tails *] {
            set r [expr {$rel eq "." ? $f : "$rel/$f"}]
            if {$r eq "docs"} { continue }
            set path [file join $design $r]
            if {[file isdirectory $path]} { lappend todo $r } elseif {[file isfile $path]} { lappend files $r }
        }
    }
    if {![llength $files]} { fail "$design holds no files" }
    # byte order of the paths (sha256sum's lines; the paths are ASCII, where lsort -ascii is byte order)
    set files [lsort -ascii $files]
    set text [exec -ignorestderr sh -c {cd "$1" && shift && sha256sum -- "$@"} sh $design {*}$files]
    set views [lindex [exec sha256sum << "$text\n"] 0]
    set dh [lindex [exec sha256sum [file join $design tubias.design]] 0]
    return [list $dh $views]
}
