# ============================================================================
# params.test
# Parameter limits of every generator
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval params_t {
    variable tmp [hxt::scratch params]
    variable list [file join $tmp cells.tcl]
    variable build [file join $tmp build]
    # First listed cell of each generator
    variable base [dict create]
    dict for {name entry} [hxt::primitives] {
        lassign $entry generator values
        if {![dict exists $base $generator]} { dict set base $generator $values }
    }
}

proc params_t::um {v} {
    return [format %.3f $v]
}

# ---- Checks ----------------------------------------------------------------

# Builds cell `bad` alone and returns its problems, empty when it is refused
# as expected. The checks are {key K}, {range MIN MAX} and {text GLOB}.
proc params_t::refused {generator values checks} {
    variable list
    variable build
    file delete -force $build
    hxt::cell_list $list [list [list bad $generator $values]]
    set problems {}
    if {![catch {hx::build::cell bad $list $build} msg]} {
        lappend problems "accepted"
    } else {
        foreach c $checks {
            lassign $c what a b
            switch -- $what {
                key   { set ok [string match "*'$a'*" $msg] }
                range {
                    set ok [expr {[regexp {(-?[0-9.]+) to (-?[0-9.]+)} $msg -> lo hi]
                                  && $lo == $a && $hi == $b}]
                }
                text  { set ok [string match -nocase $a $msg] }
            }
            if {!$ok} { lappend problems "message lacks $what $a $b: $msg" }
        }
    }
    if {[file exists $build]} {
        set left [hxt::files $build]
        if {[llength $left]} { lappend problems "left behind: $left" }
    }
    return $problems
}

# The parameter check alone. A combination that it accepts can still be
# refused by the generator's geometry (a mirror group that cannot be centred,
# a row past LU.a or LU.b).
proc params_t::accepted {generator values} {
    if {[catch {hx::params::check $generator $values} msg]} {
        return "refused: $msg"
    }
    return ok
}

# ---- Cases of one key ------------------------------------------------------

# Refused {suffix value checks} and accepted {suffix value} cases
proc params_t::cases {key rule} {
    set refuse {}
    set accept {}
    set k [list key $key]
    switch -- [lindex $rule 0] {
        um {
            lassign $rule kind min max
            set r [list range $min $max]
            lappend refuse \
                [list below-min [um [expr {$min - 0.005}]] [list $k $r]] \
                [list above-max [um [expr {$max + 0.005}]] [list $k $r]] \
                [list off-grid  [um [expr {$min + 0.002}]] [list $k {text {*5*nm*grid*}}]] \
                [list garbled   wide                       [list $k {text {*not a number*}}]] \
                [list nan       NaN                        [list $k]] \
                [list octal     0[expr {int($max)}]        [list $k {text {*not a number*}}]] \
                [list hex       0x1                        [list $k {text {*not a number*}}]]
            lappend accept \
                [list at-min     $min] \
                [list at-max     $max] \
                [list inside-min [um [expr {$min + 0.005}]]] \
                [list inside-max [um [expr {$max - 0.005}]]]
        }
        real {
            lassign $rule kind min max
            set r [list range $min $max]
            lappend refuse \
                [list below-min [expr {$min - 0.001}] [list $k $r]] \
                [list above-max [expr {$max + 0.001}] [list $k $r]] \
                [list garbled   many                  [list $k {text {*not a number*}}]] \
                [list nan       NaN                   [list $k]] \
                [list octal     010                   [list $k {text {*not a number*}}]] \
                [list hex       0x10                  [list $k {text {*not a number*}}]]
            lappend accept \
                [list at-min     $min] \
                [list at-max     $max] \
                [list inside-min [expr {$min + 0.001}]] \
                [list inside-max [expr {$max - 0.001}]]
        }
        int {
            lassign $rule kind min max mult
            set step [expr {$mult eq "" ? 1 : $mult}]
            set r [list range $min $max]
            lappend refuse \
                [list below-min   [expr {$min - 1}]  [list $k $r]] \
                [list above-max   [expr {$max + 1}]  [list $k $r]] \
                [list not-integer "$min.5"           [list $k {text *integer*}]] \
                [list garbled     many               [list $k {text *integer*}]] \
                [list octal       010                [list $k]] \
                [list hex         [format 0x%x $min] [list $k]]
            if {$mult ne "" && $min + 1 <= $max} {
                lappend refuse [list not-multiple [expr {$min + 1}] \
                                    [list $k [list text "*multiple of $mult*"]]]
            }
            lappend accept \
                [list at-min     $min] \
                [list at-max     $max] \
                [list inside-min [expr {$min + $step}]] \
                [list inside-max [expr {$max - $step}]]
        }
        enum {
            set allowed [lrange $rule 1 end]
            set checks [list $k]
            foreach a $allowed { lappend checks [list text "*$a*"] }
            lappend refuse [list not-allowed bogus $checks]
            foreach a $allowed { lappend accept [list at-$a $a] }
        }
    }
    return [list $refuse $accept]
}

# ---- Limits of every key ---------------------------------------------------

