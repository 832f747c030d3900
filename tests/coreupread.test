# ============================================================================
# coreupread.test
# Start-up waveform reader on written and simulated waveforms
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval coreupread_t {
    variable tmp    [hxt::scratch coreupread]
    variable reader [file join $hxt::root benches coreup_read.tcl]
    variable cases  [file join $hxt::root tests cases coreup_read]
    variable head   {time time vdd bgok vbgc vbgc_dc}
    variable n 0

    # PWL shapes in us and V, on the grid 0 to 40 us: VDD ramps to 3 V in
    # 10 us, BGOK rises from 11 to 12 us, VBGC reaches its 1.2 V at 12 us
    variable vdd    {0 0 10 3 40 3}
    variable bgok   {0 0 11 0 12 3 40 3}
    variable vbgc   {0 0 12 1.2 40 1.2}
}

# ---- Helpers ---------------------------------------------------------------

proc coreupread_t::path {name} {
    variable tmp
    variable n
    return [file join $tmp [incr n]_$name]
}

# wrdata's layout: each name as " %-15s", each value as "% .8e "
proc coreupread_t::text {names rows {form "% .8e "}} {
    set out ""
    foreach name $names { append out [format " %-15s" $name] }
    append out \n
    foreach row $rows {
        foreach v $row { append out [format $form $v] }
        append out \n
    }
    return $out
}

proc coreupread_t::file_of {text {name wave.dat}} {
    set p [path $name]
    hxt::spit $p $text
    return $p
}

proc coreupread_t::grid {from to {step 1}} {
    set out {}
    for {set t $from} {$t <= $to} {set t [expr {$t + $step}]} { lappend out $t }
    return $out
}

# Value at t of a PWL given as a flat list of times and values
proc coreupread_t::pwl {points t} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$t <= $t0} { return $v0 }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}] }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Rows of the bench's columns at each grid time (us), with VDD, BGOK and
# VBGC from their PWL shapes
proc coreupread_t::rows {grid vdd bgok vbgc {dc 1.2}} {
    set out {}
    foreach t $grid {
        set s [expr {1e-6 * $t}]
        lappend out [list $s $s [pwl $vdd $t] [pwl $bgok $t] [pwl $vbgc $t] $dc]
    }
    return $out
}

proc coreupread_t::wave {grid vdd bgok vbgc {dc 1.2}} {
    variable head
    return [file_of [text $head [rows $grid $vdd $bgok $vbgc $dc]]]
}

# The reader's exit status, stdout and stderr
proc coreupread_t::run {args} {
    variable reader
    set out [path stdout.txt]
    set err [path stderr.txt]
    set status 0
    if {[catch {exec tclsh $reader {*}$args </dev/null >$out 2>$err} msg opts]} {
        lassign [dict get $opts -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} { error $msg }
    }
    return [list $status [hxt::slurp $out] [hxt::slurp $err]]
}

# The four figures as name value pairs. A non-zero exit, a line on stderr
# or a line of another form is an error.
proc coreupread_t::figures {args} {
    lassign [run {*}$args] status out err
    if {$status != 0 || $err ne ""} { error "reader exited with $status: [string trim $err]" }
    set found {}
    foreach line [split [string trimright $out \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "unparsed line '$line'" }
        lappend found $name $value
    }
    set names {t_bgok_us t_settle_us bgok_false_us started}
    if {[dict keys $found] ne $names || [llength $found] != 8} { error "figures '$found', not $names" }
    return $found
}

proc coreupread_t::figure {name args} {
    return [dict get [figures {*}$args] $name]
}

# A run as {failed stdout-length stderr-lines stderr}
proc coreupread_t::fault {args} {
    lassign [run {*}$args] status out err
    set err [string trimright $err \n]
    set lines [expr {$err eq "" ? 0 : [llength [split $err \n]]}]
    return [list [expr {$status != 0}] [string length $out] $lines $err]
}

# A clean waveform with fields replaced, each edit {line column text}
proc coreupread_t::edited {edits {grid {0 1 2 3}}} {
    variable head
    set rows {}
    foreach row [rows $grid {0 3 40 3} {0 3 40 3} {0 1.2 40 1.2}] {
        lappend rows [lmap v $row { format %.8e $v }]
    }
    foreach edit $edits {
        lassign $edit line column value
        lset rows [expr {$line - 2}] $column $value
    }
    set out ""
    foreach name $head { append out [format " %-15s" $name] }
    append out \n
    foreach row $rows { append out " [join $row {  }] \n" }
    return [file_of $out]
}

