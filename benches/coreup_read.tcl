# ============================================================================
# coreup_read.tcl
# Start-up figures from a bench's wrdata waveform
# ============================================================================

namespace eval coreup {
    variable columns     {time vdd bgok vbgc vbgc_dc}
    variable number      {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # BGOK level
    variable high_ratio  0.5
    variable vdd_min     1.0

    # VBGC bands, relative to vbgc_dc
    variable settle_band 1e-3
    variable false_band  0.05

    # tolerances
    variable dc_tol      1e-9
    variable end_tol     1e-12
}

# ---- Command line ----------------------------------------------------------

# FILE --ramp-end SECONDS [--window SECONDS] as a dict of file, ramp_end and
# window ("" when not given). The first fault found is an error.
proc coreup::options {argv} {
    variable number
    set out [dict create file "" ramp_end "" window ""]
    set fault ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word in {--ramp-end --window}} {
            set key [string map {--ramp-end ramp_end --window window} $word]
            if {$i + 1 >= [llength $argv]} {
                if {$fault eq ""} { set fault "$word has no value" }
                break
            }
            set value [lindex $argv [incr i]]
            if {$fault ne ""} { continue }
            if {[dict get $out $key] ne ""} {
                set fault "$word given twice"
            } elseif {![regexp $number $value]} {
                set fault "$word '$value' is no number of seconds"
            } else {
                dict set out $key [expr {double($value)}]
            }
        } elseif {[string match -* $word]} {
            if {$fault eq ""} { set fault "unknown option $word" }
        } elseif {[dict get $out file] eq ""} {
            dict set out file $word
        } elseif {$fault eq ""} {
            set fault "a second file '$word'"
        }
    }
    set path [dict get $out file]
    if {$path eq ""} {
        error "coreup_read.tcl: no waveform file given (FILE --ramp-end SECONDS \[--window SECONDS\])"
    }
    if {$fault eq "" && [dict get $out ramp_end] eq ""} { set fault "no --ramp-end" }
    if {$fault eq "" && [dict get $out window] ne "" && [dict get $out window] <= 0} {
        set fault "--window [format %.6g [dict get $out window]] is not positive"
    }
    if {$fault ne ""} { error "$path: $fault" }
    return $out
}

# ---- Waveform file ---------------------------------------------------------

# The columns of a wrdata file as a dict of name to values. With
# wr_singlescale the scale comes first and `time` again where the command
# lists it, so a name may stand twice when its columns agree in every row.
proc coreup::waveform {path} {
    variable columns
    variable number
    variable dc_tol
    if {![file exists $path]} { error "$path: no such file" }
    if {![file isfile $path] || ![file readable $path]} { error "$path: not a readable file" }
    if {[catch {open $path} f]} { error "$path: cannot be read ($f)" }
    set text [read $f]
    close $f

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} { error "$path: line 1 holds no vector names" }
    foreach name $columns {
        if {$name ni $names} { error "$path: no column $name in the header '[join $names]'" }
    }
    set width [llength $names]

    # rows
    for {set k 0} {$k < $width} {incr k} { set data($k) {} }
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { error "$path line $n: an empty row" }
        if {[llength $fields] != $width} {
            error "$path line $n: [llength $fields] fields, not $width"
        }
        for {set k 0} {$k < $width} {incr k} {
            set v [lindex $fields $k]
            if {![regexp $number $v]} {
                error "$path line $n: [lindex $names $k] is '$v', no number"
            }
            lappend data($k) [expr {double($v)}]
        }
    }
    set count [expr {$n - 1}]
    if {$count < 2} { error "$path: $count timepoint[expr {$count == 1 ? "" : "s"}], fewer than 2" }

    # columns by name
    set out [dict create]
    for {set k 0} {$k < $width} {incr k} {
        set name [lindex $names $k]
        set values $data($k)
        if {![dict exists $out $name]} {
            dict set out $name $values
            continue
        }
        set r 2
        foreach a [dict get $out $name] b $values {
            if {$a != $b} { error "$path line $r: two columns $name differ, [format %.9g $a] and [format %.9g $b]" }
            incr r
        }
    }

    # time and the DC point. wrdata prints nine digits, so two timepoints
    # of a breakpoint can print alike; the earlier row of such a pair is
    # dropped, and only time going back is an error.
    set r 2
    set last ""
    set dropped {}
    foreach t [dict get $out time] {
        if {$last ne "" && $t < $last} { error "$path line $r: time [format %.9g $t] not after [format %.9g $last]" }
        if {$last ne "" && $t == $last} { lappend dropped [expr {$r - 3}] }
        set last $t
        incr r
    }
    foreach i [lreverse $dropped] {
        dict for {name values} $out { dict set out $name [lreplace $values $i $i] }
    }
    if {[llength [dict get $out time]] < 2} { error "$path: fewer than two timepoints" }
    set dc [lindex [dict get $out vbgc_dc] 0]
    if {$dc <= 0} { error "$path line 2: vbgc_dc [format %.9g $dc] is not positive" }
    set r 2
    foreach v [dict get $out vbgc_dc] {
        if {abs($v - $dc) > $dc_tol * $dc} {
            error "$path line $r: vbgc_dc [format %.9g $v], not [format %.9g $dc] as on line 2"
        }
        incr r
    }
    return $out
}

