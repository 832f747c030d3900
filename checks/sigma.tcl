# ============================================================================
# sigma.tcl
# Pair offset sigma against the kit's Pelgrom estimate
# ============================================================================
#   tclsh checks/sigma.tcl REPORT KIT OUTPUT  (by `make sigma`)
# REPORT is the report.json of a signoff run that measured the sigma rows,
# KIT a kit folder under PDK_ROOT, and HX_LIST names the cell list.

package require json
package require math::statistics
source [file join [file dirname [file normalize [info script]]] pending.tcl]

namespace eval sigma {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generators {hx::nmos_pair NMOS hx::pmos_pair PMOS}
    variable confidence 0.95
    # gm/Id (1/V) of the factuo note, under every pair of the benches at tt
    variable gmid 5.0
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ---- Chi-square ------------------------------------------------------------

# Quantile of chi-square with df degrees of freedom at probability p, by
# bisection on tcllib's distribution, cut off by count
proc sigma::chi2_quantile {p df} {
    if {$df < 1 || $p <= 0.0 || $p >= 1.0} { error "no chi-square quantile at p $p, $df degrees of freedom" }
    set lo 0.0
    set hi [expr {$df + 40.0 * sqrt(2.0 * $df) + 40.0}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[math::statistics::cdf-chisquare $df $mid] < $p} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# Range {lo hi} of the ratio of an n-sample sigma to the true one, which
# holds with the confidence given: sqrt(chi2 / (n - 1)) at both tails
proc sigma::range {n {confidence ""}} {
    if {$confidence eq ""} { set confidence $sigma::confidence }
    if {$n < 2} { error "a sigma of $n samples has no spread" }
    set df [expr {$n - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    return [list [expr {sqrt([chi2_quantile $tail $df] / $df)}] \
                 [expr {sqrt([chi2_quantile [expr {1.0 - $tail}] $df] / $df)}]]
}

proc sigma::verdict {ratio lo hi} {
    if {$ratio >= $lo && $ratio <= $hi} { return inside }
    return outside
}

# ---- Kit mismatch library --------------------------------------------------

# One positive number set by `.param NAME = VALUE` in text. A name set
# twice, or set to anything but a plain number, is an error.
proc sigma::param {text name path} {
    variable number
    set lines [regexp -all -inline -line -nocase "^\\s*\\.param\\s+$name\\M.*\$" $text]
    if {![llength $lines]} { error "$path sets no $name" }
    if {[llength $lines] > 1} { error "$path sets $name [llength $lines] times" }
    set line [string trim [lindex $lines 0]]
    if {![regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\$" $line -> v] || ![regexp $number $v] || $v <= 0} {
        error "$path: cannot read $name from '$line'"
    }
    return [expr {double($v)}]
}

# The kit sizes each device's delvto and factuo spread by its own W·L in
# um2. The check reads A_VT as delvto_mm only while every instance line of
# the model's subcircuit still has that form, blanks aside.
proc sigma::formula {text model quantity mean path} {
    set body ""
    set in 0
    set seen 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$model\\M" $line]} {
            if {$seen} { error "$path has .subckt $model twice" }
            set in 1
            set seen 1
        } elseif {$in && [regexp -nocase {^\s*\.ends\M} $line]} {
            set in 0
        } elseif {$in} {
            append body $line \n
        }
    }
    if {!$seen || $in} { error "$path has no whole .subckt $model" }
    set want [format {+%s='agauss(%s,%s_%s_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'} \
                  $quantity $mean [string map {sg13_ sg13g2_} $model] $quantity]
    set devices [llength [regexp -all -inline -line {^\s*N\S+\s} $body]]
    set found 0
    foreach line [regexp -all -inline -line "^.*\\m$quantity\\s*=.*\$" $body] {
        set bare [string map {" " "" "\t" ""} [string trim $line]]
        if {![string equal -nocase $bare $want]} {
            error "$path: the $quantity of $model is no longer $want but '[string trim $line]'"
        }
        incr found
    }
    if {!$devices || $found != $devices} {
        error "$path: $model has $devices device lines and $found $quantity lines of the form $want"
    }
}

# A_VT (V um) and factuo's spread (um) of each kind, as the kit's hv
# mismatch libraries set them
proc sigma::kit {pdkroot kit} {
    set dir [file join $pdkroot $kit libs.tech ngspice models]
    if {![file isdirectory [file join $pdkroot $kit]]} { error "no kit $kit under $pdkroot" }
    set values [file join $dir sg13g2_moshv_mismatch.lib]
    set models [file join $dir sg13g2_moshv_mod_mismatch.lib]
    set vtext [pending::slurp $values]
    set mtext [pending::slurp $models]
    set out [dict create]
    foreach {kind model} {NMOS sg13_hv_nmos PMOS sg13_hv_pmos} {
        set base [string map {sg13_ sg13g2_} $model]
        formula $mtext $model delvto 0 $models
        formula $mtext $model factuo 1 $models
        dict set out $kind [dict create model $model \
            avt [param $vtext ${base}_delvto_mm $values] \
            factuo [param $vtext ${base}_factuo_mm $values]]
    }
    return $out
}

# ---- Cell list -------------------------------------------------------------

# Pair cells of the list as name -> {kind rows wl row}: the kind of its
# generator, W·L a side (nf fingers of w x l) and the name of its sigma row
proc sigma::pairs {listpath} {
    variable generators
    if {[catch {hx::build::cells $listpath} cells]} { error "cell list $listpath unreadable: $cells" }
    set out [dict create]
    dict for {name entry} $cells {
        lassign $entry generator params
        if {![dict exists $generators $generator]} { continue }
        if {[catch {hx::params::check $generator $params} msg]} { error "$name: $msg" }
        if {![regexp {^(.+)_([^_]+)$} $name -> stem size]} {
            error "$name gives no row name (STEM_SIZE to STEM_vos_sigma_SIZE)"
        }
        set wl [expr {[dict get $params nf] * double([dict get $params w]) * [dict get $params l]}]
        dict set out $name [dict create kind [dict get $generators $generator] \
            rows [dict get $params rows] wl $wl row ${stem}_vos_sigma_$size]
    }
    if {![dict size $out]} { error "cell list $listpath lists no pair cell" }
    return $out
}

# ---- Signoff report --------------------------------------------------------

# The spec check of a report as a dict, and the report's run: {spec run}
proc sigma::spec_check {path} {
    set report [json::json2dict [pending::slurp $path]]
    if {![dict exists $report checks spec]} { error "$path has no spec check" }
    set run {}
    foreach key {name version} {
        if {![dict exists $report $key]} { error "$path names no $key" }
        lappend run [dict get $report $key]
    }
    return [list [dict get $report checks spec] $run]
}

# {value samples} of one sigma row. The value is the figure; the note on
# the row gives its statistic, corner and sample count, and must agree.
proc sigma::row {spec row path} {
    variable number
    set key spec.$row
    if {![dict exists $spec figures $key value]} { error "$path has no sigma row $row" }
    set v [dict get $spec figures $key value]
    if {![regexp $number $v] || $v <= 0} { error "$path: the figure of $row is '$v', no positive number" }
    set notes {}
    if {[dict exists $spec notes]} {
        set notes [lsearch -all -inline -glob [dict get $spec notes] "stretch row $row, *"]
    }
    if {[llength $notes] != 1} { error "$path has [llength $notes] notes on row $row, not one" }
    set note [lindex $notes 0]
    if {![regexp {, measured: (\S+) \S+ \(no limit\) at tt, sigma of (\d+) samples$} $note -> shown n]} {
        error "$path: row $row is no sigma over samples at tt ('$note')"
    }
    if {![regexp $number $shown] || abs($shown - $v) > 1e-5 * $v} {
        error "$path: the figure of $row ($v) and its note ($shown) differ"
    }
    return [list [expr {double($v)}] [scan $n %d]]
}

# ---- Whole check -----------------------------------------------------------

# One table row of a cell: its pair entry with the kit and report figures
proc sigma::judge {pair kit value samples} {
    set k [dict get $kit [dict get $pair kind]]
    set pelgrom [expr {1e6 * sqrt(2.0) * [dict get $k avt] / sqrt([dict get $pair wl])}]
    lassign [range $samples] lo hi
    set ratio [expr {$value / $pelgrom}]
    return [dict merge $pair [dict create avt [dict get $k avt] pelgrom $pelgrom \
        sigma $value samples $samples ratio $ratio lo $lo hi $hi verdict [verdict $ratio $lo $hi]]]
}

# {lines status table}: the table text is empty when anything failed
proc sigma::check {report pdkroot kit listpath {stamp ""}} {
    if {[catch {kit $pdkroot $kit} kitv]} { return [list [list "sigma: $kitv"] 1 ""] }
    if {[catch {pairs $listpath} pairs]} { return [list [list "sigma: $pairs"] 1 ""] }
    if {[catch {spec_check $report} found]} { return [list [list "sigma: $found"] 1 ""] }
    lassign $found spec run
    set lines {}
    set failed {}
    set rows [dict create]
    dict for {cell pair} $pairs {
        if {[catch {row $spec [dict get $pair row] $report} got]} {
            lappend lines "$cell sigma: $got"
            lappend failed $cell
            continue
        }
        set r [judge $pair $kitv {*}$got]
        dict set rows $cell $r
        lappend lines [format "%s sigma: %.1f uV over %d samples, Pelgrom %.1f uV, ratio %.3f, %s the %g %% range %.3f to %.3f" \
            $cell [dict get $r sigma] [dict get $r samples] [dict get $r pelgrom] [dict get $r ratio] \
            [dict get $r verdict] [expr {100 * $sigma::confidence}] [dict get $r lo] [dict get $r hi]]
    }
    set outside [llength [lsearch -all -exact [lmap r [dict values $rows] {dict get $r verdict}] outside]]
    set sum "sigma: [dict size $pairs] pair cells, [expr {[dict size $rows] - $outside}] inside the range, $outside outside, [llength $failed] failed"
    if {[llength $failed]} {
        lappend lines "$sum: [join $failed {, }]"
        return [list $lines 1 ""]
    }
    lappend lines $sum
    return [list $lines 0 [table $rows $kitv $report $run $stamp]]
}

# ---- Table -----------------------------------------------------------------

proc sigma::table {rows kit report run stamp} {
    variable confidence
    variable gmid
    lassign $run name version
    set pct [format %g [expr {100 * $confidence}]]
    set out "Generated by `make sigma` (checks/sigma.tcl) from $report, the signoff $version run of $name"
    if {$stamp ne ""} { append out " written $stamp" }
    append out "; do not edit.\n\n# Pair offset sigma against Pelgrom\n\n"
    append out "## 1. Comparison\n\n"
    append out [hx::build::wrap "Table 1 sets the offset sigma of every pair cell, over the mismatch samples of its sigma row at tt, beside the Pelgrom estimate sqrt(2) A_VT / sqrt(W L) of one side. A_VT is delvto_mm of the kit's hv mismatch library, which spreads each device's delvto by A_VT over the root of its own W L in um2. The range is where a sigma of that many samples falls with $pct % probability when the estimate is the true sigma: sqrt(chi2 / (n - 1)) at both tails, with n - 1 degrees of freedom."] \n
    append out "| cell | kind | rows | W L a side (um2) | A_VT (mV um) | Pelgrom sigma (uV) | samples | sigma (uV) | ratio | $pct % range of the ratio | ratio in range |\n"
    append out "|---|---|---:|---:|---:|---:|---:|---:|---:|---|---|\n"
    set out_cells {}
    dict for {cell r} $rows {
        append out [format "| %s | %s | %s | %s | %s | %.1f | %d | %.1f | %.3f | %.3f to %.3f | %s |\n" $cell \
            [dict get $r kind] [dict get $r rows] [hx::netlist::num [dict get $r wl]] \
            [hx::netlist::num [expr {1e3 * [dict get $r avt]}]] [dict get $r pelgrom] [dict get $r samples] \
            [dict get $r sigma] [dict get $r ratio] [dict get $r lo] [dict get $r hi] \
            [expr {[dict get $r verdict] eq "inside" ? "yes" : "no"}]]
        if {[dict get $r verdict] ne "inside"} { lappend out_cells $cell }
    }
    append out \n
    if {![llength $out_cells]} {
        append out [hx::build::wrap "Every ratio lies inside its range."]
    } else {
        append out [hx::build::wrap "The ratio of [join $out_cells {, }] lies outside its range."]
    }
    append out "\n## 2. Mobility spread\n\n"
    set values {}
    set raises {}
    dict for {kind k} $kit {
        set share [expr {[dict get $k factuo] / [dict get $k avt] / $gmid}]
        lappend values "[hx::netlist::num [dict get $k factuo]] um for the $kind"
        lappend raises [format "%.2f %% (%s)" [expr {100 * (sqrt(1 + $share * $share) - 1)}] $kind]
    }
    append out [hx::build::wrap "The kit spreads factuo too, by factuo_mm over the root of W L, with factuo_mm [join $values { and }]. Its part of the offset, sqrt(2) factuo_mm / (gm/Id) / sqrt(W L), adds to the Pelgrom sigma in quadrature and is left out of the estimate. At a gm/Id of [hx::netlist::num $gmid] /V it raises the estimate by [join $raises { and }], and by less at a higher gm/Id."]
    return $out
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when it
# is the script tclsh was started with. Every error exits 1.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] != 3} { error "usage: tclsh checks/sigma.tcl REPORT KIT OUTPUT" }
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        lappend auto_path $sigma::root
        package require hervex
        lassign $::argv report kit output
        file delete $output
        set stamp ""
        if {[file exists $report]} {
            set stamp [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        }
        lassign [sigma::check $report $::env(PDK_ROOT) $kit [hx::build::list_path] $stamp] lines status table
        foreach l $lines { puts $l }
        if {$status == 0} {
            file mkdir [file dirname $output]
            hx::build::write_text $output $table
            puts "sigma: table in $output"
        }
    } msg]} {
        puts "sigma: crashed: $msg"
        exit 1
    }
    exit $status
}
