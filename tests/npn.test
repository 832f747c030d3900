# ============================================================================
# npn.test
# npn13G2 array: limits, PCell files, netlist, ring and script
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval npn_t {
    variable tmp     [hxt::scratch npn]
    variable list    [file join $tmp cells.tcl]
    variable build   [file join $tmp build]
    variable pcells  [file join $hxt::root build npn]
    variable script  [file join $hxt::root klayout npn13g2.py]
    variable klayout [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    variable signals {C1 B1 E1 C8 B8 E8}

    # The two cells built here, at the ends of nx and tap_w. The netlist and
    # ring cases read what they wrote.
    variable built [dict create \
        nx1  {nx 1  tap_w 0.32} \
        nx10 {nx 10 tap_w 5} ]
}

# ---- Helpers ---------------------------------------------------------------

# Runs script with HX_NPN set to dir and puts the caller's value back
proc npn_t::with_pcells {dir script} {
    set had [info exists ::env(HX_NPN)]
    if {$had} { set was $::env(HX_NPN) }
    set ::env(HX_NPN) $dir
    catch {uplevel 1 $script} out opts
    if {$had} { set ::env(HX_NPN) $was } else { unset ::env(HX_NPN) }
    return -options $opts $out
}

# Builds cell name alone into the scratch build folder with the PCell files
# of dir. Returns {message files drawn}: the error text (or "accepted"),
# the files the build left and whether Magic now holds a cell of that name.
proc npn_t::attempt {name values dir} {
    variable list
    variable build
    file delete -force $build
    hxt::cell_list $list [list [list $name hx::npn_cc $values]]
    with_pcells $dir {
        set refused [catch {hx::build::cell $name $list $build} msg]
    }
    if {!$refused} { set msg accepted }
    set left [expr {[file exists $build] ? [hxt::files $build] : {}}]
    return [list $msg $left [expr {$name in [cellname list allcells]}]]
}

# Problems of a refusal: a message not matching the glob, files left, a cell
# drawn
proc npn_t::refused {name values dir pattern} {
    lassign [attempt $name $values $dir] msg left drawn
    set problems {}
    if {![string match $pattern $msg]} { lappend problems "message: $msg" }
    if {[llength $left]} { lappend problems "left behind: $left" }
    if {$drawn} { lappend problems "cell $name drawn in Magic" }
    return $problems
}

# A PCell folder of the files given as {name source}, the source being a
# file to copy, or {text TEXT} or {head PATH BYTES} (the first BYTES of PATH)
proc npn_t::pcell_folder {case files} {
    variable tmp
    set dir [file join $tmp pcells $case]
    file delete -force $dir
    file mkdir $dir
    foreach {name source} $files {
        set path [file join $dir $name]
        switch -- [lindex $source 0] {
            text { hxt::spit $path [lindex $source 1] }
            head {
                lassign $source - from bytes
                set f [open $from rb]
                set data [read $f $bytes]
                close $f
                set f [open $path wb]
                puts -nonewline $f $data
                close $f
            }
            default { file copy $source $path }
        }
    }
    return $dir
}

# Geometry of a PCell file in build/npn
proc npn_t::pcell_geometry {nx} {
    variable pcells
    set path [file join $pcells npn13G2_Nx$nx.geom]
    return [hx::npn::geometry $path [hxt::slurp $path]]
}

proc npn_t::nm {um} {
    return [expr {round($um * 1000)}]
}

# a inside b, both boxes in nm
proc npn_t::inside {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 >= $bx0 && $ay0 >= $by0 && $ax1 <= $bx1 && $ay1 <= $by1}]
}

# Box in nm of the paint that Magic's select net joins to the label of net
# in cell, as this Magic holds the cell after its build. The PCell subcells
# are not part of it.
proc npn_t::net_box {cell net} {
    set step [expr {round([hx::rule grid] * 1000)}]
    load $cell
    select top cell
    set was [units]
    units internal
    select clear

    # findlabel leaves the box where it was when no label matches
    box values 3999990i 3999990i 3999991i 3999991i
    findlabel $net
    set found [expr {[box values] ne {3999990 3999990 3999991 3999991}}]
    if {$found} {
        select net
        set bx [select bbox]
    }
    select clear
    units {*}$was
    if {!$found} { error "no label $net in $cell" }
    lassign $bx x0 y0 x1 y1
    if {!($x0 < $x1 && $y0 < $y1)} { error "select net from the label $net of $cell gave '$bx'" }
    return [lmap v $bx { expr {$v * $step} }]
}

# ---- Parameter limits ------------------------------------------------------

