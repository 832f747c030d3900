# ============================================================================
# rulereport.test
# LU.b and wide-line verdicts and margin table
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::rules]} { source [file join $hxt::root checks rules.tcl] }

namespace eval rulereport_t {
    variable tmp     [hxt::scratch rulereport]
    variable fixture [file join $hxt::root tests cases rules report]
    variable cells   {pair_s ring_sub_l mirror_m npn_s}
    variable run     "91f92c3-dirty 2026-12-25"
    variable n 0

    # The lines of pair_s from `make rules`, CELL for the cell's name
    variable template {CELL LU.b 4.050 20.000 15.950 pass at 7.050 0.140
CELL M1.e 2.000 0.220 1.780 pass at 0.400 0.140
CELL M1.f - 0.600 - n/a no Metal1 line wider than 10 um
CELL M2.e 3.330 0.240 3.090 pass at 7.050 1.085
CELL M2.f - 0.600 - n/a no Metal2 line wider than 10 um
CELL M3.e - 0.240 - n/a no Metal3 line wider than 0.39 um
CELL M3.f - 0.600 - n/a no Metal3 line wider than 10 um
CELL M4.e - 0.240 - n/a no Metal4 line wider than 0.39 um
CELL M4.f - 0.600 - n/a no Metal4 line wider than 10 um
CELL M5.e - 0.240 - n/a no Metal5 line wider than 0.39 um
CELL M5.f - 0.600 - n/a no Metal5 line wider than 10 um
CELL TM2.bR - 5.000 - n/a no TopMetal2 line wider than 5 um}
}

# ---- Helpers ---------------------------------------------------------------

# The template's lines for one cell, as a list
proc rulereport_t::lines {cell} {
    variable template
    return [split [string map [list CELL $cell] $template] \n]
}

# Lines with the line of one rule replaced by "CELL RULE REST"
proc rulereport_t::with {lines rule rest} {
    set i [lsearch -regexp $lines "^\\S+ [string map {. \\.} $rule] "]
    if {$i < 0} { error "no line of $rule" }
    set cell [lindex [lindex $lines $i] 0]
    return [lreplace $lines $i $i "$cell $rule $rest"]
}

proc rulereport_t::text {lines} {
    return "[join $lines \n]\n"
}

# A fresh folder with the files given: CELL {EXT TEXT ...} ...
proc rulereport_t::folder {args} {
    variable tmp
    variable n
    set dir [file join $tmp d[incr n]]
    file mkdir $dir
    foreach {cell files} $args {
        dict for {ext text} $files { hxt::spit [file join $dir $cell.$ext] $text }
    }
    return $dir
}

# The check on a folder: {status lines}
proc rulereport_t::check {dir cells} {
    variable run
    lassign [rules::check $dir $run $cells] lines status
    return [list $status $lines]
}

# The check on pair_s alone, from its lines and exit status: {status
# cell-line summary}
proc rulereport_t::judge {lines rc} {
    set dir [folder pair_s [dict create rules [text $lines] rc "$rc\n"]]
    lassign [check $dir pair_s] status out
    return [list $status {*}$out]
}

# A fresh folder holding a copy of the committed fixture, because the
# check writes its table beside its input
proc rulereport_t::fixture_copy {} {
    variable fixture
    set dir [folder]
    foreach p [glob -directory $fixture *.rules *.rc] { file copy $p $dir }
    return $dir
}

# The table of a folder, or "" when none was written
proc rulereport_t::table {dir} {
    set path [file join $dir rules.md]
    if {![file exists $path]} { return "" }
    return [hxt::slurp $path]
}

# The entries of one cell's row of the table, after the cell's name
proc rulereport_t::row {dir cell} {
    foreach line [split [table $dir] \n] {
        if {[string match "| $cell |*" $line]} {
            set out {}
            foreach e [lrange [split $line |] 2 end-1] { lappend out [string trim $e] }
            return $out
        }
    }
    error "no row of $cell in the table of $dir"
}

