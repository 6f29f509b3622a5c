# Bad input to the generator: one sentence naming the parameter and the allowed
# range, a non-zero exit, and nothing written. Good input: the same call twice
# gives byte-identical files. The output folder: an existing design is
# replaced only whole, and every refusal or failure leaves every file as it was.

proc test_bad_inputs {} {
    set cases [file join $::root tests cases bad_inputs.tsv]
    set n 0
    foreach line [split [string trim [slurp $cases]] \n] {
        if {[string match #* $line]} { continue }
        lassign [split $line \t] what argl name
        set out [file join $::tbuild bad_input_out]
        file delete -force $out
        lassign [run tclsh [file join $::root bin tubias] {*}$argl --out $out] rc msg
        if {$rc == 0} { fail "$what: accepted ($msg)" }
        if {[string first $name $msg] < 0} { fail "$what: message does not name '$name': $msg" }
        if {![regexp {allowed range|known parameters|usage|accepted} $msg]} { fail "$what: message gives no allowed range: $msg" }
        if {[file exists $out] || [llength [glob -nocomplain -directory $::tbuild -types hidden .tubias-*]]} { fail "$what: something was written" }
        incr n
    }
    note "$n bad inputs refused with a sentence, nothing written"
}

proc test_existing_folder {} {
    set out [file join $::tbuild not_a_design]
    file delete -force $out
    file mkdir $out
    spit [file join $out keep.txt] "user data\n"
    lassign [run tclsh [file join $::root bin tubias] --iref 1n --nload 4 --wpass 2u --cmiller 6p --out $out] rc msg
    if {$rc == 0} { fail "overwrote a folder that is not a tubias design" }
    if {[string first "not a tubias design" $msg] < 0} { fail "unclear message: $msg" }
    if {[tree $out] ne "keep.txt"} { fail "the folder was touched: [tree $out]" }
    note $msg
}

proc test_deterministic {} {
    set a [file join $::tbuild det_a]
    set b [file join $::tbuild det_b]
    set call [list tclsh [file join $::root bin tubias] --iref 0.9n --nload 7 --wpass 3u --cmiller 5p]
    file delete -force $a $b
    foreach r [run_parallel [list [concat $call --out $a] [concat $call --out $b]]] {
        lassign $r rc msg
        if {$rc} { fail $msg }
    }
    lassign [run {*}$call --out $a] rc msg
    if {$rc} { fail $msg }
    # $a written twice (second time over an existing design), $b once
    set d [diff_trees $a $b]
    if {[llength $d]} { fail "two identical calls differ: $d" }
    # the comparison itself must see a one-byte change
    set f [file join $b bench op.spice]
    spit $f "[slurp $f] "
    if {![llength [diff_trees $a $b]]} { fail "diff_trees missed a planted change" }
    note "[llength [tree $a]] files identical over two calls; a planted byte is seen"
}

#---- The output folder: replace only whole, refuse with a sentence, leave nothing ----
# Each case below runs in a sandbox folder holding a copy of the committed design
# designs/tubias_n4 (and, where needed, things in the way); the sandbox is compared byte
# for byte, hidden entries included, before and after.

# The file-handling cases leave the Magic layout out (--layout no): what they test is how
# the design folder is written and replaced, whatever it holds; test_deterministic and
# test_regen write the layout too.
set ::n4 {--iref 1n --nload 4 --wpass 2u --cmiller 6p --layout no}
set ::n4api {iref 1n nload 4 wpass 2u cmiller 6p layout no}

# the reference design the sandboxes start from: the 4-load configuration written
# without its layout (made once per run)
proc n4ref {} {
    set r [file join $::tbuild out_cases n4ref]
    if {![info exists ::n4ref_made]} {
        set ::n4ref_made 1
        file delete -force $r
        lassign [run tclsh [file join $::root bin tubias] {*}$::n4 --name tubias_n4 --out $r] rc msg
        if {$rc} { fail "the reference design could not be written: $msg" }
    }
    return $r
}

proc sandbox {name} {
    set s [file join $::tbuild out_cases $name]
    file delete -force $s
    file mkdir $s
    file copy [n4ref] [file join $s tubias_n4]
    return $s
}

# bin/tubias ARGS run with DIR as working folder
proc cli_in {dir args} {
    set here [pwd]
    cd $dir
    try { return [run tclsh [file join $::root bin tubias] {*}$args] } finally { cd $here }
}

# a tclsh child in DIR that loads tubias, runs SCRIPT (which may plant faults) and prints
# the message of an error, as a program calling the API would
proc api_in {dir script} {
    set here [pwd]
    cd $dir
    set prog "lappend auto_path [list [file join $::root lib]]\npackage require tubias\n"
    append prog "if {\[catch {\n$script\n} m\]} { puts \$m; exit 1 }\n"
    try { return [run tclsh << $prog] } finally { cd $here }
}

# a refusal: non-zero exit, one line, one sentence, no Tcl trace
proc refused {what rc msg {pattern ""}} {
    if {$rc == 0} { fail "$what: accepted ($msg)" }
    if {[string first \n $msg] >= 0 || [regexp {while executing|invoked from} $msg]} { fail "$what: not one line: $msg" }
    if {![regexp {^tubias: .*\.$} $msg]} { fail "$what: not a tubias sentence: $msg" }
    if {$pattern ne "" && ![regexp -- $pattern $msg]} { fail "$what: message does not match '$pattern': $msg" }
}

proc unchanged {what before dir} {
    set d [snapshot_diff $before [snapshot $dir]]
    if {[llength $d]} { fail "$what: the sandbox changed: [join [lrange $d 0 5] {; }]" }
}

proc same_as_n4 {what dir} {
    if {![file isdirectory $dir]} { fail "$what: '$dir' was not written" }
    set d [diff_trees [n4ref] $dir]
    if {[llength $d]} { fail "$what: not the design tubias_n4 byte for byte: $d" }
}

proc no_temporaries {what dir} {
    foreach k [dict keys [snapshot $dir]] {
        if {[regexp {(^|/)\.tubias-|\.tmp[0-9]} $k]} { fail "$what: temporary left behind: $k" }
    }
}

# The issue's first case: a trailing slash (and other spellings of the same folder)
# replaces the existing design instead of deleting it.
proc test_out_same_folder_spellings {} {
    set s [sandbox spellings]
    foreach form {d/ d// ./d/. x/../d d/./ } {
        # a different design first, so that the replacement shows
        file delete -force [file join $s d]
        lassign [cli_in $s --iref 1n --nload 5 --wpass 2u --cmiller 6p --layout no --out d] rc msg
        if {$rc} { fail "setup: $msg" }
        lassign [cli_in $s {*}$::n4 --out $form] rc msg
        if {$rc} { fail "'$form': $msg" }
        same_as_n4 "'$form'" [file join $s d]
        set top [lsort [lmap k [dict keys [snapshot $s]] {expr {[string first / $k] < 0 ? $k : [continue]}}]]
        if {$top ne {d tubias_n4}} { fail "'$form': the sandbox holds $top" }
    }
    # the design that was there is replaced in place, through its own name with a slash
    set before [snapshot $s]
    lassign [cli_in $s {*}$::n4 --out tubias_n4/] rc msg
    if {$rc} { fail "tubias_n4/: $msg" }
    unchanged "tubias_n4/ rewritten with its own parameters" $before $s
    note "d/ d// ./d/. x/../d d/./ replace the design d; tubias_n4/ rewrites itself byte for byte"
}

# Output folders that are refused: one sentence naming 'out' and the value, nothing changed.
proc test_out_refused {} {
    set s [sandbox refused]
    spit [file join $s afile] "a user's file\n"
    spit [file join $s notes keep.txt] "user data\n"
    spit [file join $s fake tubias.design] ""
    spit [file join $s fake data.txt] "user data in a folder with an empty tubias.design\n"
    spit [file join $s foreign tubias.design] "cmiller 1\n"
    file link -symbolic [file join $s link] tubias_n4
    file mkdir [file join $s emptydir]
    set before [snapshot $s]
    set parent_before [lsort [concat [glob -nocomplain -directory [file dirname $s] *] [glob -nocomplain -directory [file dirname $s] -types hidden *]]]
    set cases {
        {}                     {is empty}
        {   }                  {is empty}
        /                      {is the root folder}
        //                     {is the root folder}
        /..                    {is the root folder}
        .                      {exists and is not a tubias design}
        ..                     {exists and is not a tubias design}
        afile                  {exists and is not a tubias design}
        afile/                 {exists and is not a tubias design}
        afile/x                {has a parent .* that is not a folder}
        afile/x/y              {has a parent .* that is not a folder}
        tubias_n4/tubias.design/x {has a parent .* that is not a folder}
        notes                  {exists and is not a tubias design}
        fake                   {exists and is not a tubias design}
        foreign                {exists and is not a tubias design}
        emptydir               {exists and is not a tubias design}
        link                   {is a symbolic link}
        link/                  {is a symbolic link}
        tubias_n4/xschem       {lies inside the tubias design}
        tubias_n4/new          {lies inside the tubias design}
        tubias_n4/new/deeper   {lies inside the tubias design}
        link/new               {lies inside the tubias design}
        "a\nb"                 {contains a control character}
        "tab\there"            {contains a control character}
    }
    set n 0
    foreach {out pattern} $cases {
        set shown [string map {\n \\x0a \t \\x09} $out]
        foreach via {cli api} {
            if {$via eq "cli"} {
                lassign [cli_in $s {*}$::n4 --out $out] rc msg
            } else {
                lassign [api_in $s "tubias::generate $::n4api out [list $out]"] rc msg
            }
            set head "tubias: parameter 'out' = '$shown' "
            if {[string first $head $msg] != 0} { fail "$via '$shown': does not start with \"$head\": $msg" }
            refused "$via '$shown'" $rc $msg "^tubias: parameter 'out' = '.*' $pattern"
            unchanged "$via '$shown'" $before $s
            incr n
        }
    }
    set parent_after [lsort [concat [glob -nocomplain -directory [file dirname $s] *] [glob -nocomplain -directory [file dirname $s] -types hidden *]]]
    if {$parent_before ne $parent_after} { fail "something appeared beside the sandbox" }
    same_as_n4 "after the refusals" [file join $s tubias_n4]
    note "[expr {$n / 2}] output folders refused by bin/tubias and by tubias::generate, nothing changed"
}

# The working folder itself (or a folder holding it) is never replaced.
proc test_out_working_folder {} {
    set s [sandbox workdir]
    set before [snapshot $s]
    foreach {dir out} [list [file join $s tubias_n4] . [file join $s tubias_n4] ../tubias_n4 [file join $s tubias_n4 xschem] ..] {
        lassign [cli_in $dir {*}$::n4 --out $out] rc msg
        refused "'$out' from [file tail $dir]" $rc $msg {is the working folder or holds it|lies inside the tubias design}
        unchanged "'$out' from [file tail $dir]" $before $s
    }
    note "'.' and '..' from inside a design refused"
}

# Unusual but legal folder names are written where the user said, and only there.
proc test_out_unusual_legal {} {
    set s [sandbox legal]
    set long [string repeat a 200]
    set cases [list \
        {with space}     {with space} \
        -dash            -dash \
        ~tilde           ~tilde \
        ~                ~ \
        ünïcødé          ünïcødé \
        {semi;[br]$d\q}  {semi;[br]$d\q} \
        .hidden          .hidden \
        new/deep/folder  new/deep/folder \
        x/./y/../z       x/z \
        $long            $long \
        tubias_n4/.      tubias_n4 \
        [file join $s abs] abs \
    ]
    set expect {}
    foreach {out where} $cases {
        lassign [cli_in $s {*}$::n4 --out $out] rc msg
        if {$rc} { fail "'$out': $msg" }
        same_as_n4 "'$out'" $s/$where
        lappend expect [lindex [split $where /] 0]
    }
    set top [lsort -unique [lmap k [dict keys [snapshot $s]] {lindex [split $k /] 0}]]
    if {$top ne [lsort -unique $expect]} { fail "the sandbox holds [llength $top] entries, expected [llength [lsort -unique $expect]]: $top" }
    no_temporaries "legal names" $s
    note "[expr {[llength $cases] / 2}] unusual names written where given, nothing else"
}

proc test_repeated_via_api {} {
    set s [sandbox repeated]
    set before [snapshot $s]
    foreach {what script pattern} {
        "iref twice"   {tubias::generate iref 1n nload 4 wpass 2u cmiller 6p iref 3n out d}  {parameter 'iref' is given twice \('1n' and '3n'\)}
        "out twice"    {tubias::generate iref 1n nload 4 wpass 2u cmiller 6p out d out tubias_n4} {parameter 'out' is given twice}
        "odd words"    {tubias::generate iref 1n nload 4 wpass 2u cmiller 6p out}  {name value pairs}
        "no out"       {tubias::generate iref 1n nload 4 wpass 2u cmiller 6p}  {parameter 'out' .* is missing}
        "bad name"     {tubias::generate iref 1n nload 4 wpass 2u cmiller 6p name "a\nb" out d} {parameter 'name' = 'a\\nb' is not a safe cell name}
    } {
        lassign [api_in $s $script] rc msg
        refused $what $rc $msg $pattern
        unchanged $what $before $s
    }
    lassign [cli_in $s {*}$::n4 --out d --out tubias_n4] rc msg
    refused "--out twice" $rc [lindex [split $msg \n] 0] {option '--out' is given twice}
    unchanged "--out twice" $before $s
    note "repeated parameters refused by tubias::generate and bin/tubias"
}

proc test_name {} {
    set s [sandbox name]
    set long a[string repeat 9 63]
    foreach name [list my_reg_2 _x $long] {
        lassign [cli_in $s {*}$::n4 --name $name --out $name] rc msg
        if {$rc} { fail "name '$name' refused: $msg" }
        set deck [slurp [file join $s $name bench op.spice]]
        if {[string first "* $name: " $deck] < 0} { fail "name '$name' not in the op bench" }
        if {[string first "name           $name\n" [slurp [file join $s $name tubias.design]]] < 0} { fail "name '$name' not in tubias.design" }
    }
    note "names my_reg_2, _x and one of 64 characters accepted; refused ones are in cases/bad_inputs.tsv"
}

# An interrupted write (the K-th file fails) leaves the old design, or nothing, in place.
proc test_interrupted_write {} {
    set s [sandbox interrupted]
    set nfiles [llength [tree [n4ref]]]
    set before [snapshot $s]
    foreach k [list 0 1 5 [expr {$nfiles - 1}]] {
        foreach out {tubias_n4 new/deeper/d} {
            lassign [api_in $s "
                rename tubias::spit tubias::spit_real
                set ::n 0
                proc tubias::spit {path text} {
                    if {\[incr ::n\] > $k} { error {disk full (planted)} }
                    tubias::spit_real \$path \$text
                }
                tubias::generate iref 1n nload 5 wpass 2u cmiller 6p layout no out $out
            "] rc msg
            refused "fail after $k files into $out" $rc $msg "^tubias: parameter 'out' = '$out': writing the design failed \\(disk full \\(planted\\)\\); nothing was changed\\.$"
            unchanged "fail after $k files into $out" $before $s
        }
    }
    # the override is seen: without a planted failure the same child writes the design
    lassign [api_in $s "rename tubias::spit tubias::spit_real; proc tubias::spit {p t} { tubias::spit_real \$p \$t }; tubias::generate $::n4api out ok"] rc msg
    if {$rc} { fail "override without a fault: $msg" }
    same_as_n4 "override without a fault" [file join $s ok]
    file delete -force [file join $s ok]
    # a hard stop mid-write (as a kill would) leaves the old design and one recognisable folder
    lassign [api_in $s {
        rename tubias::spit tubias::spit_real
        set ::n 0
        proc tubias::spit {path text} { if {[incr ::n] > 3} { exit 3 }; tubias::spit_real $path $text }
        tubias::generate iref 1n nload 5 wpass 2u cmiller 6p layout no out tubias_n4
    }] rc msg
    if {$rc != 3} { fail "hard stop: exit $rc ($msg)" }
    set left [glob -nocomplain -directory $s -types {d hidden} .tubias-new.*]
    if {[llength $left] != 1} { fail "hard stop: expected one .tubias-new.* folder, found: $left" }
    file delete -force {*}$left
    unchanged "hard stop" $before $s
    note "writes failing after 0, 1, 5, [expr {$nfiles - 1}] of $nfiles files: old design intact, nothing left; a hard stop leaves only [file tail [lindex $left 0]]"
}

# The moves: failing to move the old design aside, or the new one in, puts the old one back.
proc test_failed_move {} {
    set s [sandbox move]
    set before [snapshot $s]
    foreach fails {1 2} {
        lassign [api_in $s "
            rename tubias::move tubias::move_real
            set ::n 0
            proc tubias::move {from to} {
                if {\[incr ::n\] == $fails} { error {device busy (planted)} }
                tubias::move_real \$from \$to
            }
            tubias::generate iref 1n nload 5 wpass 2u cmiller 6p layout no out tubias_n4
        "] rc msg
        refused "move $fails fails" $rc $msg {^tubias: parameter 'out' = 'tubias_n4': moving the design into place failed \(device busy \(planted\)\); nothing was changed\.$}
        unchanged "move $fails fails" $before $s
    }
    # the new one cannot move in and the old one cannot move back: the message says where it is
    lassign [api_in $s {
        rename tubias::move tubias::move_real
        set ::n 0
        proc tubias::move {from to} {
            if {[incr ::n] >= 2} { error {device busy (planted)} }
            tubias::move_real $from $to
        }
        tubias::generate iref 1n nload 5 wpass 2u cmiller 6p layout no out tubias_n4
    }] rc msg
    refused "no move back" $rc $msg {the existing design is in '.*/\.tubias-old\.[0-9]+'\.$}
    regexp {the existing design is in '([^']*)'} $msg -> old
    same_as_n4 "no move back" $old
    no_temporaries "no move back (only the old design kept)" [file join $s tubias_n4]
    if {[llength [glob -nocomplain -directory $s -types {d hidden} .tubias-new.*]]} { fail "no move back: the unfinished copy stayed" }
    file rename $old [file join $s tubias_n4]
    unchanged "no move back, moved by hand" $before $s
    note "old design restored when either move fails; kept and named when it cannot be"
}

# A bug inside the generator still reaches the user as one sentence, with nothing written.
proc test_internal_error {} {
    set s [sandbox internal]
    set before [snapshot $s]
    lassign [api_in $s "proc tubias::views {p} { error {boom (planted)} }; tubias::generate $::n4api out d"] rc msg
    refused "internal error" $rc $msg {^tubias: internal error \(boom \(planted\)\)}
    unchanged "internal error" $before $s
    note $msg
}

# a call whose pair is well over the area row is refused before it is drawn, in a fraction of a
# second, and nothing is written (planted: the row's figure lowered in the child, so that the
# 4-load pair's quick estimate exceeds it by more than the estimate's margin)
proc test_area_refused {} {
    set s [file join $::tbuild out_cases area]
    file delete -force $s
    file mkdir $s
    set t0 [clock milliseconds]
    lassign [api_in $s "set tubias::area_max 0.001; tubias::generate iref 1n nload 4 wpass 2u cmiller 4p out d"] rc msg
    set t [expr {[clock milliseconds] - $t0}]
    refused "area over the row" $rc $msg {is estimated before drawing at [0-9.]+ mm², over the 0.001 mm² area row by more than the estimate's margin of [0-9.]+ mm²; lower cmiller, or the current through the VDDctrl pass device \(nload, iref, a smaller OTA cell\)\.$}
    # every entry, hidden or not (glob's -types {d f hidden} lists the hidden ones only)
    set left [lsearch -all -inline -not -regexp [concat [glob -nocomplain -directory $s *] [glob -nocomplain -directory $s -types hidden *]] {/\.\.?$}]
    if {[llength $left]} { fail "something was left: $left" }
    note "$msg ($t ms, the child's start included)"
}

# The last guard: a drawn pair over the area row is refused after drawing, and nothing is
# written (planted in the child: both estimates report a pair far under a lowered row, and no
# choice, so that Magic searches and draws the 4-load pair at its 0.0129 mm²)
proc test_area_last_guard {} {
    set s [file join $::tbuild out_cases area_guard]
    file delete -force $s
    file mkdir $s
    lassign [api_in $s "# deliberate test bug: the estimates report a pair of 1 µm²\nproc tubias::pair_area_screen {p} { return 1e-6 }\nproc tubias::pair_area {p} { return {area 0.000001 choice {}} }\nset tubias::area_max 0.005; tubias::generate iref 1n nload 4 wpass 2u cmiller 4p out d"] rc msg
    # the call is the 4-load configuration's: its drawn area is the committed design's
    if {![regexp -line {^pair_area_mm2 (\S+)$} [slurp [file join $::root designs tubias_n4 mag layout.manifest]] -> drawn]} { fail "designs/tubias_n4 has no pair_area_mm2 in its layout.manifest" }
    refused "drawn over the row" $rc $msg "^tubias: the pair drawn for iref = 1nA, nload = 4, wpass = 2um, cmiller = 4pF, ota = inv_1 is [string map {. {\.}} $drawn] mm², over the 0\\.005 mm² area row; lower cmiller, or the current through the VDDctrl pass device \\(nload, iref, a smaller OTA cell\\)\\.\$"
    set left [lsearch -all -inline -not -regexp [concat [glob -nocomplain -directory $s *] [glob -nocomplain -directory $s -types hidden *]] {/\.\.?$}]
    if {[llength $left]} { fail "something was left: $left" }
    note $msg
}

#---- Every accepted range, tried one step inside and outside each bound ----
# The bounds are read from the package after `package require tubias`: tubias::user (the
# four parameters), tubias::ratio (cmiller per iref), tubias::pass_max with tubias::design
# and tubias::ota_sizes (the pass current), tubias::area_max (the drawn pair). Only
# check_user's relative tolerance is restated here (::bounds_tol): it is not a variable.
# Entries: an accepted call goes through tubias::check_user, which runs every range check
# the generator applies before it writes (the area row alone needs the drawing, and
# test_bounds_area draws); a refused call goes through tubias::generate in this process
# with layout no (so that a refusal missed writes text views, not a drawing), which must
# answer with the whole sentence, range text included, and leave its folder empty.

# check_user's relative tolerance on every bound (a bound typed in the user's units, 1.05n,
# passes in spite of binary rounding)
set ::bounds_tol 1e-9

proc bounds_pkg {} {
    set lib [file join $::root lib]
    if {$lib ni $::auto_path} { lappend ::auto_path $lib }
    package require tubias
}

# VALUE as the sentences print it: {mantissa prefix}, %g in the largest SI prefix below it
proc bounds_eng {value} {
    foreach {p s} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $p * 1000 * (1 - 1e-9)} { return [list [format %g [expr {$value / $p}]] $s] }
    }
    return [list [format %g $value] ""]
}
proc bounds_text {value {unit ""}} { return [join [bounds_eng $value] ""]$unit }
# a text matched literally inside a regexp
proc bounds_re {text} { regsub -all {[][{}()*+?.\\^$|]} $text {\\&} }

# The bound VALUE typed as the user types it (mantissa and prefix, as the sentences print
# it) one step inside and outside; DIR -1 for a lower bound, +1 for an upper one. The step:
# one unit of the printed bound's last digit, the bound read to three significant digits at
# least (750p steps by 1p, 1.05n by 0.01n, 1u, read as 1.00u, by 0.01u); an integer bound
# steps by 1. Returns {inside outside}: inside the bound as printed, the bound in the
# prefixes beside (0.75n and 750000f for 750p: some spellings read a rounding outside the
# bound, 7000f above 7p, which check_user's tolerance lets through) and one step in;
# outside one step out and, for a real bound, one a hundred times finer and one of ten
# times check_user's tolerance (no slack beyond the tolerance).
proc bounds_steps {value dir {integer 0}} {
    lassign [bounds_eng $value] m s
    if {$integer} {
        return [list [list $m [expr {$m - $dir}]] [list [expr {$m + $dir}]]]
    }
    set digits [string length [string trimleft [string map {. ""} $m] 0]]
    set lead [expr {int(floor(log10($m)))}]
    set last [expr {$lead - max(3, $digits) + 1}]
    set fmt [list %.[expr {max(0, -$last)}]f %.[expr {max(0, 2 - $last)}]f]
    set step [expr {10.0 ** $last}]
    set in [list $m$s]
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set i [lsearch -exact [dict keys $prefixes] $s]
    foreach q [lrange [dict keys $prefixes] [expr {max(0, $i - 1)}] [expr {$i + 1}]] {
        if {$q ne $s} { lappend in [format %.10g [expr {$value / [dict get $prefixes $q]}]]$q }
    }
    lappend in [format [lindex $fmt 0] [expr {$m - $dir * $step}]]$s
    set out [list [format [lindex $fmt 0] [expr {$m + $dir * $step}]]$s \
        [format [lindex $fmt 1] [expr {$m + $dir * $step / 100}]]$s \
        [format %.12g [expr {$m * (1 + $dir * 10 * $::bounds_tol)}]]$s]
    return [list $in $out]
}

# an accepted call: tubias::check_user takes it
proc bounds_accepted {what argd} {
    if {[catch {tubias::check_user $argd} msg]} { fail "$what: refused ($msg)" }
}

# the entries of DIR, hidden ones included (glob's -types hidden alone lists only those)
proc bounds_left {dir} {
    set all [concat [glob -nocomplain -directory $dir *] [glob -nocomplain -directory $dir -types hidden *]]
    return [lsearch -all -inline -not -regexp $all {/\.\.?$}]
}

# a refused call: tubias::generate answers with one sentence matching PATTERN and writes
# nothing (its output folder's parent stays empty)
proc bounds_refused {what argd pattern} {
    set dir [file join $::tbuild bounds]
    file delete -force $dir
    file mkdir $dir
    set rc [catch {tubias::generate {*}$argd layout no out [file join $dir d]} msg]
    if {$rc == 0} { fail "$what: accepted" }
    refused $what $rc $msg $pattern
    set left [bounds_left $dir]
    if {[llength $left]} { fail "$what: something was written: $left" }
}

# "parameter NAME = 'TEXT' is out of range; allowed range MIN to MAX." as a pattern
proc bounds_range_re {name text} {
    set spec [dict get $tubias::user $name]
    set unit [dict get $spec unit]
    set range "[bounds_text [dict get $spec min] $unit] to [bounds_text [dict get $spec max] $unit]"
    return "^tubias: parameter '$name' = '[bounds_re $text]' is out of range; allowed range [bounds_re $range]\\.\$"
}

# The range of one real parameter at both ends, the others held at BASE (values inside
# every range); returns the cases and their verdicts
proc bounds_one_range {name base} {
    set spec [dict get $tubias::user $name]
    set seen {}
    foreach {end dir} {min -1 max 1} {
        lassign [bounds_steps [dict get $spec $end] $dir] in out
        foreach v $in {
            bounds_accepted "$name $v" [dict merge $base [list $name $v]]
            lappend seen "$v accepted"
        }
        foreach v $out {
            bounds_refused "$name $v" [dict merge $base [list $name $v]] [bounds_range_re $name $v]
            lappend seen "$v refused (out of range)"
        }
    }
    return $seen
}

proc test_bounds_iref {} {
    bounds_pkg
    # cmiller 5p suits every accepted iref (the ratio allows it from 0.625n to 1.25n)
    set seen [bounds_one_range iref {nload 4 wpass 2u cmiller 5p}]
    note "iref: [join $seen {, }]; allowed range as printed: [bounds_text [dict get $tubias::user iref min] A] to [bounds_text [dict get $tubias::user iref max] A]"
}

proc test_bounds_wpass {} {
    bounds_pkg
    set seen [bounds_one_range wpass {iref 1n nload 4 cmiller 5p}]
    note "wpass: [join $seen {, }]"
}

# nload: an integer. Its upper end lies beyond the pass current at every accepted iref
# today; where it does (computed at the least iref and the smallest OTA cell, the most the
# pass current allows), the end and one below pass the range check and are refused by the
# pass-current sentence, and a child with the pass-current bound lifted accepts them.
proc test_bounds_nload {} {
    bounds_pkg
    set spec [dict get $tubias::user nload]
    set iv [dict get $tubias::user iref min]
    set iref [bounds_text $iv]
    set k [lindex [lsort -integer $tubias::ota_sizes] 0]
    set base [list iref $iref wpass 2u cmiller 5p ota inv_$k]
    set seen {}
    lassign [bounds_steps [dict get $spec min] -1 1] in out
    foreach v $in {
        bounds_accepted "nload $v" [dict merge $base [list nload $v]]
        lappend seen "$v accepted"
    }
    foreach v $out {
        bounds_refused "nload $v" [dict merge $base [list nload $v]] [bounds_range_re nload $v]
        lappend seen "$v refused (out of range)"
    }
    set half [expr {[dict get $spec min] + 0.5}]
    set range "[dict get $spec min] to [dict get $spec max]"
    bounds_refused "nload $half" [dict merge $base [list nload $half]] "^tubias: parameter 'nload' = '[bounds_re $half]' is not an integer; allowed range [bounds_re $range]\\.\$"
    lappend seen "$half refused (not an integer)"
    lassign [bounds_steps [dict get $spec max] 1 1] in out
    foreach v $out {
        bounds_refused "nload $v" [dict merge $base [list nload $v]] [bounds_range_re nload $v]
        lappend seen "$v refused (out of range)"
    }
    set d $tubias::design
    set units [expr {max([dict get $spec max] + 5 * $k, [dict get $d bleed_units]) + [dict get $d replica_mp]}]
    if {$units * $iv <= $tubias::pass_max * (1 + $::bounds_tol)} {
        foreach v $in {
            bounds_accepted "nload $v" [dict merge $base [list nload $v]]
            lappend seen "$v accepted"
        }
    } else {
        set script ""
        foreach v $in {
            bounds_refused "nload $v at iref $iref" [dict merge $base [list nload $v]] "^tubias: parameter 'nload' = '$v' with iref = '[bounds_re $iref]' puts .* through the VDDctrl pass device"
            append script "tubias::check_user [list [dict merge $base [list nload $v]]]\n"
        }
        lassign [api_in $::tbuild "set tubias::pass_max 1\n$script"] rc msg
        if {$rc} { fail "nload [join $in { and }] refused with the pass-current bound lifted: $msg" }
        lappend seen "[join $in { and }] refused at iref $iref, inv_$k by the pass current only (accepted with it lifted)"
    }
    note "nload: [join $seen {, }]"
}

# cmiller: its own range and cmiller/iref (tubias::ratio), at the least and the largest
# iref. Today, at the least iref the ratio binds the upper end and meets the range at the
# lower; at the largest it binds the lower end and the range the upper. Each end is tried
# where it binds (computed here), and the
# sentence expected is the range's where the range binds (it is checked first), else the
# ratio's.
proc test_bounds_cmiller {} {
    bounds_pkg
    set spec [dict get $tubias::user cmiller]
    set why [dict get $tubias::ratio why]
    set seen {}
    foreach iend {min max} {
        set iv [dict get $tubias::user iref $iend]
        set itext [bounds_text $iv]
        set base [list iref $itext nload 4 wpass 2u]
        # the window for this iref, as the ratio sentence prints it
        set lo [expr {max([dict get $tubias::ratio min] * $iv, [dict get $spec min])}]
        set hi [expr {min([dict get $tubias::ratio max] * $iv, [dict get $spec max])}]
        set window "[bounds_text $lo F] to [bounds_text $hi F]"
        foreach {end dir} {min -1 max 1} {
            set abs [dict get $spec $end]
            set rat [expr {[dict get $tubias::ratio $end] * $iv}]
            # the range binds where it is at least as tight as the ratio
            set by_range [expr {$dir * ($abs - $rat) <= $::bounds_tol * $abs}]
            set bound [expr {$by_range ? $abs : $rat}]
            lassign [bounds_steps $bound $dir] in out
            foreach v $in {
                bounds_accepted "cmiller $v at iref $itext" [dict merge $base [list cmiller $v]]
                lappend seen "$itext/$v accepted"
            }
            foreach v $out {
                if {$by_range} {
                    set re [bounds_range_re cmiller $v]
                    set verdict "out of range"
                } else {
                    set re "^tubias: parameter 'cmiller' = '[bounds_re $v]' does not suit iref = '[bounds_re $itext]' \\([bounds_re $why]\\); allowed range for this iref [bounds_re $window]\\.\$"
                    set verdict "ratio, $window"
                }
                bounds_refused "cmiller $v at iref $itext" [dict merge $base [list cmiller $v]] $re
                lappend seen "$itext/$v refused ($verdict)"
            }
        }
    }
    note "iref/cmiller: [join $seen {, }]"
}

# The pass current, (max(nload + 5 k, bleed_units) + replica_mp) x iref <= pass_max for an
# inv_k OTA cell: at the least, a middle and the largest iref and every stock OTA cell, the
# largest nload it allows (computed here) is accepted and one more refused with the
# pass-current sentence; where no nload fits, the least nload is refused with the sentence
# that says so.
proc test_bounds_pass {} {
    bounds_pkg
    set d $tubias::design
    set nmin [dict get $tubias::user nload min]
    set nmaxr [dict get $tubias::user nload max]
    # the ends of iref, and 1n, where pass_max is a whole number of units: a case that meets
    # the bound exactly
    set irefs [list [dict get $tubias::user iref min] 1e-9 [dict get $tubias::user iref max]]
    set seen {}
    set binds 0
    foreach iv $irefs {
        set itext [bounds_text $iv]
        foreach k $tubias::ota_sizes {
            set base [list iref $itext wpass 2u cmiller 5p ota inv_$k]
            set top 0
            for {set n $nmaxr} {$n >= $nmin} {incr n -1} {
                if {(max($n + 5 * $k, [dict get $d bleed_units]) + [dict get $d replica_mp]) * $iv <= $tubias::pass_max * (1 + $::bounds_tol)} { set top $n; break }
            }
            if {$top == $nmaxr} { lappend seen "$itext inv_$k: every nload fits"; continue }
            set n [expr {$top ? $top + 1 : $nmin}]
            set ip [expr {(max($n + 5 * $k, [dict get $d bleed_units]) + [dict get $d replica_mp]) * $iv}]
            set tail [expr {$top ? "allowed range for this iref and OTA cell $nmin to $top" : "no nload fits this iref and OTA cell; lower iref or choose a smaller OTA cell"}]
            set re "^tubias: parameter 'nload' = '$n' with iref = '[bounds_re $itext]' puts [bounds_re [bounds_text $ip A]] through the VDDctrl pass device \\(nload \\+ 5 x $k OTA units \\+ [dict get $d replica_mp] replica fingers, times iref\\); the decoupling this needs must fit the [bounds_re $tubias::area_max] mm² area row, so at most [bounds_re [bounds_text $tubias::pass_max A]] is accepted: [bounds_re $tail]\\.\$"
            if {$top} {
                bounds_accepted "nload $top at iref $itext, inv_$k" [dict merge $base [list nload $top]]
                incr binds
            }
            bounds_refused "nload $n at iref $itext, inv_$k" [dict merge $base [list nload $n]] $re
            lappend seen [expr {$top ? "$itext inv_$k: $top accepted, $n refused ([bounds_text $ip A])" : "$itext inv_$k: $n refused (no nload fits)"}]
        }
    }
    if {$binds < 2} { fail "the pass current binds for fewer than two cases: $seen" }
    note "pass current (at most [bounds_text $tubias::pass_max A]): [join $seen {, }]"
}

# The area row, decided before drawing: the 4-load pair is drawn as the package stands, then
# the row is planted in a child (as test_area_refused does) at exactly the area it reported in
# mag/layout.manifest (accepted, the same area drawn) and at one unit of that printed area's
# last digit below it (refused by the layout engine's search before drawing, with the estimate
# and the row in the sentence, nothing left: the quick estimate, 0.0119 mm², lets it through).
# And the quick estimate's own limit: the row planted where the estimate is exactly its margin
# over it (the search decides: tubias::area_screen_decide passes the call) and one digit below
# (refused by the quick estimate). Two draws and a search that refuses (those two side by side).
proc test_bounds_area {} {
    bounds_pkg
    set call {iref 1n nload 4 wpass 2u cmiller 4p}
    set s [file join $::tbuild bounds_area]
    file delete -force $s
    foreach d {first at below} { file mkdir [file join $s $d] }
    lassign [api_in [file join $s first] "tubias::generate $call out d"] rc msg
    if {$rc} { fail "the pair under the row as the package stands was refused: $msg" }
    set area [dict get [slurp [file join $s first d mag layout.manifest]] pair_area_mm2]
    if {![regexp {^[0-9]+\.([0-9]+)$} $area -> frac]} { fail "the drawn area '$area' is not a decimal" }
    set dec [string length $frac]
    set below [format %.${dec}f [expr {$area - 10.0 ** -$dec}]]
    set cmds {}
    foreach {d max} [list at $area below $below] {
        set f [file join $s $d.tcl]
        spit $f "lappend auto_path [list [file join $::root lib]]\npackage require tubias\nset tubias::area_max $max\nif {\[catch {tubias::generate $call out [list [file join $s $d d]]} m\]} { puts \$m; exit 1 }\n"
        lappend cmds [list tclsh $f]
    }
    lassign [run_parallel $cmds 2] r_at r_below
    file delete [file join $s at.tcl] [file join $s below.tcl]
    lassign $r_at rc msg
    if {$rc} { fail "area_max $area (the drawn area): refused: $msg" }
    set again [dict get [slurp [file join $s at d mag layout.manifest]] pair_area_mm2]
    if {$again ne $area} { fail "the same call drew $again mm², then $area mm²" }
    lassign $r_below rc msg
    set p [tubias::check_user $call]
    set re "^tubias: the pair for iref = [bounds_re [bounds_text [dict get $p iref] A]], nload = [dict get $p nload], wpass = [bounds_re [bounds_text [dict get $p wpass] m]], cmiller = [bounds_re [bounds_text [dict get $p cmiller] F]], ota = inv_1 would be drawn at [bounds_re $area] mm² \\(its layout planned before drawing\\), over the [bounds_re $below] mm² area row; lower cmiller, or the current through the VDDctrl pass device \\(nload, iref, a smaller OTA cell\\)\\.\$"
    refused "area_max $below" $rc $msg $re
    set left [bounds_left [file join $s below]]
    if {[llength $left]} { fail "area_max $below: something was left: $left" }
    # the quick estimate's limit, on the same call: its figure in whole µm², the margin's too
    set pp [tubias::params [concat $call out x]]
    set screen [tubias::pair_area_screen $pp]
    set m [dict get $tubias::area_screen margin]
    set at [format %.6f [expr {(round($screen * 1e6) - round($m * 1e6)) / 1e6}]]
    set under [format %.6f [expr {$at - 1e-6}]]
    set keep $tubias::area_max
    try {
        set tubias::area_max $at
        if {[catch {tubias::area_screen_decide $pp} msg]} { fail "the quick estimate [format %.6f $screen] mm² with the row at $at mm² (its margin under it): refused: $msg" }
        set tubias::area_max $under
        set rc [catch {tubias::area_screen_decide $pp} msg]
        refused "the quick estimate with the row at $under mm²" $rc $msg "is estimated before drawing at [bounds_re [format %.6f $screen]] mm², over the [bounds_re $under] mm² area row by more than the estimate's margin of [bounds_re $m] mm²"
    } finally {
        set tubias::area_max $keep
    }
    note "4-load pair ($call) drawn at $area mm² under the row as the package stands ($tubias::area_max mm²): accepted with area_max $area, refused before drawing with area_max $below, nothing left; its quick estimate [format %.6f $screen] mm² passes with area_max $at and refuses with $under"
}