foreach {case values message} {
    nx-0        {nx 0   tap_w 0.32}  {hx::npn_cc: key 'nx' = '0' is out of range (an integer from 1 to 10)}
    nx-11       {nx 11  tap_w 0.32}  {hx::npn_cc: key 'nx' = '11' is out of range (an integer from 1 to 10)}
    nx-1.5      {nx 1.5 tap_w 0.32}  {hx::npn_cc: key 'nx' = '1.5' is not an integer (an integer from 1 to 10)}
    nx-010      {nx 010 tap_w 0.32}  {hx::npn_cc: key 'nx' = '010' is not an integer (an integer from 1 to 10)}
    tap_w-0.315 {nx 1   tap_w 0.315} {hx::npn_cc: key 'tap_w' = '0.315' is out of range (0.32 to 5 um, on the 5 nm grid)}
    tap_w-5.005 {nx 1   tap_w 5.005} {hx::npn_cc: key 'tap_w' = '5.005' is out of range (0.32 to 5 um, on the 5 nm grid)}
} {
    test npn-param-$case "hx::npn_cc refuses [string map {- { }} $case] with its range and writes nothing" -body {
        npn_t::attempt npnt_param_[string map {. _ - _} $case] $values $npn_t::pcells
    } -result [list $message {} 0]
}

foreach {cell values} $npn_t::built {
    test npn-build-$cell "hx::npn_cc builds $values into a GDS, both netlist forms and a rings file" -body {
        set dir [file join $npn_t::tmp $cell]
        file delete -force $dir
        set cl [hxt::cell_list [file join $npn_t::tmp $cell.tcl] [list [list npnt_$cell hx::npn_cc $values]]]
        npn_t::with_pcells $npn_t::pcells { hx::build::cell npnt_$cell $cl $dir }
        hxt::files $dir
    } -result [list gds/npnt_$cell.gds netlists/npnt_$cell.cdl netlists/npnt_$cell.spice rings/npnt_$cell.rings]
}

# ---- PCell files -----------------------------------------------------------

# Each case is a PCell folder for nx 1, the file the error must name, and
# the error's own words. A missing file must also name `make npn`.
namespace eval npn_t {
    variable gds1  [file join $pcells npn13G2_Nx1.gds]
    variable geom1 [file join $pcells npn13G2_Nx1.geom]
    variable gds2  [file join $pcells npn13G2_Nx2.gds]
    variable geom2 [file join $pcells npn13G2_Nx2.geom]
    variable pcell_cases [list \
        empty-folder {} \
            npn13G2_Nx1.gds {*no readable PCell file*`make npn`*} \
        no-geom [list npn13G2_Nx1.gds $gds1] \
            npn13G2_Nx1.geom {*no readable PCell file*`make npn`*} \
        no-gds [list npn13G2_Nx1.geom $geom1] \
            npn13G2_Nx1.gds {*no readable PCell file*`make npn`*} \
        truncated-gds [list npn13G2_Nx1.gds [list head $gds1 1000] npn13G2_Nx1.geom $geom1] \
            npn13G2_Nx1.gds {*PCell GDS unreadable*ends*before ENDLIB*} \
        empty-gds [list npn13G2_Nx1.gds {text {}} npn13G2_Nx1.geom $geom1] \
            npn13G2_Nx1.gds {*PCell GDS unreadable*ends at byte 0 before ENDLIB*} \
        garbage-gds [list npn13G2_Nx1.gds {text "npn13G2 Nx=1\n"} npn13G2_Nx1.geom $geom1] \
            npn13G2_Nx1.gds {*PCell GDS unreadable*does not start with a HEADER record*} \
        garbage-geom [list npn13G2_Nx1.gds $gds1 npn13G2_Nx1.geom [list head $gds1 200]] \
            npn13G2_Nx1.geom {*PCell geometry unreadable*} \
        empty-geom [list npn13G2_Nx1.gds $gds1 npn13G2_Nx1.geom {text {}}] \
            npn13G2_Nx1.geom {*PCell geometry unreadable*no cell line*} \
        other-cell [list npn13G2_Nx1.gds $gds2 npn13G2_Nx1.geom $geom1] \
            npn13G2_Nx1.gds {*has no cell npn13G2_Nx1 (it has: npn13G2_Nx2)*} \
        other-nx [list npn13G2_Nx1.gds $gds1 npn13G2_Nx1.geom $geom2] \
            npn13G2_Nx1.geom {*describes npn13G2_Nx2 (nx 2), not npn13G2_Nx1*} ]
}