# The table's text as one line, for sentences that wrap
proc rulereport_t::flat {dir} {
    return [regsub -all {\s+} [table $dir] " "]
}

# ---- Fixture from `make rules` ---------------------------------------------

test rulereport-fixture "the committed run passes, one line a cell" -body {
    rulereport_t::check [rulereport_t::fixture_copy] $rulereport_t::cells
} -result {0 {{pair_s rules: pass, LU.b 4.050 um (margin 15.950), least wide-line margin 1.780 um (M1.e)} {ring_sub_l rules: pass, LU.b 20.000 um (margin 0.000), no shape near a wide line} {mirror_m rules: pass, LU.b n/a, least wide-line margin 2.780 um (M1.e)} {npn_s rules: pass, LU.b 2.100 um (margin 17.900), least wide-line margin 0.110 um (M2.e)} {rules: 4 cells, 0 failed}}}

test rulereport-fixture-table "the committed run gives its margin table" -body {
    set dir [rulereport_t::fixture_copy]
    rulereport_t::check $dir $rulereport_t::cells
    set t [rulereport_t::table $dir]
    set f [rulereport_t::flat $dir]
    list [lindex [split $t \n] 0] \
        [string match "*# LU.b and wide-line spacing margins*" $t] \
        [string match "*Run 91f92c3-dirty 2026-12-25.*" $f] \
        [string match "*| cell | LU.b distance (um) | LU.b margin (um) | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal2 | least wide-line margin |*" $t] \
        [rulereport_t::row $dir pair_s] \
        [lrange [rulereport_t::row $dir ring_sub_l] 0 2] [lindex [rulereport_t::row $dir ring_sub_l] end] \
        [lrange [rulereport_t::row $dir mirror_m] 0 1] \
        [lrange [rulereport_t::row $dir npn_s] 2 4] [lindex [rulereport_t::row $dir npn_s] end] \
        [string match "*Every cell holds a wide line on at least one layer.*" $f] \
        [string match "*LU.b is n/a for mirror_m (no N+ Activ outside an n-well).*" $f]
} -result [list "Generated by `make rules` (checks/rules.tcl) from the lines of checks/rules.py, copied here by `make reports`; do not edit." \
    1 1 1 \
    {4.050 15.950 2.000 3.330 {no wide line} {no wide line} {no wide line} {no wide line} {1.780 (M1.e)}} \
    {20.000 0.000 {none within 5.22 um}} - \
    {n/a n/a} \
    {4.940 0.350 {none within 5.24 um}} {0.110 (M2.e)} \
    1 1]

test rulereport-rows-in-order "the table's rows follow the listed order" -body {
    set dir [rulereport_t::fixture_copy]
    rulereport_t::check $dir {npn_s mirror_m pair_s}
    set out {}
    foreach line [split [rulereport_t::table $dir] \n] {
        if {[regexp {^\| ([a-z_]+) \| [-0-9n]} $line -> cell]} { lappend out $cell }
    }
    set out
} -result {npn_s mirror_m pair_s}

# ---- Margin at and just past zero ------------------------------------------

test rulereport-zero-pass "a pass at margin 0.000 passes and is the least" -body {
    set dir [rulereport_t::folder pair_s [dict create rc 0\n \
        rules [rulereport_t::text [rulereport_t::with [rulereport_t::lines pair_s] M1.e {0.220 0.220 0.000 pass at 0.400 0.140}]]]]
    lassign [rulereport_t::check $dir pair_s] status lines
    list $status [lindex $lines 0] [lindex [rulereport_t::row $dir pair_s] end]
} -result {0 {pair_s rules: pass, LU.b 4.050 um (margin 15.950), least wide-line margin 0.000 um (M1.e)} {0.000 (M1.e)}}