# ---- Committed wrdata output -----------------------------------------------

# BGOK high from VDD's 1.0 V (3.333 us) to 5.455 us (0.75 - 1.65 s = 0), then 12.5 to 20.25 and 20.75 us on.
# VBGC 5 % off in the first stretch (2.121 us) and over 1.26 V from 13.569 to 14.8 us (1.231 us): 3.352 us.
# VBGC enters 1.2012 V falling from 1.3 V at 14 us, at 14 + 2 * 0.988 = 15.976 us.
namespace eval coreupread_t {
    variable hand {t_bgok_us 20.75 t_settle_us 15.976 bgok_false_us 3.35198 started 1}
}

test coreupread-committed-form {wrdata's header repeats time, and each value is "% .8e "} -body {
    set lines [split [hxt::slurp [file join $coreupread_t::cases ramp.dat]] \n]
    list [regexp -all -inline {\S+} [lindex $lines 0]] [string range [lindex $lines 1] 0 31] \
        [regexp {^(?:[ -][0-9]\.[0-9]{8}e[-+][0-9]{2} ){6}$} [lindex $lines 2]]
} -result {{time time vdd bgok vbgc vbgc_dc} { 0.00000000e+00  0.00000000e+00 } 1}

test coreupread-committed-figures {the committed output of ramp.sp gives the hand figures} -body {
    coreupread_t::figures [file join $coreupread_t::cases ramp.dat] --ramp-end 10e-6
} -result $coreupread_t::hand

test coreupread-committed-stdout {stdout holds the four lines and nothing else} -body {
    lindex [coreupread_t::run [file join $coreupread_t::cases ramp.dat] --ramp-end 10e-6] 1
} -result "t_bgok_us = 20.75\nt_settle_us = 15.976\nbgok_false_us = 3.35198\nstarted = 1\n"

test coreupread-committed-window {the window after the ramp holds BGOK low at 10 us, the one from 21 us is clean} -body {
    set p [file join $coreupread_t::cases ramp.dat]
    list [coreupread_t::figure started $p --ramp-end 10e-6 --window 10e-6] \
         [coreupread_t::figure started $p --ramp-end 21e-6 --window 9e-6]
} -result {0 1}

test coreupread-ngspice {ngspice on the committed deck writes a waveform with the hand figures} -body {
    if {[auto_execok ngspice] eq ""} { error "no ngspice on PATH" }
    set dir [coreupread_t::path ngspice]
    file mkdir $dir
    file copy [file join $coreupread_t::cases ramp.sp] $dir
    exec sh -c {cd "$1" && ngspice -b ramp.sp >ngspice.log 2>&1} sh $dir
    set fresh [file join $dir ramp.dat]
    set committed [file join $coreupread_t::cases ramp.dat]
    list [expr {[lindex [split [hxt::slurp $fresh] \n] 0] eq [lindex [split [hxt::slurp $committed] \n] 0]}] \
         [coreupread_t::figures $fresh --ramp-end 10e-6]
} -result [list 1 $coreupread_t::hand]

test coreupread-columns-reordered {one time column, the others in another order with one more: the same figures} -body {
    set rows [coreupread_t::rows [coreupread_t::grid 0 40] $coreupread_t::vdd $coreupread_t::bgok $coreupread_t::vbgc]
    set moved [lmap row $rows {
        lassign $row t - vdd bgok vbgc dc
        list $t $dc [expr {2 * $vdd}] $vbgc $bgok $vdd
    }]
    coreupread_t::figures [coreupread_t::file_of [coreupread_t::text {time vbgc_dc v(x1.n) vbgc bgok vdd} $moved]] --ramp-end 10e-6
} -result {t_bgok_us 11.5 t_settle_us 11.988 bgok_false_us 0 started 1}

# ---- BGOK following VDD ----------------------------------------------------

# BGOK follows VDD (0.3 V/us) to 1.5 V at 5 us and falls to 0 at 6 us. It is
# high from VDD's 1.0 V at 3.333 us to 5.455 us while VBGC is under 0.5 V,
# 2.121 us, and rises again at 11.5 us. VBGC enters 1.1988 V at 11.988 us.
test coreupread-follow-counted {BGOK that follows VDD above 1.0 V is high, and counted as false} -body {
    coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 20] {0 0 10 3 20 3} \
        {0 0 5 1.5 6 0 11 0 12 3 20 3} {0 0 12 1.2 20 1.2}] --ramp-end 10e-6
} -result {t_bgok_us 11.5 t_settle_us 11.988 bgok_false_us 2.12121 started 1}