foreach {case files named words} $npn_t::pcell_cases {
    test npn-pcell-$case "a PCell folder with $case: the build fails naming $named, and nothing is written" -body {
        set dir [npn_t::pcell_folder $case $files]
        npn_t::refused npnt_pcell_[string map {- _} $case] {nx 1 tap_w 0.6} $dir \
            "*[file join $dir $named]*"
    } -result {}
    test npn-pcell-$case-words "a PCell folder with $case: the error says what is wrong" -body {
        set dir [npn_t::pcell_folder $case $files]
        npn_t::refused npnt_pcell_[string map {- _} $case] {nx 1 tap_w 0.6} $dir $words
    } -result {}
}

test npn-pcell-no-folder {HX_NPN naming a folder that does not exist fails naming the GDS and `make npn`} -body {
    set dir [file join $npn_t::tmp pcells none]
    file delete -force $dir
    npn_t::refused npnt_pcell_none {nx 1 tap_w 0.6} $dir \
        "*no readable PCell file [file join $dir npn13G2_Nx1.gds]*`make npn`*"
} -result {}

# ---- Geometry reader -------------------------------------------------------

# A geometry text of nx 2, the numbers of build/npn/npn13G2_Nx2.geom, with a
# comment and a blank line. Line n of the text is element n - 1.
namespace eval npn_t {
    variable geom_lines {
        {# boxes in um}
        {cell npn13G2_Nx2}
        {nx 2}
        {}
        {bbox -3.350 -3.330 5.200 3.780}
        {activ -3.150 -3.130 5.000 3.580}
        {C -0.925 1.020 2.775 1.460}
        {B -0.975 -1.260 2.825 -1.020}
        {E -0.745 -0.785 2.595 0.770}
        {emitter -0.035 -0.450 0.035 0.450}
        {emitter 1.815 -0.450 1.885 0.450}
    }
}

# The good text with line n replaced by text ("-" drops it, n past the end
# appends)
proc npn_t::geom {{n 0} {text ""}} {
    variable geom_lines
    set lines $geom_lines
    if {$n > [llength $lines]} {
        lappend lines $text
    } elseif {$n > 0} {
        set lines [expr {$text eq "-" ? [lreplace $lines $n-1 $n-1] : [lreplace $lines $n-1 $n-1 $text]}]
    }
    return [join $lines \n]\n
}

test npn-geometry-good {a good text reads into its cell, nx, boxes and emitters} -body {
    set g [hx::npn::geometry t.geom [npn_t::geom]]
    lmap key {cell nx bbox activ C B E emitters} { dict get $g $key }
} -result {npn13G2_Nx2 2 {-3.350 -3.330 5.200 3.780} {-3.150 -3.130 5.000 3.580} {-0.925 1.020 2.775 1.460} {-0.975 -1.260 2.825 -1.020} {-0.745 -0.785 2.595 0.770} {{-0.035 -0.450 0.035 0.450} {1.815 -0.450 1.885 0.450}}}

test npn-geometry-file {the reader takes build/npn/npn13G2_Nx10.geom, ten emitters} -body {
    set g [npn_t::pcell_geometry 10]
    list [dict get $g cell] [dict get $g nx] [llength [dict get $g emitters]]
} -result {npn13G2_Nx10 10 10}

foreach {case n text message} {
    cell-bare      2  {cell}
                      {t.geom line 2: 'cell NAME' wanted, got 'cell'}
    cell-two       2  {cell npn13G2_Nx2 npn13G2_Nx1}
                      {t.geom line 2: 'cell NAME' wanted, got 'cell npn13G2_Nx2 npn13G2_Nx1'}
    nx-0           3  {nx 0}
                      {t.geom line 3: 'nx N' wanted, got 'nx 0'}
    nx-02          3  {nx 02}
                      {t.geom line 3: 'nx N' wanted, got 'nx 02'}
    nx-word        3  {nx two}
                      {t.geom line 3: 'nx N' wanted, got 'nx two'}
    nx-two         3  {nx 2 2}
                      {t.geom line 3: 'nx N' wanted, got 'nx 2 2'}
    unknown-key    12 {base -0.975 -1.260 2.825 -1.020}
                      {t.geom line 12: unknown key 'base'}
    key-case       7  {c -0.925 1.020 2.775 1.460}
                      {t.geom line 7: unknown key 'c'}
    bbox-twice     12 {bbox -3.350 -3.330 5.200 3.780}
                      {t.geom line 12: bbox given twice}
    C-twice        12 {C -0.925 1.020 2.775 1.460}
                      {t.geom line 12: C given twice}
    three-numbers  7  {C -0.925 1.020 2.775}
                      {t.geom line 7: C wants four numbers x0 y0 x1 y1, got 'C -0.925 1.020 2.775'}
    five-numbers   7  {C -0.925 1.020 2.775 1.460 0}
                      {t.geom line 7: C wants four numbers x0 y0 x1 y1, got 'C -0.925 1.020 2.775 1.460 0'}
    emitter-three  11 {emitter 1.815 -0.450 1.885}
                      {t.geom line 11: emitter wants four numbers x0 y0 x1 y1, got 'emitter 1.815 -0.450 1.885'}
    no-numbers     8  {B}
                      {t.geom line 8: B wants four numbers x0 y0 x1 y1, got 'B'}
    empty-x        7  {C 2.775 1.020 2.775 1.460}
                      {t.geom line 7: C box '2.775 1.020 2.775 1.460' is empty}
    empty-y        9  {E -0.745 0.770 2.595 0.770}
                      {t.geom line 9: E box '-0.745 0.770 2.595 0.770' is empty}
    reversed-x     5  {bbox 5.200 -3.330 -3.350 3.780}
                      {t.geom line 5: bbox box '5.200 -3.330 -3.350 3.780' is empty}
    reversed-y     10 {emitter -0.035 0.450 0.035 -0.450}
                      {t.geom line 10: emitter box '-0.035 0.450 0.035 -0.450' is empty}
    unit           7  {C -0.925 1.020 2.775 1.46um}
                      {t.geom line 7: '1.46um' is not a number in um}
    exponent       6  {activ -3.150 -3.130 5e0 3.580}
                      {t.geom line 6: '5e0' is not a number in um}
    nan            6  {activ -3.150 -3.130 NaN 3.580}
                      {t.geom line 6: 'NaN' is not a number in um}
    no-cell        2  -  {t.geom: no cell line}
    no-nx          3  -  {t.geom: no nx line}
    no-bbox        5  -  {t.geom: no bbox line}
    no-activ       6  -  {t.geom: no activ line}
    no-C           7  -  {t.geom: no C line}
    no-B           8  -  {t.geom: no B line}
    no-E           9  -  {t.geom: no E line}
    one-emitter    11 -  {t.geom: 1 emitter boxes for nx 2}
    three-emitters 12 {emitter 3.665 -0.450 3.735 0.450}
                      {t.geom: 3 emitter boxes for nx 2}
    nx-3           3  {nx 3}
                      {t.geom: 2 emitter boxes for nx 3}
    nx-1           3  {nx 1}
                      {t.geom: 2 emitter boxes for nx 1}
    activ-out      6  {activ -3.150 -3.130 5.205 3.580}
                      {t.geom: activ box '-3.150 -3.130 5.205 3.580' lies outside the cell's bbox}
    C-out          7  {C -0.925 1.020 2.775 3.785}
                      {t.geom: C box '-0.925 1.020 2.775 3.785' lies outside the cell's bbox}
    B-out          8  {B -3.355 -1.260 2.825 -1.020}
                      {t.geom: B box '-3.355 -1.260 2.825 -1.020' lies outside the cell's bbox}
    E-out          9  {E -0.745 -3.335 2.595 0.770}
                      {t.geom: E box '-0.745 -3.335 2.595 0.770' lies outside the cell's bbox}
    emitter-out    11 {emitter 5.165 -0.450 5.235 0.450}
                      {t.geom: emitter box '5.165 -0.450 5.235 0.450' lies outside the cell's bbox}
} {
    test npn-geometry-$case "the geometry reader refuses $case, naming the file" -body {
        hx::npn::geometry t.geom [npn_t::geom $n $text]
    } -returnCodes error -result $message
}

test npn-geometry-unparsed {a line that is no Tcl list is refused with the file and line} -body {
    hx::npn::geometry t.geom [npn_t::geom 7 "C \{-0.925 1.020 2.775 1.460"]
} -returnCodes error -result "t.geom line 7: 'C \{-0.925 1.020 2.775 1.460' does not parse"

test npn-geometry-empty {an empty text has no cell line} -body {
    hx::npn::geometry t.geom ""
} -returnCodes error -result {t.geom: no cell line}

test npn-geometry-no-emitters {a text without emitter lines: 0 boxes for nx 2} -body {
    hx::npn::geometry t.geom [join [lrange $npn_t::geom_lines 0 end-2] \n]
} -returnCodes error -result {t.geom: 0 emitter boxes for nx 2}

# ---- Netlist ---------------------------------------------------------------

# Device lines as the netlist must hold them for nx, sorted
proc npn_t::devices {nx} {
    set out [list "XQ1 C1 B1 E1 VSUB npn13G2 Nx=$nx"]
    for {set k 1} {$k <= 8} {incr k} { lappend out "XQ8_$k C8 B8 E8 VSUB npn13G2 Nx=$nx" }
    for {set k 1} {$k <= 16} {incr k} { lappend out "XD$k VSUB VSUB VSUB VSUB npn13G2 Nx=$nx" }
    return [lsort $out]
}

foreach {cell values} $npn_t::built {
    test npn-netlist-$cell "the netlist of npnt_$cell: its ports, one Q1, eight Q8 units and sixteen dummies" -body {
        set nx [dict get $values nx]
        set text [hxt::slurp [file join $npn_t::tmp $cell netlists npnt_$cell.spice]]
        set heads [regexp -all -inline -line {^\.subckt .*$} $text]
        set devices [lsort [regexp -all -inline -line {^X.*$} $text]]
        set problems {}
        if {$heads ne [list ".subckt npnt_$cell C1 B1 E1 C8 B8 E8 VSUB"]} { lappend problems "subckt lines: $heads" }
        if {$devices ne [npn_t::devices $nx]} { lappend problems "devices: $devices" }
        if {[regexp -all -line {^\.ends$} $text] != 1} { lappend problems "not one .ends" }
        set problems
    } -result {}
}

# ---- Ring ------------------------------------------------------------------

# The inner box of the one sub ring must hold every unit's PCell bbox, and
# with it the PCell's own substrate ties (DR3), and every Metal3 trunk. The
# trunks are read as the paint that select net joins to each signal label,
# which must reach past the array on both sides or the trunks were missed.
foreach {cell values} $npn_t::built {
    test npn-ring-$cell "npnt_$cell: one sub VSUB ring whose inner box holds the 5 x 5 array and every trunk" -body {
        set nx [dict get $values nx]
        set path [file join $npn_t::tmp $cell rings npnt_$cell.rings]
        set rows {}
        foreach line [split [hxt::slurp $path] \n] {
            if {[string trim $line] ne "" && ![string match #* $line]} { lappend rows $line }
        }
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 11} { error "$path: rows '$rows'" }
        set row [lindex $rows 0]
        set inner [lmap v [lrange $row 6 9] { npn_t::nm $v }]

        # Units at (i px, j py), px and py the PCell's Activ size
        set g [npn_t::pcell_geometry $nx]
        lassign [dict get $g activ] ax0 ay0 ax1 ay1
        set px [expr {[npn_t::nm $ax1] - [npn_t::nm $ax0]}]
        set py [expr {[npn_t::nm $ay1] - [npn_t::nm $ay0]}]
        lassign [lmap v [dict get $g bbox] { npn_t::nm $v }] bx0 by0 bx1 by1
        set problems {}
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                set unit [list [expr {$bx0 + $i * $px}] [expr {$by0 + $j * $py}] \
                               [expr {$bx1 + $i * $px}] [expr {$by1 + $j * $py}]]
                if {![npn_t::inside $unit $inner]} { lappend problems "unit $i $j $unit" }
            }
        }

        # Trunks
        set left $bx0
        set right [expr {$bx1 + 4 * $px}]
        foreach net $npn_t::signals {
            set bx [npn_t::net_box npnt_$cell $net]
            if {![npn_t::inside $bx $inner]} { lappend problems "$net $bx" }
            if {!([lindex $bx 0] < $left && [lindex $bx 2] > $right)} { lappend problems "$net does not pass the array: $bx" }
        }
        list [lrange $row 0 1] $problems
    } -result {{sub VSUB} {}}
}

# ---- KLayout script --------------------------------------------------------

# One KLayout run each. The out folder exists and must stay empty.
foreach {case envs nx words} [list \
    nx-11       [list KLAYOUT_PATH $npn_t::klayout] 11  {*nx 11 is out of the PCell's range 1 to 10*} \
    nx-0        [list KLAYOUT_PATH $npn_t::klayout] 0   {*nx 0 is out of the PCell's range 1 to 10*} \
    nx-abc      [list KLAYOUT_PATH $npn_t::klayout] abc {*nx 'abc' is not a decimal integer*} \
    no-kit-path {KLAYOUT_PATH ""}                  1   {*no library SG13_dev*} ] {
    test npn-klayout-$case "klayout/npn13g2.py with $case exits non-zero and writes nothing" -body {
        set out [file join $npn_t::tmp klayout $case]
        file delete -force $out
        file mkdir $out
        lassign [hxt::run $envs klayout -zz -rd nx=$nx -rd out=$out -r $npn_t::script] status text
        list [expr {$status != 0}] [string match $words $text] [hxt::files $out]
    } -result {1 1 {}}
}

file delete -force $npn_t::tmp
cleanupTests