test rulereport-minus-fail "a fail at margin -0.001 fails, with its table" -body {
    set dir [rulereport_t::folder pair_s [dict create rc 1\n \
        rules [rulereport_t::text [rulereport_t::with [rulereport_t::lines pair_s] M1.e {0.219 0.220 -0.001 fail at 0.400 0.140}]]]]
    lassign [rulereport_t::check $dir pair_s] status lines
    list $status $lines [lindex [rulereport_t::row $dir pair_s] 2] [lindex [rulereport_t::row $dir pair_s] end]
} -result {1 {{pair_s rules: fail, M1.e 0.219 um (margin -0.001) at 0.400 0.140} {rules: 1 cells, 1 failed: pair_s}} 0.219 {-0.001 (M1.e)}}

test rulereport-lu-fail "an LU.b fail with no tie fails, with dashes in the table" -body {
    set lines [rulereport_t::with [rulereport_t::lines pair_s] LU.b \
                   {- 20.000 - fail no substrate tie (pSD Activ in p-well) for the N+ Activ at 1.000 2.000}]
    set dir [rulereport_t::folder pair_s [dict create rc 1\n rules [rulereport_t::text $lines]]]
    lassign [rulereport_t::check $dir pair_s] status out
    list $status $out [lrange [rulereport_t::row $dir pair_s] 0 1]
} -result {1 {{pair_s rules: fail, LU.b no substrate tie (pSD Activ in p-well) for the N+ Activ at 1.000 2.000} {rules: 1 cells, 1 failed: pair_s}} {- -}}

test rulereport-lu-over "an LU.b past its limit fails" -body {
    rulereport_t::judge [rulereport_t::with [rulereport_t::lines pair_s] LU.b {20.001 20.000 -0.001 fail at 7.050 0.140}] 1
} -result {1 {pair_s rules: fail, LU.b 20.001 um (margin -0.001) at 7.050 0.140} {rules: 1 cells, 1 failed: pair_s}}

# ---- Least of two ----------------------------------------------------------

# M1.e against M2.e in one cell, each the smaller in turn
foreach {case m1 m2 least} {
    m1-less {2.000 0.220 1.780} {3.330 0.240 3.090} {1.780 (M1.e)}
    m2-less {2.000 0.220 1.780} {0.350 0.240 0.110} {0.110 (M2.e)}
} {
    test rulereport-least-$case "of two wide-line margins the least is given ($case)" -body {
        set lines [rulereport_t::with [rulereport_t::lines pair_s] M1.e "$m1 pass at 0.400 0.140"]
        set lines [rulereport_t::with $lines M2.e "$m2 pass at 7.050 1.085"]
        set dir [rulereport_t::folder pair_s [dict create rc 0\n rules [rulereport_t::text $lines]]]
        rulereport_t::check $dir pair_s
        lindex [rulereport_t::row $dir pair_s] end
    } -result $least
}

# Two cells, listed in both orders, each keep their own least
foreach order {{pair_s npn_s} {npn_s pair_s}} {
    test rulereport-least-cells-[join $order -] "two cells keep their own least ([join $order {, }])" -body {
        set small [rulereport_t::with [rulereport_t::lines npn_s] M2.e {0.350 0.240 0.110 pass at 0.000 -0.960}]
        set dir [rulereport_t::folder \
            pair_s [dict create rc 0\n rules [rulereport_t::text [rulereport_t::lines pair_s]]] \
            npn_s  [dict create rc 0\n rules [rulereport_t::text $small]]]
        rulereport_t::check $dir $order
        list [lindex [rulereport_t::row $dir pair_s] end] [lindex [rulereport_t::row $dir npn_s] end]
    } -result {{1.780 (M1.e)} {0.110 (M2.e)}}
}

