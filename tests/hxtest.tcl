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
    return [string map {hx::nmos_pair pair hx:: {}} $generator]
}
