# ============================================================================
# hxtest.tcl
# Helpers shared by the test files
# ============================================================================

# All test files share the one Magic interpreter of `make test`. Helpers live
# in namespace hxt, and each file keeps its state in a namespace of its own.
package require tcltest 2.5
namespace eval hxt {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path $hxt::root
package require hervex

# ---- Files -----------------------------------------------------------------

# The scratch directory name contains no '.' because Magic's `gds write`
# appends .gds only to a name without a dot anywhere in its path.
proc hxt::scratch {suite} {
    variable root
    set dir [file join $root build tests ${suite}_tmp_[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc hxt::slurp {path} {
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

proc hxt::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Regular files below dir, relative and sorted
proc hxt::files {dir} {
    set out {}
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $p]} {
            foreach q [files $p] { lappend out [file join [file tail $p] $q] }
        } else {
            lappend out [file tail $p]
        }
    }
    return [lsort $out]
}

# ---- Runs ------------------------------------------------------------------

# Runs a command with the environment changes given (name value, where ""
# unsets) and returns {exit-status output}. The make variables of an
# enclosing `make test` are removed so that they do not reach the inner make.
proc hxt::run {envs args} {
    set changes [dict create MAKEFLAGS "" MFLAGS "" MAKELEVEL "" MAKEOVERRIDES ""]
    foreach {k v} $envs { dict set changes $k $v }
    # Only the entries touched are saved and put back, because unsetting the
    # whole env array would cut Tcl's link to the process environment.
    set saved [dict create]
    dict for {k v} $changes {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set code [catch {exec {*}$args </dev/null 2>@1} out opts]
    dict for {k v} $changes {
        if {[dict exists $saved $k]} {
            set ::env($k) [dict get $saved $k]
        } else {
            unset -nocomplain ::env($k)
        }
    }
    set status 0
    if {$code} {
        lassign [dict get $opts -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} { error $out }
    }
    return [list $status $out]
}

# ---- Cell lists ------------------------------------------------------------

# Cell list of {name generator params} entries
proc hxt::cell_list {path entries} {
    set text "# written by the tests\n"
    foreach e $entries {
        append text [list hx::cell {*}$e] \n
    }
    spit $path $text
    return $path
}

# Listed primitives, name -> {generator params}
proc hxt::primitives {} {
    variable root
    return [hx::build::cells [file join $root cells primitives.tcl]]
}

# Short name for test names (hx::nmos_pair -> pair)
proc hxt::short {generator} {
    return [string map {hx::nmos_pair pair hx::pmos_pair ppair hx:: {}} $generator]
}

# ---- Bench runs ------------------------------------------------------------

# A bench netlisted from its schematic by the build's own script into dir,
# once
proc hxt::bench_deck {sch dir} {
    variable root
    set out [file join $dir [file rootname [file tail $sch]].spice]
    if {![file exists $out]} {
        exec sh -c {cd "$1" && sh benches/netlist.sh "$2" "$3"} sh $root $sch $out
    }
    return [slurp $out]
}

# One run folder dir/name: the kit's .spiceinit beside a deck of the corner
# libraries, the cells, the supply (as signoff's .param vdd), extra lines and
# the bench. Returns ngspice's log; a failed run is an error.
proc hxt::simulate {dir name cells libs vdd body {pdk ihp-sg13g2} {params ""}} {
    set run [file join $dir $name]
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    if {$cells ne ""} { spit $run/cells.spice $cells }
    set deck "* $name\n"
    foreach lib $libs { append deck ".lib $lib\n" }
    append deck ".include cells.spice\n.param vdd=$vdd\n$params\n$body"
    spit $run/run.sp $deck
    set code [catch {exec sh -c {cd "$1" && PDK="$2" ngspice -b run.sp >ngspice.log 2>&1} sh $run $pdk}]
    set log [slurp $run/ngspice.log]
    if {$code} {
        set why "exit code not 0"
        regexp -line {^\s*(Error|ERROR).*$} $log why
        error "ngspice failed in $name: [string trim $why]"
    }
    return $log
}

# The lines 'name = number' of a log, one each. Any error, failed measure or
# malformed value is an error, never a zero.
proc hxt::figures {log names} {
    if {[regexp -line {^\s*(Error|ERROR|Fatal|Warning from checkvalid).*$|^.*failed!.*$} $log bad]} {
        error "ngspice: [string trim $bad]"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\s*=.*\$" $log]
        if {[llength $lines] != 1} { error "$name printed [llength $lines] times" }
        set value [string trim [lindex [split [lindex $lines 0] =] 1]]
        if {![regexp $number $value]} { error "$name = '$value' is no number" }
        dict set found $name $value
    }
    return $found
}

# Cells text without the subcircuit of one cell
proc hxt::without {cells name} {
    regsub "(?w)^\\.subckt $name .*?^\\.ends\$" $cells {}
}
