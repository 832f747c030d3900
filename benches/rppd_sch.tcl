# ============================================================================
# rppd_sch.tcl
# Writes the rppd ratio bench schematic
# ============================================================================
#   tclsh benches/rppd_sch.tcl DIR     (benches/ holds the committed copy)
# The three sizes' blocks are alike and each ratio comes from the listed
# cell, so the bench is typed out instead of drawn. The cell symbol,
# benches/rppd_cell.sym, is written directly, not generated.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
source [file join $root benches sch.tcl]

set dir [lindex $argv 0]
if {$dir eq ""} { error "usage: tclsh benches/rppd_sch.tcl DIR" }
file mkdir $dir
set generator "benches/rppd_sch.tcl"

# ---- Listed sizes ----------------------------------------------------------

set sizes [hx::build::sizes [file join $root cells primitives.tcl] hx::rppd_array rppd]

# ---- Schematic -------------------------------------------------------------

# One size at x: VDD into B1, B2 joined to A1, and A2 to ground through a
# 0 V ammeter. Symbol pins: A1 (-100, -30), A2 (-100, 30), B1 (100, -30),
# B2 (100, 30), VSUB (0, 80).
proc size_block {s cx} {
    set out [sch::component rppd_cell.sym $cx 0 0 0 "name=x_$s cell=rppd_$s"]
    append out [sch::label p_b1_$s [expr {$cx + 100}] -30 VDD 1]
    append out [sch::label p_b2_$s [expr {$cx + 100}] 30 M_$s 1]
    append out [sch::label p_a1_$s [expr {$cx - 100}] -30 M_$s]
    append out [sch::label p_a2_$s [expr {$cx - 100}] 30 A2_$s]
    append out [sch::component devices/ammeter.sym [expr {$cx - 200}] 100 0 0 "name=VM_$s savecurrent=false"]
    append out [sch::label p_m_$s [expr {$cx - 200}] 70 A2_$s]
    append out [sch::ground l_m_$s [expr {$cx - 200}] 130]
    append out [sch::ground l_sub_$s $cx 80]
    return $out
}

# Figures of one size
proc measure {s ratio} {
    set out "\n* $s\n"
    append out "let ratio_$s = $ratio\n"
    append out "let r_a_${s}_ohm = (v(m_$s) - v(a2_$s))/i(vm_$s)\n"
    append out "let r_b_${s}_ohm = (v(vdd) - v(m_$s))/i(vm_$s)\n"
    append out "let ratio_err_${s}_pct = 100*((r_b_${s}_ohm/r_a_${s}_ohm)/ratio_$s - 1)\n"
    append out "print r_a_${s}_ohm\nprint r_b_${s}_ohm\nprint ratio_err_${s}_pct\n"
    return $out
}

proc schematic {sizes} {
    set out [sch::head $::generator]
    append out "T {rppd: R_B / R_A of rppd_s, rppd_m, rppd_l against the chosen ratio (rows rppd_ratio_s/m/l)} -600 -320 0 0 0.5 0.5 {}\n"
    append out "T {B over A across the supply, as R2 over R1 in the bandgap core: one current in both. Cells, models, supply and temperature come from signoff.} -600 -280 0 0 0.3 0.3 {}\n"
    append out [sch::component devices/vsource.sym -500 -150 0 0 "name=VDD value=\\{vdd\\} savecurrent=false"]
    append out [sch::label p_vdd -500 -180 VDD]
    append out [sch::ground l_vdd -500 -120]
    set x0 200
    foreach s {s m l} {
        append out [size_block $s $x0]
        incr x0 700
    }

    # Conditions and measurement
    set body {
* Conditions
* - vdd: the corner's supply, from signoff's .param vdd. There is no default, so a run
*   without a corner stops on an undefined parameter.
* - Each size's B and A in series from VDD to ground, B1 at VDD, B2 on A1, and A2 to
*   ground through the 0 V ammeter VM_X: one current in both, as R2 over R1 carry the
*   core's branch current in the bandgap. It is vdd / (R_A + R_B), about 240 uA in
*   rppd_s, 28 uA in rppd_m and 74 uA in rppd_l at 3.3 V.
* - VSUB on ground: the cell's substrate ring is the bars' bulk. rppd is poly over
*   oxide, so no junction conducts at any end's voltage.
* Figures
* - r_a_X_ohm, r_b_X_ohm: R_A and R_B of size X (s, m, l), in ohm, port to port, each
*   its own voltage over the ammeter's current; wiring included on the extracted cells.
* - ratio_err_X_pct = 100 ((R_B / R_A) / ratio - 1), the ratio as listed in
*   cells/primitives.tcl. Positive: B high against A.
* - ratio_err_pct: the one of the three with the largest magnitude, sign kept.
.control
set num_threads=1
save v(vdd) v(m_s) v(a2_s) v(m_m) v(a2_m) v(m_l) v(a2_l) i(vm_s) i(vm_m) i(vm_l)
op
}
    set text $body
    foreach s {s m l} {
        append text [measure $s [dict get $sizes $s ratio]]
    }
    append text "\n* worst size\nlet ratio_err_pct = ratio_err_s_pct\n"
    foreach s {m l} {
        append text "if abs(ratio_err_${s}_pct) > abs(ratio_err_pct)\n  let ratio_err_pct = ratio_err_${s}_pct\nend\n"
    }
    append text "print ratio_err_pct\n.endc\n"
    append out [sch::code $text -600 300]
    return $out
}

# ---- Files -----------------------------------------------------------------

hx::build::write_text [file join $dir rppd.sch] [schematic $sizes]