# M1.e against M1.f on one layer: the smaller space, not the smaller margin
foreach {case e f space least} {
    e-less {1.000 0.220 0.780} {1.500 0.600 0.900} 1.000 {0.780 (M1.e)}
    f-less {2.000 0.220 1.780} {1.500 0.600 0.900} 1.500 {0.900 (M1.f)}
} {
    test rulereport-layer-$case "of two Metal1 spaces the smaller is given ($case)" -body {
        set lines [rulereport_t::with [rulereport_t::lines pair_s] M1.e "$e pass at 0.400 0.140"]
        set lines [rulereport_t::with $lines M1.f "$f pass at 0.400 0.140"]
        set dir [rulereport_t::folder pair_s [dict create rc 0\n rules [rulereport_t::text $lines]]]
        rulereport_t::check $dir pair_s
        set row [rulereport_t::row $dir pair_s]
        list [lindex $row 2] [lindex $row end]
    } -result [list $space $least]
}

test rulereport-no-wide "a cell with no wide line is named under the table" -body {
    set lines [rulereport_t::with [rulereport_t::lines pair_s] M1.e {- 0.220 - n/a no Metal1 line wider than 0.3 um}]
    set lines [rulereport_t::with $lines M2.e {- 0.240 - n/a no Metal2 line wider than 0.39 um}]
    set dir [rulereport_t::folder pair_s [dict create rc 0\n rules [rulereport_t::text $lines]]]
    lassign [rulereport_t::check $dir pair_s] status out
    list $status [lindex $out 0] [lrange [rulereport_t::row $dir pair_s] 2 end] \
        [string match "*No layer of pair_s holds a wide line. LU.b applies to every cell.*" [rulereport_t::flat $dir]]
} -result {0 {pair_s rules: pass, LU.b 4.050 um (margin 15.950), no wide line} {{no wide line} {no wide line} {no wide line} {no wide line} {no wide line} {no wide line} -} 1}

# ---- Files and exit status -------------------------------------------------

test rulereport-no-cells "a run of no cells fails" -body {
    rulereport_t::check [rulereport_t::folder] {}
} -result {1 {{rules: no cells to judge}}}

test rulereport-rules-missing "a missing .rules file fails, and no table is written" -body {
    set dir [rulereport_t::folder pair_s {rc 0}]
    lassign [rulereport_t::check $dir pair_s] status out
    list $status $out [rulereport_t::table $dir]
} -match glob -result {1 {{pair_s rules: no verdict, */pair_s.rules is missing} {rules: 1 cells, 1 failed: pair_s}} {}}

test rulereport-rc-missing "a missing .rc file fails" -body {
    set dir [rulereport_t::folder pair_s [dict create rules [rulereport_t::text [rulereport_t::lines pair_s]]]]
    rulereport_t::check $dir pair_s
} -match glob -result {1 {{pair_s rules: no verdict, */pair_s.rc is missing} *}}

test rulereport-rc-other "an exit status other than 0, 1 or 2 fails" -body {
    rulereport_t::judge [rulereport_t::lines pair_s] 137
} -match glob -result {1 {pair_s rules: no verdict, */pair_s.rc holds '137', not the exit status 0, 1 or 2} *}

test rulereport-rc-2 "a run that could not measure fails with its error line" -body {
    set dir [rulereport_t::folder pair_s {rc 2 rules "rules.py: pair_s: error: no GDS build/gds/pair_s.gds\n"}]
    rulereport_t::check $dir pair_s
} -result {1 {{pair_s rules: no verdict, rules.py could not measure (exit 2): rules.py: pair_s: error: no GDS build/gds/pair_s.gds} {rules: 1 cells, 1 failed: pair_s}}}

test rulereport-rules-empty "an empty .rules file fails" -body {
    rulereport_t::judge {} 0
} -match glob -result {1 {pair_s rules: no verdict, */pair_s.rules is empty} *}

test rulereport-garbled "a garbled line (a Python traceback) fails" -body {
    rulereport_t::judge [linsert [rulereport_t::lines pair_s] 0 {Traceback (most recent call last):}] 0
} -match glob -result {1 {pair_s rules: no verdict, */pair_s.rules line 1 has 5 fields, not 7 or more: 'Traceback (most recent call last):'} *}