test coreupread-follow-high-at-end {the same run cut at 5 us ends high, from the 1.0 V crossing of VDD} -body {
    # high from 3.333 to 5 us, 1.667 us, with VBGC at 0.5 V at the end
    coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 5] {0 0 10 3 20 3} \
        {0 0 5 1.5 6 0 11 0 12 3 20 3} {0 0 12 1.2 20 1.2}] --ramp-end 4e-6
} -result {t_bgok_us 3.33333 t_settle_us 5 bgok_false_us 1.66667 started 1}

test coreupread-follow-under-1v {the same BGOK on a slower VDD follows it under 1.0 V only, and counts nothing} -body {
    # VDD 0.18 V/us to 0.9 V at 5 us. BGOK falls through half VDD at 5.455 us
    # with VDD at 0.98 V, before VDD's 1.0 V at 5.556 us. The rise at 11 to
    # 12 us crosses at 11 + 1.34 / 2.84 us, with VBGC at 1.147 V.
    coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 20] {0 0 5 0.9 6 1.08 12 3 20 3} \
        {0 0 5 0.9 6 0 11 0 12 3 20 3} {0 0 12 1.2 20 1.2}] --ramp-end 12e-6
} -result {t_bgok_us 11.4718 t_settle_us 11.988 bgok_false_us 0 started 1}

test coreupread-false-interpolated {VBGC 10 % low at one end of an interval counts the half before it enters 5 %} -body {
    coreupread_t::figure bgok_false_us [coreupread_t::wave {0 1 2} {0 3 2 3} {0 3 2 3} {0 1.08 1 1.2 2 1.2}] --ramp-end 0
} -result 0.5

# ---- Glitches --------------------------------------------------------------

test coreupread-clean {the clean shape: BGOK rises at 11.5 us, VBGC is within 5 % by then} -body {
    coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        $coreupread_t::bgok $coreupread_t::vbgc] --ramp-end 10e-6
} -result {t_bgok_us 11.5 t_settle_us 11.988 bgok_false_us 0 started 1}

test coreupread-glitch {a glitch low after the first rising edge: the edge after it counts} -body {
    coreupread_t::figure t_bgok_us [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 11 0 12 3 20 3 21 0 22 3 40 3} $coreupread_t::vbgc] --ramp-end 10e-6
} -result 21.5

test coreupread-glitch-short-long {a 1 us glitch, then a 4 us one: the last edge counts} -body {
    coreupread_t::figure t_bgok_us [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 11 0 12 3 20 3 21 0 22 3 26 3 27 0 30 0 31 3 40 3} $coreupread_t::vbgc] --ramp-end 10e-6
} -result 30.5

test coreupread-glitch-long-short {a 4 us glitch, then a 1 us one: the last edge counts} -body {
    coreupread_t::figure t_bgok_us [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 11 0 12 3 20 3 21 0 24 0 25 3 30 3 31 0 32 3 40 3} $coreupread_t::vbgc] --ramp-end 10e-6
} -result 31.5

# ---- Misses ----------------------------------------------------------------

test coreupread-never-high {BGOK never high: the run length and started 0} -body {
    coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 40 0} $coreupread_t::vbgc] --ramp-end 10e-6
} -result {t_bgok_us 40 t_settle_us 11.988 bgok_false_us 0 started 0}

test coreupread-high-then-low {BGOK high early but low at the end: the run length and started 0} -body {
    coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 11 0 12 3 30 3 31 0 40 0} $coreupread_t::vbgc] --ramp-end 10e-6
} -result {t_bgok_us 40 t_settle_us 11.988 bgok_false_us 0 started 0}

test coreupread-never-settled {VBGC outside 0.1 % at the last point: the run length} -body {
    coreupread_t::figure t_settle_us [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        $coreupread_t::bgok {0 0 12 1.2 39 1.2 40 1.25}] --ramp-end 10e-6
} -result 40

# ---- Limits ----------------------------------------------------------------

test coreupread-false-band {VBGC 4.9 % off with BGOK high counts nothing, 5.1 % off counts all 10 us, either side} -body {
    lmap x {-0.049 0.049 -0.051 0.051} {
        set v [expr {1.2 * (1 + $x)}]
        coreupread_t::figure bgok_false_us [coreupread_t::wave [coreupread_t::grid 0 10] {0 3 10 3} {0 3 10 3} [list 0 $v 10 $v]] --ramp-end 0
    }
} -result {0 0 10 10}

