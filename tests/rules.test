# ============================================================================
# rules.test
# Design rules of Hervex against the PDK DRC deck
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
package require json

namespace eval rules_t {
    variable decks [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks]
    variable json {}
    variable drc {}
}

# ---- Kit values ------------------------------------------------------------

# The rule table of sg13g2_tech_default.json comes first. A rule it lacks is
# taken from the text of sg13g2_maximal.drc (`output("NAME", "... = VALUE")`).
# Both are read once, as JSON key -> value and deck rule name -> value.
proc rules_t::load {} {
    variable decks
    variable json
    variable drc
    if {$json eq ""} {
        set json [dict get [json::json2dict \
            [hxt::slurp [file join $decks sg13g2_tech_default.json]]] drc_rules]
        set text [hxt::slurp [file join $decks sg13g2_maximal.drc]]
        foreach {-> name desc} [regexp -all -inline {output\("([^"]+)", "([^"]*)"\)} $text] {
            if {[regexp {= ([-+]?[0-9]*\.?[0-9]+)\s*$} $desc -> v]} {
                if {[dict exists $drc $name] && [dict get $drc $name] != $v} {
                    error "$name stated twice in sg13g2_maximal.drc: [dict get $drc $name] and $v"
                }
                dict set drc $name $v
            }
        }
    }
}

# JSON keys replace '.' with '_' and hold the Metal2 to Metal5 rules under
# Mn_*, the Via2 to Via4 rules under Vn_*.
proc rules_t::json_key {name} {
    if {[regexp {^M[2-5]\.} $name]} { set name Mn.[string range $name 3 end] }
    if {[regexp {^V[2-4]\.} $name]} { set name Vn.[string range $name 3 end] }
    return [string map {. _} $name]
}

# Returns "" when the value is the kit's, else what differs or is missing. A
# rule in neither source fails, because a number the kit does not state is a
# number nobody checked.
proc rules_t::against_kit {name value} {
    variable json
    variable drc
    load
    set key [json_key $name]
    if {[dict exists $json $key]} {
        set kit [dict get $json $key]
        set where "sg13g2_tech_default.json $key"
    } elseif {[dict exists $drc $name]} {
        set kit [dict get $drc $name]
        set where "sg13g2_maximal.drc output $name"
    } else {
        return "$name = $value: in neither sg13g2_tech_default.json ($key) nor sg13g2_maximal.drc"
    }
    if {![string is double -strict $kit] || abs($kit - $value) > 1e-9} {
        return "$name = $value, kit $where = $kit"
    }
    return ""
}

# ---- Rules -----------------------------------------------------------------

# Both sources must hold the bulk of the kit's rules
test rules-kit-sources-read "the kit's JSON table and deck outputs are read" -body {
    rules_t::load
    list [expr {[dict size $rules_t::json] > 300}] [expr {[dict size $rules_t::drc] > 150}] \
        [dict get $rules_t::json NW_a] [dict get $rules_t::drc LU.d1]
} -result {1 1 0.62 6.00}

dict for {name value} [hx::rules::all] {
    test rules-$name "Hervex's $name = $value is the kit's value" \
        -body [list rules_t::against_kit $name $value] -result {}
}

# ---- Comparison ------------------------------------------------------------

test rules-check-wrong-value "a value off the kit's fails the comparison" -body {
    rules_t::against_kit Cnt.a 0.17
} -result {Cnt.a = 0.17, kit sg13g2_tech_default.json Cnt_a = 0.16}

test rules-check-not-in-kit "a name the kit does not state fails the comparison" -body {
    rules_t::against_kit Xyz.q 1
} -match glob -result {Xyz.q = 1: in neither*}

test rules-unknown-name "an unknown rule is an error naming it" -body {
    hx::rule nosuchrule
} -returnCodes error -match glob -result {*'nosuchrule'*}

cleanupTests