test rulereport-rc-0-fail "exit status 0 over a failing line fails" -body {
    rulereport_t::judge [rulereport_t::with [rulereport_t::lines pair_s] M1.e {0.200 0.220 -0.020 fail at 0.400 0.140}] 0
} -result {1 {pair_s rules: no verdict, rules.py exited 0, but its line for M1.e fails} {rules: 1 cells, 1 failed: pair_s}}

test rulereport-rc-1-pass "exit status 1 over passing lines fails" -body {
    rulereport_t::judge [rulereport_t::lines pair_s] 1
} -result {1 {pair_s rules: no verdict, rules.py exited 1, but none of its lines fails} {rules: 1 cells, 1 failed: pair_s}}

test rulereport-one-unread "one unread cell fails the run, the others keep their lines, and no table is written" -body {
    set dir [rulereport_t::folder \
        pair_s [dict create rc 0\n rules [rulereport_t::text [rulereport_t::lines pair_s]]] \
        npn_s  {rc 2 rules "rules.py: npn_s: error: no GDS build/gds/npn_s.gds\n"}]
    hxt::spit [file join $dir rules.md] "an earlier table\n"
    lassign [rulereport_t::check $dir {pair_s npn_s}] status out
    list $status [lindex $out 0] [lindex $out end] [file exists [file join $dir rules.md]]
} -result {1 {pair_s rules: pass, LU.b 4.050 um (margin 15.950), least wide-line margin 1.780 um (M1.e)} {rules: 2 cells, 1 failed: npn_s} 0}

# ---- Lines that do not parse -----------------------------------------------