# ---- Linear pieces ---------------------------------------------------------

# The part [lo hi] of 0..1 where f0 + (f1 - f0) s is above zero (or at
# zero too, with closed set to 1), or {} where there is none
proc coreup::holds {f0 f1 {closed 0}} {
    set on0 [expr {$closed ? $f0 >= 0 : $f0 > 0}]
    set on1 [expr {$closed ? $f1 >= 0 : $f1 > 0}]
    if {$on0 && $on1} { return {0.0 1.0} }
    if {!$on0 && !$on1} { return {} }
    set s [expr {$f0 / double($f0 - $f1)}]
    return [expr {$on0 ? [list 0.0 $s] : [list $s 1.0]}]
}

proc coreup::overlap {a b} {
    if {![llength $a] || ![llength $b]} { return {} }
    set lo [expr {max([lindex $a 0], [lindex $b 0])}]
    set hi [expr {min([lindex $a 1], [lindex $b 1])}]
    if {$lo > $hi} { return {} }
    return [list $lo $hi]
}

proc coreup::length {piece} {
    if {![llength $piece]} { return 0.0 }
    return [expr {[lindex $piece 1] - [lindex $piece 0]}]
}

# ---- Conditions ------------------------------------------------------------

proc coreup::level {vdd bgok} {
    variable high_ratio
    return [expr {$bgok - $high_ratio * $vdd}]
}

proc coreup::high {vdd bgok} {
    variable vdd_min
    return [expr {[level $vdd $bgok] > 0 && $vdd >= $vdd_min}]
}

proc coreup::inside {vbgc dc} {
    variable settle_band
    return [expr {abs($vbgc - $dc) <= $settle_band * $dc}]
}

# Where BGOK is high between two timepoints
proc coreup::high_part {vdd0 vdd1 bgok0 bgok1} {
    variable vdd_min
    return [overlap [holds [level $vdd0 $bgok0] [level $vdd1 $bgok1]] \
                    [holds [expr {$vdd0 - $vdd_min}] [expr {$vdd1 - $vdd_min}] 1]]
}

# Where VBGC is more than the false band off, below and above, between two
# timepoints
proc coreup::off_parts {vbgc0 vbgc1 dc} {
    variable false_band
    set lo [expr {(1 - $false_band) * $dc}]
    set hi [expr {(1 + $false_band) * $dc}]
    return [list [holds [expr {$lo - $vbgc0}] [expr {$lo - $vbgc1}]] \
                 [holds [expr {$vbgc0 - $hi}] [expr {$vbgc1 - $hi}]]]
}

# ---- Figures ---------------------------------------------------------------

# Time of the last rising edge of BGOK-high that stays high to the end, or
# the run length with started 0 when BGOK is low at the last timepoint
proc coreup::bgok_edge {times vdd bgok} {
    set last [expr {[llength $times] - 1}]
    if {![high [lindex $vdd $last] [lindex $bgok $last]]} { return [list [lindex $times $last] 0] }
    set k $last
    while {$k > 0 && [high [lindex $vdd $k-1] [lindex $bgok $k-1]]} { incr k -1 }
    if {$k == 0} { return [list [lindex $times 0] 1] }
    set piece [high_part [lindex $vdd $k-1] [lindex $vdd $k] [lindex $bgok $k-1] [lindex $bgok $k]]
    set t0 [lindex $times $k-1]
    set t1 [lindex $times $k]
    return [list [expr {$t0 + [lindex $piece 0] * ($t1 - $t0)}] 1]
}