test coreupread-settle-band {VBGC 0.09 % off until 5 us is inside from the start, 0.11 % off enters at 5.0909 us} -body {
    # 5 + (0.0011 - 0.001) / 0.0011 us
    lmap x {-0.0009 0.0009 -0.0011 0.0011} {
        set v [expr {1.2 * (1 + $x)}]
        coreupread_t::figure t_settle_us [coreupread_t::wave [coreupread_t::grid 0 10] {0 3 10 3} {0 3 10 3} [list 0 $v 5 $v 6 1.2 10 1.2]] --ramp-end 0
    }
} -result {0 0 5.09091 5.09091}

test coreupread-settle-band-end {VBGC 0.09 % off to the end has settled, 0.11 % off has not} -body {
    lmap x {0.0009 0.0011} {
        set v [expr {1.2 * (1 + $x)}]
        coreupread_t::figure t_settle_us [coreupread_t::wave [coreupread_t::grid 0 10] {0 3 10 3} {0 3 10 3} [list 0 1.2 9 1.2 10 $v]] --ramp-end 0
    }
} -result {0 10}

test coreupread-bgok-ratio {BGOK at 0.49 of VDD is low, at 0.51 high} -body {
    lmap r {0.49 0.51} {
        set b [expr {3.0 * $r}]
        set f [coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 10] {0 3 10 3} [list 0 $b 10 $b] {0 1.2 10 1.2}] --ramp-end 0]
        list [dict get $f t_bgok_us] [dict get $f started]
    }
} -result {{10 0} {0 1}}

test coreupread-vdd-level {BGOK that follows VDD at 0.99 V is low, at 1.01 V high and counted with VBGC off} -body {
    lmap v {0.99 1.01} {
        set f [coreupread_t::figures [coreupread_t::wave [coreupread_t::grid 0 10] [list 0 $v 10 $v] [list 0 $v 10 $v] {0 0.6 10 0.6}] --ramp-end 0]
        list [dict get $f t_bgok_us] [dict get $f bgok_false_us] [dict get $f started]
    }
} -result {{10 0 0} {0 10 1}}

# ---- Window after the ramp ---------------------------------------------------

test coreupread-window-clean {a clean window from 20 to 30 us: started 1} -body {
    coreupread_t::figure started [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        $coreupread_t::bgok $coreupread_t::vbgc] --ramp-end 20e-6 --window 10e-6
} -result 1

test coreupread-window-band {one point 0.15 % off at 25 us: started 0, and 1 without the window} -body {
    set p [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        $coreupread_t::bgok {0 0 12 1.2 24 1.2 25 1.2018 26 1.2 40 1.2}]
    list [coreupread_t::figure started $p --ramp-end 20e-6 --window 10e-6] [coreupread_t::figure started $p --ramp-end 20e-6]
} -result {0 1}

test coreupread-window-bgok {one point BGOK low at 25 us: started 0} -body {
    coreupread_t::figure started [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 11 0 12 3 24 3 25 0 26 3 40 3} $coreupread_t::vbgc] --ramp-end 20e-6 --window 10e-6
} -result 0

test coreupread-window-after {the same point at 35 us lies past the window: started 1} -body {
    coreupread_t::figure started [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        {0 0 11 0 12 3 34 3 35 0 36 3 40 3} $coreupread_t::vbgc] --ramp-end 20e-6 --window 10e-6
} -result 1

