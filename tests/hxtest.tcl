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