# Time after which VBGC stays inside the settle band, or the run length
proc coreup::settle {times vbgc dc} {
    variable settle_band
    set last [expr {[llength $times] - 1}]
    if {![inside [lindex $vbgc $last] $dc]} { return [lindex $times $last] }
    set k $last
    while {$k > 0 && [inside [lindex $vbgc $k-1] $dc]} { incr k -1 }
    if {$k == 0} { return [lindex $times 0] }
    set v0 [lindex $vbgc $k-1]
    set v1 [lindex $vbgc $k]
    set edge [expr {$v0 > $dc ? (1 + $settle_band) * $dc : (1 - $settle_band) * $dc}]
    set t0 [lindex $times $k-1]
    set t1 [lindex $times $k]
    return [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
}

# Total time BGOK is high while VBGC is outside the false band
proc coreup::false_high {times vdd bgok vbgc dc} {
    set total 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set on [high_part [lindex $vdd $i-1] [lindex $vdd $i] [lindex $bgok $i-1] [lindex $bgok $i]]
        set share 0.0
        foreach off [off_parts [lindex $vbgc $i-1] [lindex $vbgc $i] $dc] {
            set share [expr {$share + [length [overlap $on $off]]}]
        }
        set total [expr {$total + $share * ([lindex $times $i] - [lindex $times $i-1])}]
    }
    return $total
}

# 1 when BGOK is high and VBGC inside the settle band at every timepoint of
# the window after the ramp
proc coreup::window_started {path times vdd bgok vbgc dc from span} {
    variable end_tol
    set to [expr {$from + $span}]
    if {[lindex $times end] < $to - $end_tol} {
        error "$path: the window to [format %.6g $to] s runs past the data's end at [format %.6g [lindex $times end]] s"
    }
    set seen 0
    foreach t $times v $vdd b $bgok g $vbgc {
        if {$t < $from - $end_tol || $t > $to + $end_tol} { continue }
        incr seen
        if {![high $v $b] || ![inside $g $dc]} { return 0 }
    }
    if {!$seen} { error "$path: no timepoint in the window [format %.6g $from] to [format %.6g $to] s" }
    return 1
}

# The four figures of a waveform file as name value pairs
proc coreup::figures {path ramp_end window} {
    variable end_tol
    set wave [waveform $path]
    foreach name {time vdd bgok vbgc} { set $name [dict get $wave $name] }
    set dc [lindex [dict get $wave vbgc_dc] 0]
    set start [lindex $time 0]
    set stop [lindex $time end]
    if {$ramp_end < $start - $end_tol || $ramp_end > $stop + $end_tol} {
        error "$path: --ramp-end [format %.6g $ramp_end] s lies outside the run, [format %.6g $start] to [format %.6g $stop] s"
    }

    lassign [bgok_edge $time $vdd $bgok] edge started
    set settled [settle $time $vbgc $dc]
    set spurious [false_high $time $vdd $bgok $vbgc $dc]
    if {$window ne ""} {
        set started [window_started $path $time $vdd $bgok $vbgc $dc $ramp_end $window]
    }
    return [list t_bgok_us     [format %.6g [expr {1e6 * $edge}]] \
                 t_settle_us   [format %.6g [expr {1e6 * $settled}]] \
                 bgok_false_us [format %.6g [expr {1e6 * $spurious}]] \
                 started       $started]
}

# ---- Entry -----------------------------------------------------------------

# Every fault is one line on stderr and exit 1, with nothing on stdout.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set opts [coreup::options $::argv]
        coreup::figures [dict get $opts file] [dict get $opts ramp_end] [dict get $opts window]
    } result]} {
        puts stderr [lindex [split $result \n] 0]
        exit 1
    }
    foreach {name value} $result { puts "$name = $value" }
    exit 0
}