test coreupread-window-past-end {data that end at 40 us before a window to 45 us fail} -body {
    coreupread_t::fault [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd \
        $coreupread_t::bgok $coreupread_t::vbgc] --ramp-end 20e-6 --window 25e-6
} -match glob -result {1 0 1 {*_wave.dat: the window to 4.5e-05 s runs past the data's end at 4e-05 s}}

test coreupread-window-end-tolerance {a window 0.5 ps past the data's end is read, 2 ps past fails} -body {
    set p [coreupread_t::wave [coreupread_t::grid 0 40] $coreupread_t::vdd $coreupread_t::bgok $coreupread_t::vbgc]
    list [coreupread_t::figure started $p --ramp-end 20e-6 --window 2.00000005e-05] \
         [lrange [coreupread_t::fault $p --ramp-end 20e-6 --window 2.0000002e-05] 0 1]
} -result {1 {1 0}}

test coreupread-window-no-point {a window between two timepoints holds none and fails} -body {
    coreupread_t::fault [coreupread_t::wave {0 10 30 40} {0 3 40 3} {0 3 40 3} {0 1.2 40 1.2}] --ramp-end 15e-6 --window 10e-6
} -match glob -result {1 0 1 {*_wave.dat: no timepoint in the window 1.5e-05 to 2.5e-05 s}}

# ---- File faults -----------------------------------------------------------

test coreupread-no-file {a missing file fails, naming it} -body {
    coreupread_t::fault [file join $coreupread_t::tmp none.dat] --ramp-end 0
} -match glob -result {1 0 1 {*none.dat: no such file}}

test coreupread-unreadable {a folder in place of the file fails} -body {
    set p [coreupread_t::path folder.dat]
    file mkdir $p
    coreupread_t::fault $p --ramp-end 0
} -match glob -result {1 0 1 {*folder.dat: not a readable file}}

foreach column {time vdd bgok vbgc vbgc_dc} {
    test coreupread-no-column-$column "a file without $column fails" -body {
        set names $coreupread_t::head
        set keep [lmap name $names { expr {$name ne $column} }]
        set rows [lmap row [coreupread_t::rows {0 1 2} {0 3 2 3} {0 3 2 3} {0 1.2 2 1.2}] {
            set out {}
            foreach v $row k $keep { if {$k} { lappend out $v } }
            set out
        }]
        set names [lmap name $names { if {$name eq $column} continue; set name }]
        coreupread_t::fault [coreupread_t::file_of [coreupread_t::text $names $rows]] --ramp-end 0
    } -match glob -result "1 0 1 {*_wave.dat: no column $column in the header *}"
}

test coreupread-no-names {a file without wr_vecnames (numbers in the header) fails} -body {
    set p [coreupread_t::file_of [join [lrange [split [hxt::slurp [coreupread_t::edited {}]] \n] 1 end] \n]]
    coreupread_t::fault $p --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat: no column time in the header*}}

test coreupread-nan {a field that is nan fails, naming the line and the column} -body {
    coreupread_t::fault [coreupread_t::edited {{3 2 nan}}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 3: vdd is 'nan', no number}}

test coreupread-garbled {a field with a letter after its number fails} -body {
    coreupread_t::fault [coreupread_t::edited {{4 4 1.20000000e+00x}}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 4: vbgc is '1.20000000e+00x', no number}}

test coreupread-empty-field {a field left blank fails as a row one field short} -body {
    coreupread_t::fault [coreupread_t::edited [list [list 3 3 [string repeat " " 14]]]] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 3: 5 fields, not 6}}

test coreupread-empty-row {an empty row between timepoints fails} -body {
    set lines [split [hxt::slurp [coreupread_t::edited {}]] \n]
    coreupread_t::fault [coreupread_t::file_of [join [linsert $lines 3 ""] \n]] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 4: an empty row}}

test coreupread-extra-field {a row with a field too many fails} -body {
    coreupread_t::fault [coreupread_t::edited {{5 5 "1.20000000e+00  1.20000000e+00"}}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 5: 7 fields, not 6}}

test coreupread-one-point {one timepoint fails} -body {
    coreupread_t::fault [coreupread_t::edited {} {0}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat: 1 timepoint, fewer than 2}}

test coreupread-header-only {a header without rows fails} -body {
    coreupread_t::fault [coreupread_t::file_of [coreupread_t::text $coreupread_t::head {}]] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat: 0 timepoints, fewer than 2}}

test coreupread-empty-file {an empty file fails} -body {
    coreupread_t::fault [coreupread_t::file_of ""] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat: line 1 holds no vector names}}

test coreupread-time-same {a time printed twice, as wrdata prints two timepoints of a breakpoint, keeps the later row and reads as without the earlier} -body {
    set grid [coreupread_t::grid 0 20]
    set rows [coreupread_t::rows $grid {0 0 10 3.3 20 3.3} {0 0 12 0 12.5 3.3 20 3.3} {0 0 10 1.2 20 1.2}]
    set twice [linsert $rows 13 [lreplace [lindex $rows 13] 3 3 0.0]]
    set a [coreupread_t::run [coreupread_t::file_of [coreupread_t::text $coreupread_t::head $twice]] --ramp-end 10e-6]
    set b [coreupread_t::run [coreupread_t::file_of [coreupread_t::text $coreupread_t::head $rows]] --ramp-end 10e-6]
    list [lindex $a 0] [string equal [lindex $a 1] [lindex $b 1]] [lindex $a 2]
} -result {0 1 {}}

