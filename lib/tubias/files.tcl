# tubias: file helpers shared by the generator, the runner, the check, the analysis and
# the tests. Text is UTF-8 with LF line ends; folders are made as needed.
namespace eval tubias {
    namespace export slurp spit read_tsv run_parallel
}

proc tubias::slurp {path} {
    set f [open $path]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

proc tubias::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $text
    close $f
}

# Rows of a tab-separated file with a header line, as dicts; lines starting with # are comments.
proc tubias::read_tsv {path} {
    set lines {}
    foreach l [split [string trimright [slurp $path] \n] \n] {
        if {![string match #* $l]} { lappend lines $l }
    }
    set head [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set r {}
        foreach k $head v [split $line \t] { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}

# Runs the commands CMDS (each a list), at most JOBS at a time, each with its output and exit code
# in files of its own under DIR (made, then removed), so that no pipe fills while another is
# waited for; returns {exit_code output} of each, in the order given.
proc tubias::run_parallel {cmds jobs dir} {
    file delete -force $dir
    file mkdir $dir
    set total [llength $cmds]
    set started 0
    set running {}
    while {$started < $total || [llength $running]} {
        while {$started < $total && [llength $running] < $jobs} {
            exec sh -c {"$@" > "$0.out" 2>&1; echo $? > "$0.tmp"; mv "$0.tmp" "$0.rc"} [file join $dir $started] {*}[lindex $cmds $started] &
            lappend running $started
            incr started
        }
        after 200
        set running [lmap i $running {expr {[file exists [file join $dir $i.rc]] ? [continue] : $i}}]
    }
    set out {}
    for {set i 0} {$i < $total} {incr i} {
        lappend out [list [string trim [slurp [file join $dir $i.rc]]] [string trimright [slurp [file join $dir $i.out]]]]
    }
    file delete -force $dir
    return $out
}
