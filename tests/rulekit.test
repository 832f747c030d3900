# ============================================================================
# rulekit.test
# checks/rules.py against the kit deck on test cells
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
package require json

# The cells come from `make rules-kit`, which draws them into build/rules/cases
# and has signoff run the kit deck over them. Nothing is built here.
namespace eval rulekit_t {
    variable report [file join $hxt::root build signoff rule_cases report.json]
    variable cases  [file join $hxt::root build rules cases]
    variable script [file join $hxt::root checks rules.py]
    variable python /opt/eda/bin/python3
    if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
    variable items  {}
    variable names {
        lu_19_9 lu_20_1 lu_gap_20_1 lu_two_ab lu_two_ba lu_nwell lu_diag_20 lu_oct_21
        m1e_0_21 m1e_0_23 m1e_run_0_99 m1e_run_1_01 m1e_w_0_30 m1e_w_0_31
        m1e_two_ab m1e_two_ba m1f_0_59 m1f_0_61
        m2e_0_23 m2e_0_25 m2e_run_0_99 m2e_two_ab m2e_two_ba m2f_0_59 m2f_0_61
        tm2_4_99 tm2_5_01 tm2_run_49_9 tm2_two_ab tm2_two_ba
    }
}

# ---- Kit deck --------------------------------------------------------------

# The items of the report's drc check, read once. Signoff names a clean
# cell's item CELL and each flagged rule's item CELL/RULE.
proc rulekit_t::drc_items {} {
    variable report
    variable items
    if {$items ne ""} { return $items }
    if {![file isfile $report]} { error "no signoff report $report (run make rules-kit)" }
    set top [json::json2dict [hxt::slurp $report]]
    if {![dict exists $top checks drc items]} { error "$report holds no drc check" }
    set items [dict get $top checks drc items]
    return $items
}

proc rulekit_t::kit {name} {
    set found 0
    set rules {}
    foreach item [drc_items] {
        set item_name [dict get $item name]
        if {$item_name eq $name} {
            incr found
            if {[dict get $item status] ne "pass"} {
                error "signoff could not check $name: [dict get $item text]"
            }
        } elseif {[string first $name/ $item_name] == 0} {
            incr found
            lappend rules [string range $item_name [string length $name/] end]
        }
    }
    if {!$found} { error "the drc check of the report has no item of $name" }
    return [lsort -unique $rules]
}

# ---- rules.py --------------------------------------------------------------

# The rules that rules.py fails. It exits 1 on a fail, so 0 and 1 are both
# a verdict, and anything else is an error.
proc rulekit_t::script {name} {
    variable cases
    variable script
    variable python
    lassign [hxt::run {} $python $script --kit ihp-sg13g2 --top $name \
        [file join $cases $name.gds]] status out
    if {$status ni {0 1}} { error "rules.py exited $status: $out" }
    set judged 0
    set rules {}
    foreach line [split $out \n] {
        set fields [split [string trim $line]]
        if {[lindex $fields 0] ne $name || [lindex $fields 5] ni {pass fail n/a}} { continue }
        incr judged
        if {[lindex $fields 5] eq "fail"} { lappend rules [lindex $fields 1] }
    }
    if {$judged != 12} { error "rules.py printed $judged rule lines for $name, not 12: $out" }
    if {($status == 1) != ([llength $rules] > 0)} { error "rules.py exited $status with fails {$rules}" }
    return [lsort -unique $rules]
}

# ---- Agreement -------------------------------------------------------------

proc rulekit_t::verdicts {name} {
    set script [script $name]
    set kit [kit $name]
    return "script {[join $script]} kit {[join $kit]}"
}

proc rulekit_t::agree {expected actual} {
    expr {[lindex $actual 1] eq [lindex $actual 3]}
}
customMatch agree rulekit_t::agree

foreach rulekit_t::name $rulekit_t::names {
    test rulekit-$rulekit_t::name "rules.py fails on $rulekit_t::name exactly the rules that the kit deck flags" \
        -body [list rulekit_t::verdicts $rulekit_t::name] \
        -match agree -result "script and kit the same rules"
}

cleanupTests