# Keys are read from hx::params::spec, so a key added to a spec is tested
# without an edit here.
dict for {generator values} $params_t::base {
    set g [hxt::short $generator]
    dict for {key rule} [hx::params::spec $generator] {
        lassign [params_t::cases $key $rule] refuse accept
        foreach c $refuse {
            lassign $c suffix value checks
            test params-$g-$key-$suffix \
                "$generator refuses $key = '$value' and writes nothing" \
                -body [list params_t::refused $generator \
                           [dict replace $values $key $value] $checks] \
                -result {}
        }
        foreach c $accept {
            lassign $c suffix value
            test params-$g-$key-$suffix "the parameter check of $generator accepts $key = '$value'" \
                -body [list params_t::accepted $generator \
                           [dict replace $values $key $value]] \
                -result ok
        }
        test params-$g-missing-$key "$generator refuses a call without $key" \
            -body [list params_t::refused $generator [dict remove $values $key] \
                       [list [list key $key] {text *missing*}]] \
            -result {}
    }
    test params-$g-unknown-key "$generator refuses a key it does not know" \
        -body [list params_t::refused $generator [dict replace $values finger_w 1] \
                   {{key finger_w} {text *unknown*}}] \
        -result {}
    test params-$g-not-a-dict "$generator refuses an odd list of parameters" \
        -body [list params_t::refused $generator [concat $values w] {{text *dict*}}] \
        -result {}
    test params-$g-base-accepted "the listed cell's parameters pass the check" \
        -body [list params_t::accepted $generator $values] \
        -result ok
}

# ---- Ring fit --------------------------------------------------------------

# The inner box must hold the row, its buses and the gap to the ring
# (hx::build::gap). The size the row needs is read from the refusal of a box
# at the lower limit of the key. That size must build and 5 nm less must not.
proc params_t::need {key} {
    variable base
    set values [dict replace [dict get $base hx::ring] $key 2]
    if {![catch {hx::params::check hx::ring $values}] &&
        [catch {hx::ring fitprobe $values} msg] &&
        [regexp {needs ([0-9.]+) um} $msg -> need]} {
        return $need
    }
    error "no fit refusal for $key = 2"
}

foreach key {inner_w inner_h} {
    test params-ring-fit-$key-too-small \
        "hx::ring refuses $key = 2 um, too small for the row of the listed ring" \
        -body [list params_t::refused hx::ring \
                   [dict replace [dict get $params_t::base hx::ring] $key 2] \
                   [list [list key $key] {text {*too small*}}]] \
        -result {}
    test params-ring-fit-$key-below-need \
        "hx::ring refuses $key 5 nm below what the row needs" \
        -result {} -body [string map [list KEY $key] {
            set need [params_t::need KEY]
            params_t::refused hx::ring [dict replace [dict get $params_t::base hx::ring] \
                KEY [params_t::um [expr {$need - 0.005}]]] {{key KEY} {text {*too small*}}}
        }]
    test params-ring-fit-$key-at-need "hx::ring builds with $key exactly what the row needs" \
        -body [string map [list KEY $key] {
            set need [params_t::need KEY]
            set dir [file join $params_t::tmp fit]
            file delete -force $dir
            hxt::cell_list $params_t::list [list [list fit hx::ring \
                [dict replace [dict get $params_t::base hx::ring] KEY $need]]]
            hx::build::cell fit $params_t::list $dir
            hxt::files $dir
        }] -result {gds/fit.gds netlists/fit.cdl netlists/fit.spice rings/fit.rings}
}

# ---- Two-row finger count --------------------------------------------------

# With rows 2 each row holds nf/2 fingers a side in units of four, so nf
# must be a multiple of 4. Just past the limit is nf = 6; nf = 4 builds.
foreach generator {hx::nmos_pair hx::pmos_pair} {
    set g [hxt::short $generator]
    test params-$g-rows2-nf6 "$generator refuses nf = 6 with rows 2 and writes nothing" \
        -body [list params_t::refused $generator \
                   [dict replace [dict get $params_t::base $generator] rows 2 nf 6] \
                   {{key nf} {text {*multiple of 4*rows 2*}}}] \
        -result {}
    test params-$g-rows2-nf4 "$generator builds nf = 4 with rows 2" -body [string map [list GEN $generator] {
        set dir [file join $params_t::tmp rows2]
        file delete -force $dir
        hxt::cell_list $params_t::list [list [list r2 GEN \
            [dict replace [dict get $params_t::base GEN] rows 2 nf 4]]]
        hx::build::cell r2 $params_t::list $dir
        hxt::files $dir
    }] -result {gds/r2.gds netlists/r2.cdl netlists/r2.spice rings/r2.rings}
}

# A generator stopped by an error while its second row was mirrored must not
# leave the next cell upside down
test params-mirror-cleared "a mirror axis left set is cleared when the next cell starts" -body {
    hx::draw::mirror 5
    set dir [file join $params_t::tmp upright]
    file delete -force $dir
    hxt::cell_list $params_t::list [list [list up hx::nmos_pair [dict get $params_t::base hx::nmos_pair]]]
    hx::build::cell up $params_t::list $dir
    set hx::draw::axis
} -result {}

file delete -force $params_t::tmp
cleanupTests
