# Helpers shared by the Hervex test files (sourced by them; not a test file,
# so tests/all.tcl does not run it on its own). Every test file runs in the
# one Magic interpreter of `make test`, so helpers live in namespace hxt and
# each file keeps its own state in its own namespace.
package require tcltest 2.5
namespace eval hxt {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path $hxt::root
package require hervex

# A fresh scratch directory under build/tests/. The name has no '.' in it:
# Magic's `gds write` appends .gds only to a name without a dot anywhere in
# its path, and hx::build::cell relies on that (see netlist.test).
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

# Every regular file below dir, relative to it, sorted.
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

# A cell list like cells/primitives.tcl: entries is a list of
# {name generator params}.
proc hxt::cell_list {path entries} {
    set text "# written by the tests\n"
    foreach e $entries {
        append text [list hx::cell {*}$e] \n
    }
    spit $path $text
    return $path
}

# The cells of cells/primitives.tcl, name -> {generator params}.
proc hxt::primitives {} {
    variable root
    return [hx::build::cells [file join $root cells primitives.tcl]]
}

# Short generator name for test names: hx::nmos_pair -> pair.
proc hxt::short {generator} {
    return [string map {hx::nmos_pair pair hx:: {}} $generator]
}