# Each case edits the passing lines of pair_s, and the message must name it.
foreach {case edit message} {
    field-count   {with M1.e {2.000 0.220 1.780 pass}}
                  {line 2 has 6 fields, not 7 or more: 'pair_s M1.e 2.000 0.220 1.780 pass'}
    cell-name     {lreplace $l 3 3 {pair_m M2.e 3.330 0.240 3.090 pass at 7.050 1.085}}
                  {line 4 names the cell pair_m, not pair_s}
    out-of-order  {lreplace $l 1 2 [lindex $l 2] [lindex $l 1]}
                  {line 2 holds M1.f where M1.e belongs (a rule missing or out of order)}
    missing       {lreplace $l 6 6}
                  {line 7 holds M4.e where M3.f belongs (a rule missing or out of order)}
    missing-last  {lrange $l 0 end-1}
                  {has 11 lines and no line for TM2.bR}
    doubled       {linsert $l 2 [lindex $l 1]}
                  {line 3 gives M1.e a second time, where M1.f belongs}
    after-last    {linsert $l end [lindex $l end]}
                  {line 13 (TM2.bR) follows TM2.bR, the last rule}
    figure        {with M1.e {2.0 0.220 1.780 pass at 0.400 0.140}}
                  {line 2 (M1.e): the figure '2.0' is no number with three decimals}
    limit         {with M1.e {2.000 wide 1.780 pass at 0.400 0.140}}
                  {line 2 (M1.e): the limit 'wide' is no positive number}
    margin        {with M1.e {2.000 0.220 big pass at 0.400 0.140}}
                  {line 2 (M1.e): the margin 'big' is no number with three decimals}
    margin-dash   {with M1.e {2.000 0.220 - pass at 0.400 0.140}}
                  {line 2 (M1.e): the figure '2.000' and the margin '-' must both be numbers or both '-'}
    verdict       {with M1.e {2.000 0.220 1.780 ok at 0.400 0.140}}
                  {line 2 (M1.e): the verdict 'ok' is not pass, fail or n/a}
    pass-no-at    {with M1.e {2.000 0.220 1.780 pass near 0.400 0.140}}
                  {line 2 (M1.e): a pass with a figure but 'near 0.400 0.140' for its place, not 'at X Y'}
    fail-no-at    {with M1.e {0.200 0.220 -0.020 fail at 0.400}}
                  {line 2 (M1.e): a fail with a figure but 'at 0.400' for its place, not 'at X Y'}
    na-figure     {with M1.e {2.000 0.220 1.780 n/a at 0.400 0.140}}
                  {line 2 (M1.e): an n/a with the figure 2.000}
    pass-no-figure {with M1.e {- 0.220 - pass no space}}
                  {line 2 (M1.e): a pass with no figure}
    na-reason     {with M1.e {- 0.220 - n/a nothing to see}}
                  {line 2 (M1.e): an n/a for an unknown reason 'nothing to see'}
    na-layer      {with M1.f {- 0.600 - n/a no Metal2 line wider than 10 um}}
                  {line 3 (M1.f): the reason names Metal2, not Metal1}
    margin-wide   {with M1.e {2.000 0.220 1.782 pass at 0.400 0.140}}
                  {line 2 (M1.e): the margin 1.782 disagrees with the figure 2.000 and the limit 0.220 (1.780)}
    margin-lu     {with LU.b {4.050 20.000 -15.950 pass at 7.050 0.140}}
                  {line 1 (LU.b): the margin -15.950 disagrees with the figure 4.050 and the limit 20.000 (15.950)}
    fail-margin   {with M1.e {2.000 0.220 1.780 fail at 0.400 0.140}}
                  {line 2 (M1.e): a fail with the margin 1.780}
    fail-zero     {with M1.e {0.220 0.220 0.000 fail at 0.400 0.140}}
                  {line 2 (M1.e): a fail with the margin 0.000}
    pass-negative {with M1.e {0.219 0.220 -0.001 pass at 0.400 0.140}}
                  {line 2 (M1.e): a pass with the margin -0.001}
} {
    test rulereport-parse-$case "a line that does not parse ($case) fails with its message" -body {
        set l [rulereport_t::lines pair_s]
        if {[lindex $edit 0] eq "with"} {
            set l [rulereport_t::with $l {*}[lrange $edit 1 end]]
        } else {
            set l [eval $edit]
        }
        # A fail line comes with its exit status, so only the parse is wrong
        set rc [expr {[string match "* fail *" [join $l \n]] ? 1 : 0}]
        lassign [rulereport_t::judge $l $rc] status line summary
        list $status [string match "pair_s rules: no verdict, */pair_s.rules $message" $line] $summary
    } -result {1 1 {rules: 1 cells, 1 failed: pair_s}}
}

test rulereport-margin-slack "a margin 0.001 off figure and limit still reads" -body {
    lindex [rulereport_t::judge [rulereport_t::with [rulereport_t::lines pair_s] M1.e {2.000 0.220 1.781 pass at 0.400 0.140}] 0] 0
} -result 0

# ---- Entry -----------------------------------------------------------------

test rulereport-entry "the script exits 1 without cells and follows the verdict otherwise" -body {
    set script [file join $hxt::root checks rules.tcl]
    set dir [rulereport_t::fixture_copy]
    lassign [hxt::run {} tclsh $script] s0 o0
    lassign [hxt::run {} tclsh $script $dir "r 1"] s1 o1
    lassign [hxt::run {} tclsh $script $dir "r 1" pair_s npn_s] s2 o2
    lassign [hxt::run {} tclsh $script $dir "r 1" pair_s npn_q] s3 o3
    list $s0 [string match "rules: crashed: usage:*" $o0] $s1 [lindex [split $o1 \n] 0] \
        $s2 [lindex [split $o2 \n] end] $s3 [string match "*\nrules: 2 cells, 1 failed: npn_q\n*" $o3]
} -result {1 1 1 {rules: no cells to judge} 0 {rules: 2 cells, 0 failed} 1 1}

file delete -force $rulereport_t::tmp
cleanupTests