test coreupread-time-back {time going back fails} -body {
    coreupread_t::fault [coreupread_t::edited {{5 0 5.00000000e-07} {5 1 5.00000000e-07}}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 5: time 5e-07 not after 2e-06}}

test coreupread-time-columns {two time columns that differ fail} -body {
    coreupread_t::fault [coreupread_t::edited {{4 1 2.50000000e-06}}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 4: two columns time differ, 2e-06 and 2.5e-06}}

test coreupread-dc-zero {a vbgc_dc of zero fails} -body {
    coreupread_t::fault [coreupread_t::wave {0 1 2} {0 3 2 3} {0 3 2 3} {0 1.2 2 1.2} 0] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 2: vbgc_dc 0 is not positive}}

test coreupread-dc-negative {a negative vbgc_dc fails} -body {
    coreupread_t::fault [coreupread_t::wave {0 1 2} {0 3 2 3} {0 3 2 3} {0 1.2 2 1.2} -1.2] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 2: vbgc_dc -1.2 is not positive}}

test coreupread-dc-last-digit {a vbgc_dc one unit off in wrdata's last digit fails} -body {
    coreupread_t::fault [coreupread_t::edited {{4 5 1.20000001e+00}}] --ramp-end 0
} -match glob -result {1 0 1 {*_wave.dat line 4: vbgc_dc 1.20000001, not 1.2 as on line 2}}

test coreupread-dc-tolerance {a vbgc_dc 0.5e-9 off is the same, 2e-9 off fails} -body {
    lmap d {0.5e-9 2e-9} {
        set rows [coreupread_t::rows {0 1 2} {0 3 2 3} {0 3 2 3} {0 1.2 2 1.2}]
        lset rows end end [expr {1.2 * (1 + $d)}]
        lindex [coreupread_t::fault [coreupread_t::file_of [coreupread_t::text $coreupread_t::head $rows "% .12e "]] --ramp-end 0] 0
    }
} -result {0 1}

# ---- Command-line faults ---------------------------------------------------

namespace eval coreupread_t {
    variable good [wave [grid 0 10] {0 0 10 3} {0 0 10 3} {0 1.2 10 1.2}]
}

test coreupread-option-faults {each fault of the options fails, naming the file} -body {
    set p $coreupread_t::good
    set out {}
    foreach args {
        {}
        {--ramp-end}
        {--ramp-end 10u}
        {--ramp-end 5e-6 --window}
        {--ramp-end 5e-6 --window abc}
        {--ramp-end 5e-6 --window 0}
        {--ramp-end 5e-6 --window -1e-6}
        {--ramp-end 5e-6 --ramp-end 6e-6}
        {--ramp 5e-6}
        {--ramp-end 5e-6 -v}
        {--ramp-end 5e-6 other.dat}
        {--ramp-end -1e-6}
        {--ramp-end 11e-6}
    } {
        lassign [coreupread_t::fault $p {*}$args] failed length lines err
        lappend out [list $failed $length $lines [string map [list $p FILE] $err]]
    }
    join $out \n
} -result [join {
    {1 0 1 {FILE: no --ramp-end}}
    {1 0 1 {FILE: --ramp-end has no value}}
    {1 0 1 {FILE: --ramp-end '10u' is no number of seconds}}
    {1 0 1 {FILE: --window has no value}}
    {1 0 1 {FILE: --window 'abc' is no number of seconds}}
    {1 0 1 {FILE: --window 0 is not positive}}
    {1 0 1 {FILE: --window -1e-06 is not positive}}
    {1 0 1 {FILE: --ramp-end given twice}}
    {1 0 1 {FILE: unknown option --ramp}}
    {1 0 1 {FILE: unknown option -v}}
    {1 0 1 {FILE: a second file 'other.dat'}}
    {1 0 1 {FILE: --ramp-end -1e-06 s lies outside the run, 0 to 1e-05 s}}
    {1 0 1 {FILE: --ramp-end 1.1e-05 s lies outside the run, 0 to 1e-05 s}}
} \n]

test coreupread-option-before-file {options before the file are read the same} -body {
    coreupread_t::figure started --ramp-end 5e-6 $coreupread_t::good
} -result 1

test coreupread-no-arguments {no file at all fails with the usage} -body {
    coreupread_t::fault
} -result {1 0 1 {coreup_read.tcl: no waveform file given (FILE --ramp-end SECONDS [--window SECONDS])}}

cleanupTests
