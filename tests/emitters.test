# ============================================================================
# emitters.test
# npn emitter-centroid reader against moved units, faults and a hand count
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
source [file join $hxt::root checks emitters.tcl]
source [file join $hxt::root tests cases emitters shift.tcl]

namespace eval emt {
    variable tmp [hxt::scratch emitters]
    variable build [file join $tmp build]
    file mkdir [file join $build gds]
    variable built [file join $hxt::root build gds]
    variable kitrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # Magic's internal units a um for the kit's GDS (5 nm), used by the
    # cases that need no Magic
    variable upm 200

    # Metal layers of the hand-drawn types
    variable metals {metal1 metal1 via1 {metal1 metal2} metal2 metal2}

    # Listed parameters of a one-emitter array
    variable params {nx 1 tap_w 0.6}
}

# ---- Helpers ---------------------------------------------------------------

proc emt::geometry {nx} {
    set path [file join $hxt::root build npn npn13G2_Nx$nx.geom]
    return [hx::npn::geometry $path [hxt::slurp $path]]
}

# Unit pitch {px py}, the Activ width and height of the PCell
proc emt::pitch {nx} {
    lassign [dict get [geometry $nx] activ] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Hand centroids {x y} of E1 and E8 and the offset, from the placement: the
# unit of column i, row j at (i px, j py) plus its move {i j dx dy} if any,
# and the PCell's emitter centres on top
proc emt::hand {nx {moves {}}} {
    lassign [pitch $nx] px py
    set ex 0.0
    set ey 0.0
    set boxes [dict get [geometry $nx] emitters]
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        set ex [expr {$ex + ($x0 + $x1) / 2.0 / [llength $boxes]}]
        set ey [expr {$ey + ($y0 + $y1) / 2.0 / [llength $boxes]}]
    }
    set sums [dict create E1 {0 0.0 0.0} E8 {0 0.0 0.0}]
    for {set j 0} {$j < 5} {incr j} {
        for {set i 0} {$i < 5} {incr i} {
            if {$i == 2 && $j == 2} {
                set net E1
            } elseif {abs($i - 2) <= 1 && abs($j - 2) <= 1} {
                set net E8
            } else {
                continue
            }
            set x [expr {$i * $px + $ex}]
            set y [expr {$j * $py + $ey}]
            foreach m $moves {
                lassign $m mi mj dx dy
                if {$mi == $i && $mj == $j} { set x [expr {$x + $dx}]; set y [expr {$y + $dy}] }
            }
            lassign [dict get $sums $net] n sx sy
            dict set sums $net [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
        }
    }
    set out [dict create]
    dict for {net s} $sums {
        lassign $s n sx sy
        dict set out $net [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    lassign [dict get $out E1] x1 y1
    lassign [dict get $out E8] x8 y8
    dict set out offset [list [expr {$x1 - $x8}] [expr {$y1 - $y8}]]
    return $out
}

# What of the reader's figures differs from the hand figures by more than
# 1 nm
proc emt::compare {figures hand} {
    set bad {}
    foreach key {E1 E8 offset} {
        set got [dict get $figures $key]
        if {$key ne "offset"} { set got [lrange $got 1 2] }
        foreach axis {x y} g $got h [dict get $hand $key] {
            if {abs($g - $h) > 0.001} { lappend bad "$key $axis" }
        }
    }
    return $bad
}

proc emt::near {a b} {
    return [expr {abs($a - $b) <= 0.001}]
}

proc emt::check {cell {nx 1}} {
    variable build
    variable tmp
    return [emitters::cell $cell [file join $build gds $cell.gds] [file join $tmp flat] $nx]
}

# A copy of the built npn_s as cell name, moved and dropped as
# emitcase::write takes them, read by the check
proc emt::moved {name moves {drops {}}} {
    variable built
    variable build
    emitcase::write [file join $built npn_s.gds] npn_s [file join $build gds $name.gds] $name \
        [pitch 1] $moves $drops
    return [check $name]
}

# The reader's offset {ok dx dy}, dx and dy set to 1 where they are within
# 1 nm of the values given
proc emt::offset {result dx dy} {
    lassign $result ok lines figures
    if {!$ok} { return $lines }
    lassign [dict get $figures offset] x y
    return [list $ok [near $x $dx] [near $y $dy]]
}

proc emt::copy {from cell} {
    variable build
    file copy -force $from [file join $build gds $cell.gds]
}

# Windows and nets of a 5 x 5 array of one-emitter units on a pitch of
# 1260 x 1342 units, with {i j dx dy} moves in units
proc emt::array {{moves {}}} {
    set windows {}
    set nets {}
    for {set j 0} {$j < 5} {incr j} {
        for {set i 0} {$i < 5} {incr i} {
            set x [expr {$i * 1260}]
            set y [expr {$j * 1342}]
            foreach m $moves {
                lassign $m mi mj dx dy
                if {$mi == $i && $mj == $j} { incr x $dx; incr y $dy }
            }
            lappend windows [list [expr {$x - 7}] [expr {$y - 90}] [expr {$x + 7}] [expr {$y + 90}]]
            if {$i == 2 && $j == 2} {
                lappend nets E1
            } elseif {abs($i - 2) <= 1 && abs($j - 2) <= 1} {
                lappend nets E8
            } else {
                lappend nets VSUB
            }
        }
    }
    return [list $windows $nets]
}

proc emt::whole {cells} {
    variable tmp
    variable build
    variable kitrc
    set list [hxt::cell_list [file join $tmp list.tcl] $cells]
    lassign [hxt::run [list HX_LIST $list HX_BUILD $build] \
        magic -dnull -noconsole -rcfile $kitrc [file join $hxt::root checks emitters.tcl]] status out
    set lines [lsearch -all -inline -regexp [split $out \n] {^(em_|npn_|emitters: )}]
    return [list $status $lines [file exists [file join $build emitters npn_cc_centroids.md]]]
}

# ---- Labels ----------------------------------------------------------------

test emitters-labels-fields "labels give name, type and box scaled by magscale, and port lines are passed over" -body {
    emitters::read_labels flat.mag [join {
        magic
        "tech ihp-sg13g2"
        "magscale 1 2"
        "<< metal1 >>"
        "rect 0 0 10 10"
        "<< labels >>"
        "flabel metal3 s -788 2938 -788 2938 0 FreeSans 400 0 0 0 C1"
        "port 1 nsew signal bidirectional"
        "rlabel metal1 2 4 6 8 0 VSUB"
        "flabel comment -395 -509 -395 -509 2 FreeSans 700 90 0 0 npn13G2_Nx1_0.Ae=1*1*0.07*0.90"
        "<< end >>"
    } \n] 4
} -result {{C1 metal3 -1576 5876 -1576 5876} {VSUB metal1 4 8 12 16} {npn13G2_Nx1_0.Ae=1*1*0.07*0.90 comment -790 -1018 -790 -1018}}

test emitters-labels-garbled "a labels line that is no label fails with its line number" -body {
    emitters::read_labels flat.mag "magic\n<< labels >>\nflabel metal3 s 1 2 E1\n" 2
} -returnCodes error -result {flat.mag line 3: 'flabel metal3 s 1 2 E1' in section labels is not a label}

# ---- Connectivity ----------------------------------------------------------

test emitters-touching-kinds "rects that overlap or share an edge touch, rects meeting at a corner or apart do not" -body {
    emitters::touching {{0 0 10 10} {10 0 20 10} {20 10 30 20} {5 5 8 30} {40 0 50 10}}
} -result {{0 3} {0 1}}

test emitters-touching-order "the pairs do not depend on the order of the rects" -body {
    lsort -unique [lmap p [emitters::touching {{40 0 50 10} {5 5 8 30} {20 10 30 20} {10 0 20 10} {0 0 10 10}}] {
        lsort -integer $p
    }]
} -result {{1 4} {3 4}}

test emitters-windows-merge "abutting gec rects make one window, windows sorted bottom up, then left to right" -body {
    emitters::windows {{1253 1252 1267 1432} {-7 0 7 90} {-7 -90 7 0} {1253 -90 1267 90}} 200
} -result {{-7 -90 7 90} {1253 -90 1267 90} {1253 1252 1267 1432}}

test emitters-windows-shape "gec rects that touch but make no rectangle fail" -body {
    emitters::windows {{0 0 14 180} {14 0 28 90}} 200
} -returnCodes error -result {emitter window near (0.000, 0.000) um is no rectangle}

# Window 1 reaches E8 through Metal1, a Via1 and Metal2. Window 2's Metal1
# meets E1's at a corner only, and window 3 has no Metal1.
test emitters-nets-walk "a window takes the labels of the metal over it, through vias, and not across a corner" -body {
    emitters::window_nets {{0 0 14 180} {400 0 414 180} {800 0 814 180}} \
        {metal1 {{-20 -20 34 200} {380 -20 434 180} {434 180 600 300}} via1 {{-20 150 34 200}} metal2 {{-40 100 60 500}}} \
        $emt::metals {{E8 metal2 50 480 50 480} {E1 metal1 600 300 600 300} {C1 comment 0 0 0 0}}
} -result {E8 {} {}}

test emitters-nets-plane "a label lies on its own layer only, so a Metal2 label over Metal1 names nothing" -body {
    emitters::window_nets {{0 0 14 180}} {metal1 {{-20 -20 34 200}}} $emt::metals {{E8 metal2 0 0 0 0}}
} -result {{}}

test emitters-nets-shorted "two labels on one net are both given, in either order" -body {
    set paint {metal1 {{-20 -20 34 200}}}
    list [emitters::window_nets {{0 0 14 180}} $paint $emt::metals {{E8 metal1 0 0 0 0} {E1 metal1 1 1 1 1}}] \
         [emitters::window_nets {{0 0 14 180}} $paint $emt::metals {{E1 metal1 1 1 1 1} {E8 metal1 0 0 0 0}}]
} -result {{{E1 E8}} {{E1 E8}}}

# ---- Faults ----------------------------------------------------------------

test emitters-faults-none "a layout without windows fails" -body {
    emitters::faults {} {} $emt::upm 1
} -result {{no emitter window (EmWind, GDS 33/0) in the layout}}

test emitters-faults-good "the 5 x 5 array of one-emitter units has no fault" -body {
    emitters::faults {*}[emt::array] $emt::upm 1
} -result {}

test emitters-faults-size "a window one unit (5 nm) wider or taller than 0.07 x 0.9 um fails" -body {
    lassign [emt::array] windows nets
    set wide $windows
    lset wide 0 2 8
    set tall $windows
    lset tall 0 3 91
    list [emitters::faults $wide $nets $emt::upm 1] [emitters::faults $tall $nets $emt::upm 1] \
         [emitters::faults $windows $nets $emt::upm 1]
} -match glob -result {{{1 emitter window not 0.07 x 0.9 um, the first at (0.00?, 0.000) um being 0.075 x 0.900 um}} {{1 emitter window not 0.07 x 0.9 um, the first at (0.000, 0.00?) um being 0.070 x 0.905 um}} {}}

test emitters-faults-nets "windows on no labelled net, on another net or on two nets fail, grouped by their labels" -body {
    lassign [emt::array] windows nets
    lset nets 6 {}
    lset nets 7 {}
    lset nets 8 C8
    lset nets 12 {E1 E8}
    emitters::faults $windows $nets $emt::upm 1
} -result {{2 emitter windows on no labelled net, the first at (6.300, 6.710) um} {1 emitter window on net C8, the first at (18.900, 6.710) um} {1 emitter window on nets E1, E8, the first at (12.600, 13.420) um}}

test emitters-faults-counts "one window more or fewer on E8 or VSUB, or another nx, fails" -body {
    lassign [emt::array] windows nets
    set fewer $nets
    lset fewer 6 VSUB
    set more $nets
    lset more 0 E8
    list [emitters::faults $windows $fewer $emt::upm 1] [emitters::faults $windows $more $emt::upm 1] \
         [emitters::faults $windows $nets $emt::upm 2]
} -result {{{emitter counts E1 1, E8 7, VSUB 17 do not fit one Q1 unit, eight Q8 units and sixteen dummies of nx 1 (1, 8, 16 wanted)}} {{emitter counts E1 1, E8 9, VSUB 15 do not fit one Q1 unit, eight Q8 units and sixteen dummies of nx 1 (1, 8, 16 wanted)}} {{emitter counts E1 1, E8 8, VSUB 16 do not fit one Q1 unit, eight Q8 units and sixteen dummies of nx 2 (2, 16, 32 wanted)}}}

# ---- Centroid arithmetic ---------------------------------------------------

test emitters-measure-centre "the symmetric array's centroids lie on the centre unit and the offset is 0" -body {
    set fig [emitters::measure {*}[emt::array] $emt::upm 1]
    list [dict get $fig E1] [dict get $fig E8] [dict get $fig VSUB] [dict get $fig offset]
} -result {{1 12.6 13.42} {8 12.6 13.42} {16 12.6 13.42} {0.0 0.0}}

# 40 units are 0.2 um, so Q8's centroid moves by 0.025 um and Q1 - Q8 by
# -0.025 um.
test emitters-measure-sense "a Q8 unit moved by +0.2 um, right or left of Q1, gives Q1 - Q8 = -0.025 um on that axis only" -body {
    lmap moves {{{3 2 40 0}} {{1 2 40 0}} {{2 3 0 40}} {{2 1 0 40}}} {
        lassign [dict get [emitters::measure {*}[emt::array $moves] $emt::upm 1] offset] dx dy
        list [format %.4f $dx] [format %.4f $dy]
    }
} -result {{-0.0250 0.0000} {-0.0250 0.0000} {0.0000 -0.0250} {0.0000 -0.0250}}

test emitters-measure-unequal "unequal moves of the units left and right of Q1 sum, in either order" -body {
    lmap moves {{{1 2 20 0} {3 2 40 0}} {{1 2 40 0} {3 2 20 0}}} {
        format %.4f [lindex [dict get [emitters::measure {*}[emt::array $moves] $emt::upm 1] offset] 0]
    }
} -result {-0.0375 -0.0375}

test emitters-judge-line "the check line gives nx, the counts and the offset to 3 decimals" -body {
    emitters::judge em_hand {*}[emt::array {{3 2 40 0}}] $emt::upm 1
} -match glob -result {1 {{em_hand: nx 1, 25 emitter windows (E1 1, E8 8, VSUB 16), offset Q1 - Q8 (-0.025, 0.000) um}} *}

test emitters-report-table "the report starts with the generated line and tables each cell" -body {
    set fig [emitters::measure {*}[emt::array {{3 2 40 0}}] $emt::upm 1]
    set lines [split [emitters::report_text [dict create em_hand $fig]] \n]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines {|*}]
} -result {{Generated by `make emitters` (checks/emitters.tcl) from build/gds, copied here by `make reports`; do not edit.} {{| device | net | units | emitters | x (um) | y (um) |} |---|---|---:|---:|---:|---:| {| Q1 | E1 | 1 | 1 | 12.600 | 13.420 |} {| Q8 | E8 | 8 | 8 | 12.625 | 13.420 |} {| dummies | VSUB | 16 | 16 | 12.600 | 13.420 |} {| Q1 - Q8 | | | | -0.025 | 0.000 |}}}

# ---- Hand count ------------------------------------------------------------

test emitters-hand-npn_s "the built npn_s reads as the hand calculation from its placement, within 1 nm" -body {
    lassign [emitters::cell npn_s [file join $emt::built npn_s.gds] [file join $emt::tmp flat] 1] ok lines figures
    set hand [emt::hand 1]
    lassign [emt::pitch 1] px py
    set near {}
    foreach key {E1 E8} {
        foreach h [dict get $hand $key] w [list [expr {2 * $px}] [expr {2 * $py}]] { lappend near [emt::near $h $w] }
    }
    list $ok [emt::compare $figures $hand] $near
} -result {1 {} {1 1 1 1}}

test emitters-hand-npn_m-npn_l "the built npn_m and npn_l read as the hand calculation, emitters of each unit included" -body {
    lmap {cell nx} {npn_m 2 npn_l 4} {
        lassign [emitters::cell $cell [file join $emt::built $cell.gds] [file join $emt::tmp flat] $nx] ok lines figures
        list $ok [emt::compare $figures [emt::hand $nx]]
    }
} -result {{1 {}} {1 {}}}

test emitters-hand-tight "the comparison catches a unit moved by 0.2 um" -body {
    set figures [lindex [emt::moved em_tight {{3 2 0.2 0}}] 2]
    list [emt::compare $figures [emt::hand 1]] [emt::compare $figures [emt::hand 1 {{3 2 0.2 0}}]]
} -result {{{E8 x} {offset x}} {}}

# ---- Moved units -----------------------------------------------------------

test emitters-moved-right "a Q8 unit right of Q1 moved by +0.2 um in x gives Q1 - Q8 = -0.025 um in x, 0 in y" -body {
    emt::offset [emt::moved em_right {{3 2 0.2 0}}] -0.025 0
} -result {1 1 1}

test emitters-moved-left "a Q8 unit left of Q1 moved by +0.2 um in x gives the same -0.025 um" -body {
    emt::offset [emt::moved em_left {{1 2 0.2 0}}] -0.025 0
} -result {1 1 1}

test emitters-moved-up "a Q8 unit above Q1 moved by +0.2 um in y gives Q1 - Q8 = -0.025 um in y, 0 in x" -body {
    emt::offset [emt::moved em_up {{2 3 0 0.2}}] 0 -0.025
} -result {1 1 1}

test emitters-moved-unequal "unequal moves left and right of Q1, in both orders, give -(0.1 + 0.2) / 8 um" -body {
    list [emt::offset [emt::moved em_lr {{1 2 0.1 0} {3 2 0.2 0}}] -0.0375 0] \
         [emt::offset [emt::moved em_rl {{1 2 0.2 0} {3 2 0.1 0}}] -0.0375 0]
} -result {{1 1 1} {1 1 1}}

# ---- Layout faults ---------------------------------------------------------

test emitters-gds-missing "a missing GDS fails with a line naming the cell" -body {
    emt::check em_nogds
} -match glob -result {0 {{em_nogds: no GDS */gds/em_nogds.gds (is the cell built?)}} {}}

test emitters-gds-truncated "a GDS cut in half fails with a line naming the cell" -body {
    set f [open [file join $emt::built npn_s.gds] rb]
    set data [read $f]
    close $f
    set f [open [file join $emt::build gds em_cut.gds] wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $f
    emt::check em_cut
} -match glob -result {0 {{em_cut: GDS * ends * before ENDLIB}} {}}

test emitters-gds-other-cell "a GDS without the cell fails with a line naming the cell" -body {
    emt::copy [file join $emt::built npn_s.gds] em_other
    emt::check em_other
} -match glob -result {0 {{em_other: GDS * has no cell em_other (it has: npn13G2_Nx1, npn_s)}} {}}

test emitters-gds-no-window "a cell without emitter windows fails" -body {
    emitcase::write [file join $emt::built pair_s.gds] pair_s [file join $emt::build gds em_pair.gds] em_pair {1 1} {} {}
    emt::check em_pair
} -result {0 {{em_pair: no emitter window (EmWind, GDS 33/0) in the layout}} {}}

# A unit moved 1.5 um right leaves the array's Via2 off its Metal2 plate.
test emitters-layout-unlabelled "a Q8 unit whose emitter is off its via is a window on no labelled net" -body {
    emt::moved em_float {{1 1 1.5 0}}
} -result {0 {{em_float: 1 emitter window on no labelled net, the first at (7.800, 6.710) um}} {}}

# A unit moved 1 um up puts its Metal2 plate on the collector and VSUB
# tracks of its row while the upper Via2 of its emitter stub still lands on
# it, which joins E8's and VSUB's windows to C8.
test emitters-layout-other-net "a Q8 unit whose emitter plate lies on the collector tracks is a window on another net" -body {
    emt::moved em_short {{1 1 0 1}}
} -result {0 {{em_short: 24 emitter windows on nets C8, E8, VSUB, the first at (0.000, 0.000) um}} {}}

test emitters-layout-count "an array with one Q8 unit dropped fails on its counts" -body {
    emt::moved em_drop {} {{1 1}}
} -result {0 {{em_drop: emitter counts E1 1, E8 7, VSUB 16 do not fit one Q1 unit, eight Q8 units and sixteen dummies of nx 1 (1, 8, 16 wanted)}} {}}

test emitters-layout-nx "npn_s read as nx 2 fails on its counts" -body {
    emt::copy [file join $emt::built npn_s.gds] npn_s
    emt::check npn_s 2
} -result {0 {{npn_s: emitter counts E1 1, E8 8, VSUB 16 do not fit one Q1 unit, eight Q8 units and sixteen dummies of nx 2 (2, 16, 32 wanted)}} {}}

test emitters-crash "an error while reading, here a flat copy folder that is a file, fails with a line naming the cell" -body {
    emt::copy [file join $emt::built npn_s.gds] npn_s
    hxt::spit [file join $emt::tmp blocked] "a file\n"
    emitters::cell npn_s [file join $emt::build gds npn_s.gds] [file join $emt::tmp blocked] 1
} -match glob -result {0 {{npn_s: *blocked*}} {}}

# ---- Whole check -----------------------------------------------------------

test emitters-whole-good "the check over a built array exits 0 and writes the report" -body {
    emt::copy [file join $emt::built npn_s.gds] npn_s
    lassign [emt::whole [list [list npn_s hx::npn_cc $emt::params]]] status lines written
    set text [hxt::slurp [file join $emt::build emitters npn_cc_centroids.md]]
    list $status $lines $written [lindex [split $text \n] 0]
} -match glob -result {0 {{npn_s: nx 1, 25 emitter windows (E1 1, E8 8, VSUB 16), offset Q1 - Q8 (0.000, 0.000) um} {emitters: 1 arrays, 0 failed *}} 1 {Generated by `make emitters` (checks/emitters.tcl) from build/gds, copied here by `make reports`; do not edit.}}

test emitters-whole-unbuilt "a listed array with no GDS exits 1, is named and leaves no report" -body {
    emt::copy [file join $emt::built npn_s.gds] npn_s
    emt::whole [list [list npn_s hx::npn_cc $emt::params] [list em_never_built hx::npn_cc $emt::params]]
} -match glob -result {1 {{npn_s: *} {em_never_built: no GDS * (is the cell built?)} {emitters: 2 arrays, 1 failed *}} 0}

test emitters-whole-no-array "a cell list with no npn array exits 1" -body {
    emt::whole [list [list ring_sub_s hx::ring {kind sub}]]
} -match glob -result {1 {{emitters: cell list * lists no hx::npn_cc cell}} 0}

test emitters-whole-no-nx "an array listed without nx exits 1 and is named" -body {
    emt::whole [list [list em_bare hx::npn_cc {tap_w 0.6}]]
} -match glob -result {1 {{em_bare: listed without nx} {emitters: 1 arrays, 1 failed *}} 0}

file delete -force $emt::tmp
cleanupTests
