# ============================================================================
# sigma.test
# Pair offset sigma against Pelgrom, on written reports and kits
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::sigma]} { source [file join $hxt::root checks sigma.tcl] }

namespace eval sigma_t {
    variable tmp     [hxt::scratch sigma]
    variable fixture [file join $hxt::root tests fixtures sigma report.json]
    variable kitroot $::env(PDK_ROOT)
    variable n 0

    # Pelgrom sigma by hand, in uV: sqrt(2) A_VT / sqrt(W L) with the kit's
    # 7 mV um (NMOS) and 4.5 mV um (PMOS)
    variable pelgrom [dict create \
        pair_s  3500.0 \
        pair_m  [expr {1e3 * 7.0 * sqrt(2.0 / 40)}] \
        ppair_l [expr {1e3 * 4.5 * sqrt(2.0 / 330)}]]

    # The 95 % quantiles of chi-square with 29 degrees of freedom, from the
    # printed tables
    variable chi2_29 {16.047 45.722}

    variable nmos {
        {pair_s  hx::nmos_pair {w 2 l 1 nf 4 ndummy 1 tap_w 0.6 rows 1}}
        {pair_m  hx::nmos_pair {w 5 l 2 nf 4 ndummy 1 tap_w 0.6 rows 1}}
    }
}

# ---- Helpers ---------------------------------------------------------------

# 1 where value lies within tol of want
proc sigma_t::near {value want tol} {
    expr {abs($value - $want) <= $tol}
}

proc sigma_t::path {name} {
    variable tmp
    variable n
    return [file join $tmp [incr n]_$name]
}

proc sigma_t::file_of {text} {
    set p [path report.json]
    hxt::spit $p $text
    return $p
}

proc sigma_t::cells {entries} {
    return [hxt::cell_list [path cells.tcl] $entries]
}

# A report in signoff's form with a sigma row for each row -> value, and
# the notes given instead of signoff's where notes is not empty
proc sigma_t::report {rows {notes ""}} {
    set figs {}
    set texts {}
    dict for {row v} $rows {
        lappend figs [format {"spec.%s": {"value": %s, "recorded": false, "scale": null}} $row $v]
        if {[string is double -strict $v]} {
            lappend texts [format {"stretch row %s, measured: %.7g uV (no limit) at tt, sigma of 30 samples"} $row $v]
        }
    }
    if {$notes ne ""} {
        set texts {}
        foreach t $notes { lappend texts "\"$t\"" }
    }
    return [format {{"version": "1.6c", "name": "primitives", "checks": {"spec": {"status": "error", "items": [], "figures": {%s}, "notes": [%s]}}}} \
                [join $figs ", "] [join $texts ", "]]
}

# A kit root under the scratch folder holding copies of the two hv
# mismatch libraries, each edit {file pattern replacement count} applied
# with regsub and required to match count times
proc sigma_t::kit {{edits {}}} {
    variable kitroot
    set root [path pdk]
    set src [file join $kitroot ihp-sg13g2 libs.tech ngspice models]
    set dir [file join $root ihp-sg13g2 libs.tech ngspice models]
    file mkdir $dir
    foreach f {sg13g2_moshv_mismatch.lib sg13g2_moshv_mod_mismatch.lib} {
        set text [hxt::slurp [file join $src $f]]
        foreach e $edits {
            lassign $e file pattern replacement count
            if {$file ne $f} { continue }
            if {$count eq "all"} {
                set got [regsub -all -line $pattern $text $replacement text]
            } else {
                set got [regsub -line $pattern $text $replacement text]
            }
            if {$count ne "all" && $got != $count || $count eq "all" && !$got} {
                error "edit '$pattern' of $f matched $got times"
            }
        }
        hxt::spit [file join $dir $f] $text
    }
    return $root
}

# The check on a report text: {status lines table}
proc sigma_t::check {text entries {pdk ""} {kit ihp-sg13g2}} {
    variable kitroot
    if {$pdk eq ""} { set pdk $kitroot }
    lassign [sigma::check [file_of $text] $pdk $kit [cells $entries]] lines status table
    return [list $status $lines $table]
}

# Status and first line of a check that must fail
proc sigma_t::fails {text entries {pdk ""} {kit ihp-sg13g2}} {
    lassign [check $text $entries $pdk $kit] status lines table
    return [list $status [lindex $lines 0] [expr {$table eq ""}]]
}

proc sigma_t::good {} {
    variable pelgrom
    return [report [dict create pair_vos_sigma_s [dict get $pelgrom pair_s] \
                                pair_vos_sigma_m [dict get $pelgrom pair_m]]]
}

# ---- Chi-square ------------------------------------------------------------

test sigma-chi2-df2 "with 2 degrees of freedom the quantiles are -2 ln(1 - p)" -body {
    lmap p {0.025 0.975} {
        expr {abs([sigma::chi2_quantile $p 2] + 2.0 * log(1.0 - $p)) < 1e-9}
    }
} -result {1 1}

test sigma-chi2-df29 "with 29 degrees of freedom the 2.5 % and 97.5 % quantiles come within 5e-4 of the table's 16.047 and 45.722" -body {
    lmap p {0.025 0.975} want $sigma_t::chi2_29 {
        sigma_t::near [sigma::chi2_quantile $p 29] $want 5e-4
    }
} -result {1 1}

test sigma-chi2-df29-off "a quantile 0.01 off either way fails the same comparison" -body {
    set out {}
    foreach p {0.025 0.975} want $sigma_t::chi2_29 {
        foreach step {-0.01 0.01} {
            lappend out [sigma_t::near [expr {[sigma::chi2_quantile $p 29] + $step}] $want 5e-4]
        }
    }
    set out
} -result {0 0 0 0}

test sigma-range-30 "a 30-sample sigma at 95 % lies within 0.743873 to 1.255639 of the true one, as at f2c4dce" -body {
    lassign [sigma::range 30] lo hi
    lassign $sigma_t::chi2_29 qlo qhi
    list [sigma_t::near $lo 0.743873 1e-5] [sigma_t::near $hi 1.255639 1e-5] \
        [expr {abs($lo - sqrt($qlo / 29)) < 1e-4}] [expr {abs($hi - sqrt($qhi / 29)) < 1e-4}]
} -result {1 1 1 1}

test sigma-range-30-off "a range end 2e-5 off fails the same comparison" -body {
    lassign [sigma::range 30] lo hi
    list [sigma_t::near [expr {$lo + 2e-5}] 0.743873 1e-5] [sigma_t::near [expr {$hi - 2e-5}] 1.255639 1e-5]
} -result {0 0}

test sigma-chi2-bad "no quantile at p 0 or 1, or with no degree of freedom" -body {
    lmap args {{0.0 29} {1.0 29} {0.5 0}} { catch {sigma::chi2_quantile {*}$args} }
} -result {1 1 1}

test sigma-range-one "a sigma of one sample has no range" -body {
    sigma::range 1
} -returnCodes error -result {a sigma of 1 samples has no spread}

# ---- Kit -------------------------------------------------------------------

test sigma-kit "A_VT and factuo's spread as the kit's hv mismatch library sets them" -body {
    set k [sigma::kit $sigma_t::kitroot ihp-sg13g2]
    lmap kind {NMOS PMOS} {
        list [dict get $k $kind model] [dict get $k $kind avt] [dict get $k $kind factuo]
    }
} -result {{sg13_hv_nmos 0.007 0.005} {sg13_hv_pmos 0.0045 0.004}}

test sigma-kit-copy "the copied kit of the tests reads as the kit itself" -body {
    expr {[sigma::kit [sigma_t::kit] ihp-sg13g2] eq [sigma::kit $sigma_t::kitroot ihp-sg13g2]}
} -result 1

test sigma-nokit "the made-up kit nokit fails" -body {
    sigma_t::fails [sigma_t::good] $sigma_t::nmos "" nokit
} -result [list 1 "sigma: no kit nokit under $::env(PDK_ROOT)" 1]

foreach {case edit what} {
    no-delvto  {sg13g2_moshv_mismatch.lib {^\.param sg13g2_hv_nmos_delvto_mm.*$} {} 1}
               "sets no sg13g2_hv_nmos_delvto_mm"
    no-factuo  {sg13g2_moshv_mismatch.lib {^\.param sg13g2_hv_pmos_factuo_mm.*$} {} 1}
               "sets no sg13g2_hv_pmos_factuo_mm"
    garbled    {sg13g2_moshv_mismatch.lib {(sg13g2_hv_nmos_delvto_mm\s*=\s*)0\.007} {\10.0o7} 1}
               "cannot read sg13g2_hv_nmos_delvto_mm*"
    no-equals  {sg13g2_moshv_mismatch.lib {(sg13g2_hv_pmos_delvto_mm)\s*=} {\1} 1}
               "cannot read sg13g2_hv_pmos_delvto_mm*"
    zero       {sg13g2_moshv_mismatch.lib {(sg13g2_hv_nmos_delvto_mm\s*=\s*)0\.007} {\10} 1}
               "cannot read sg13g2_hv_nmos_delvto_mm*"
    twice      {sg13g2_moshv_mismatch.lib {^(\.param sg13g2_hv_nmos_delvto_mm.*)$} "\\1\n\\1" 1}
               "sets sg13g2_hv_nmos_delvto_mm 2 times"
} {
    test sigma-lib-$case "a kit whose mismatch values are changed ($case) fails" -body {
        lassign [sigma_t::fails [sigma_t::good] $sigma_t::nmos [sigma_t::kit [list $edit]]] status line none
        list $status [string match "sigma: *sg13g2_moshv_mismatch.lib*$what" $line] $none
    } -result {1 1 1}
}

foreach {case edit what} {
    area       {sg13g2_moshv_mod_mismatch.lib {sqrt\(m\*l\*w\*1e12\)} {sqrt(m*l*w*1e12*ng)} 1}
               "the delvto of sg13_hv_nmos is no longer*"
    mean       {sg13g2_moshv_mod_mismatch.lib {delvto='agauss\(0,} {delvto='agauss(0.001,} 1}
               "the delvto of sg13_hv_nmos is no longer*"
    pmos       {sg13g2_moshv_mod_mismatch.lib {sg13g2_hv_pmos_delvto_mm/sqrt} {sg13g2_hv_pmos_delvto_mm*2/sqrt} 1}
               "the delvto of sg13_hv_pmos is no longer*"
    factuo     {sg13g2_moshv_mod_mismatch.lib {sg13g2_hv_nmos_factuo_mm/sqrt\(m\*l\*w} {sg13g2_hv_nmos_factuo_mm/sqrt(l*w} 1}
               "the factuo of sg13_hv_nmos is no longer*"
    dropped    {sg13g2_moshv_mod_mismatch.lib {^.*delvto='agauss\(0, sg13g2_hv_nmos.*$} {} 1}
               "sg13_hv_nmos has 6 device lines and 5 delvto lines*"
    no-subckt  {sg13g2_moshv_mod_mismatch.lib {^\.subckt sg13_hv_pmos } {.subckt sg13_hv_pmosx } 1}
               "has no whole .subckt sg13_hv_pmos"
} {
    test sigma-formula-$case "a changed delvto or factuo formula ($case) fails" -body {
        lassign [sigma_t::fails [sigma_t::good] $sigma_t::nmos [sigma_t::kit [list $edit]]] status line none
        list $status [string match "sigma: *sg13g2_moshv_mod_mismatch.lib*$what" $line] $none
    } -result {1 1 1}
}

test sigma-lib-missing "a kit without its mismatch library fails" -body {
    set root [sigma_t::kit]
    file delete [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    lassign [sigma_t::fails [sigma_t::good] $sigma_t::nmos $root] status line none
    list $status [string match "sigma: couldn't open*sg13g2_moshv_mismatch.lib*" $line] $none
} -result {1 1 1}

# ---- Report as signoff wrote it --------------------------------------------

test sigma-fixture "every listed pair of the fixture inside its range" -body {
    lassign [sigma::check $sigma_t::fixture $sigma_t::kitroot ihp-sg13g2 \
                 [file join $hxt::root cells primitives.tcl]] lines status table
    list $status [lindex $lines end] [regexp -line -inline {^\| pair_m \|.*$} $table] \
        [regexp -line -inline {^\| ppair_l \|.*$} $table]
} -result {0 {sigma: 7 pair cells, 7 inside the range, 0 outside, 0 failed} {{| pair_m | NMOS | 1 | 40 | 7 | 1565.2 | 30 | 1213.5 | 0.775 | 0.744 to 1.256 | yes |}} {{| ppair_l | PMOS | 2 | 330 | 4.5 | 350.3 | 30 | 361.6 | 1.032 | 0.744 to 1.256 | yes |}}}

test sigma-pelgrom "Pelgrom sigma by hand, W L a side whatever the rows (pairx_m as pair_m)" -body {
    set rows [dict create]
    foreach row {pair_vos_sigma_s pair_vos_sigma_m pairx_vos_sigma_m ppair_vos_sigma_l} { dict set rows $row 1000.0 }
    lassign [sigma_t::check [sigma_t::report $rows] [concat $sigma_t::nmos {
        {pairx_m hx::nmos_pair {w 5 l 2 nf 4 ndummy 1 tap_w 0.6 rows 2}}
        {ppair_l hx::pmos_pair {w 8.25 l 5 nf 8 ndummy 2 tap_w 1 rows 2}}
    }]] status lines
    set got {}
    foreach cell {pair_s pair_m pairx_m ppair_l} line [lrange $lines 0 3] {
        regexp {Pelgrom (\S+) uV} $line -> p
        lappend got $p
    }
    list $status $got [format %.1f [dict get $sigma_t::pelgrom pair_m]] [format %.1f [dict get $sigma_t::pelgrom ppair_l]]
} -result {0 {3500.0 1565.2 1565.2 350.3} 1565.2 350.3}

# ---- Ratio at the ends of the range ----------------------------------------

foreach {case end step verdict yes} {
    low-inside   0  1e-6 inside  yes
    low-outside  0 -1e-6 outside no
    high-inside  1 -1e-6 inside  yes
    high-outside 1  1e-6 outside no
} {
    test sigma-ratio-$case "a ratio 1e-6 from the [expr {$end ? {upper} : {lower}}] end of the range is $verdict" -body {
        set ratio [expr {[lindex [sigma::range 30] $end] + $step}]
        set v [format %.17g [expr {$ratio * [dict get $sigma_t::pelgrom pair_m]}]]
        lassign [sigma_t::check [sigma_t::report [dict create pair_vos_sigma_m $v]] [lrange $sigma_t::nmos 1 1]] status lines table
        list $status [lindex [regexp -inline {, (\w+) the 95 % range} [lindex $lines 0]] 1] \
            [lindex [split [string trim [lindex [regexp -line -inline {^\| pair_m \|.*$} $table] 0] |] |] end] \
            [expr {$verdict eq "inside" ? [string match "*Every ratio lies inside*" $table] : [string match "*The ratio of pair_m lies outside*" $table]}]
    } -result [list 0 $verdict " $yes " 1]
}

foreach order {{pair_s pair_m} {pair_m pair_s}} {
    test sigma-two-[join $order -] "of two cells one inside and one outside ([join $order {, }]), pair_m is named outside" -body {
        set entries [lmap c $order { lsearch -inline -index 0 $sigma_t::nmos $c }]
        set text [sigma_t::report [dict create pair_vos_sigma_s [dict get $sigma_t::pelgrom pair_s] \
                                               pair_vos_sigma_m [expr {0.7 * [dict get $sigma_t::pelgrom pair_m]}]]]
        lassign [sigma_t::check $text $entries] status lines table
        list $status [lindex $lines end] [regexp -all -inline {The ratio of \S+ lies outside} $table]
    } -result {0 {sigma: 2 pair cells, 1 inside the range, 1 outside, 0 failed} {{The ratio of pair_m lies outside}}}
}

# ---- Broken report ---------------------------------------------------------

test sigma-report-missing "a missing report fails" -body {
    lassign [sigma::check [file join $sigma_t::tmp no_report.json] $sigma_t::kitroot ihp-sg13g2 [sigma_t::cells $sigma_t::nmos]] lines status table
    list $status [string match "sigma: couldn't open*" [lindex $lines 0]] [expr {$table eq ""}]
} -result {1 1 1}

foreach {case text what} {
    garbled   "\{ \"checks\": \{ \"spec\": "                           "sigma: *"
    no-spec   "\{\"name\": \"x\", \"version\": \"1\", \"checks\": \{\"pex\": \{\"items\": \[\]\}\}\}" "sigma: *has no spec check"
    no-name   "\{\"version\": \"1\", \"checks\": \{\"spec\": \{\"figures\": \{\}\}\}\}" "sigma: *names no name"
} {
    test sigma-report-$case "a report that is $case fails" -body {
        lassign [sigma_t::fails $text $sigma_t::nmos] status line none
        list $status [string match $what $line] $none
    } -result {1 1 1}
}

test sigma-report-no-rows "a report without the sigma rows fails for every cell" -body {
    lassign [sigma_t::check [sigma_t::report [dict create pair_vos_m 0.5]] $sigma_t::nmos] status lines table
    list $status [lindex $lines 0] [lindex $lines end] [expr {$table eq ""}]
} -match glob -result {1 {pair_s sigma: *has no sigma row pair_vos_sigma_s} {sigma: 2 pair cells, 0 inside the range, 0 outside, 2 failed: pair_s, pair_m} 1}

foreach {case value} {
    null     null
    text     {"3.5 mV"}
    negative -3500.0
    zero     0
} {
    test sigma-figure-$case "a garbled figure ($case) fails" -body {
        set text [sigma_t::report [dict create pair_vos_sigma_s $value pair_vos_sigma_m 1565.0] \
            [list "stretch row pair_vos_sigma_s, measured: 3500 uV (no limit) at tt, sigma of 30 samples" \
                  "stretch row pair_vos_sigma_m, measured: 1565 uV (no limit) at tt, sigma of 30 samples"]]
        lassign [sigma_t::check $text $sigma_t::nmos] status lines table
        list $status [string match "pair_s sigma: *the figure of pair_vos_sigma_s is *no positive number" [lindex $lines 0]] \
            [string match "pair_m sigma: * inside *" [lindex $lines 1]] [expr {$table eq ""}]
    } -result {1 1 1 1}
}

foreach {case note what} {
    none     {}  {}
    mean     "stretch row pair_vos_sigma_s, measured: 3500 uV (no limit) at tt, mean of 30 samples"  "is no sigma over samples at tt*"
    corner   "stretch row pair_vos_sigma_s, measured: 3500 uV (no limit) at ss_wcs_3v0_hot, sigma of 30 samples" "is no sigma over samples at tt*"
    differs  "stretch row pair_vos_sigma_s, measured: 3510 uV (no limit) at tt, sigma of 30 samples" "the figure of pair_vos_sigma_s (3500.0) and its note (3510) differ"
} {
    test sigma-note-$case "a sigma row whose note is $case fails" -body {
        set notes [list "stretch row pair_vos_sigma_m, measured: 1565 uV (no limit) at tt, sigma of 30 samples"]
        if {$note ne ""} { lappend notes $note }
        set text [sigma_t::report [dict create pair_vos_sigma_s 3500.0 pair_vos_sigma_m 1565.0] $notes]
        lassign [sigma_t::check $text $sigma_t::nmos] status lines table
        set line [lindex $lines 0]
        list $status [expr {$note eq "" ? [string match "*has 0 notes on row pair_vos_sigma_s, not one" $line] : [string match "pair_s sigma: *$what" $line]}] \
            [expr {$table eq ""}]
    } -result {1 1 1}
}

foreach {case shown status} {
    just-agrees  3500.03 0
    just-differs 3500.04 1
} {
    test sigma-note-$case "a note 1e-5 of the figure either side of the limit ($shown against 3500.0)" -body {
        set notes [list "stretch row pair_vos_sigma_s, measured: $shown uV (no limit) at tt, sigma of 30 samples"]
        lassign [sigma_t::check [sigma_t::report [dict create pair_vos_sigma_s 3500.0] $notes] [lrange $sigma_t::nmos 0 0]] status lines
        list $status [lindex $lines 0]
    } -match glob -result [list $status [expr {$status ? "pair_s sigma: *and its note ($shown) differ" : "pair_s sigma: 3500.0 uV over 30 samples, *"}]]
}

# ---- Cell list -------------------------------------------------------------

test sigma-cell-no-row "a listed pair with no sigma row in the report fails" -body {
    set entries [concat $sigma_t::nmos {{pair_xs hx::nmos_pair {w 1 l 1 nf 2 ndummy 1 tap_w 0.6 rows 1}}}]
    lassign [sigma_t::check [sigma_t::good] $entries] status lines table
    list $status [lrange $lines 2 end] [expr {$table eq ""}]
} -match glob -result {1 {{pair_xs sigma: *has no sigma row pair_vos_sigma_xs} {sigma: 3 pair cells, 2 inside the range, 0 outside, 1 failed: pair_xs}} 1}

test sigma-cell-none "a cell list with no pair cell fails" -body {
    sigma_t::fails [sigma_t::good] {{ring_sub_s hx::ring {kind sub inner_w 6 inner_h 6 w 1 l 0.5 nf 2 tap_w 0.6}}}
} -match glob -result {1 {sigma: cell list * lists no pair cell} 1}

test sigma-cell-garbled "a pair cell with a garbled parameter fails" -body {
    sigma_t::fails [sigma_t::good] {{pair_s hx::nmos_pair {w 2 l 1 nf 3 ndummy 1 tap_w 0.6 rows 1}}}
} -match glob -result {1 {sigma: pair_s: hx::nmos_pair: key 'nf' = '3'*} 1}

test sigma-cell-name "a pair cell whose name gives no row fails" -body {
    sigma_t::fails [sigma_t::good] {{pairm hx::nmos_pair {w 5 l 2 nf 4 ndummy 1 tap_w 0.6 rows 1}}}
} -result {1 {sigma: pairm gives no row name (STEM_SIZE to STEM_vos_sigma_SIZE)} 1}

# ---- Entry -----------------------------------------------------------------

test sigma-entry "the script exits 1 without arguments or on nokit and writes the table otherwise" -body {
    set script [file join $hxt::root checks sigma.tcl]
    set r [sigma_t::file_of [sigma_t::good]]
    set list [sigma_t::cells $sigma_t::nmos]
    set out [file join $sigma_t::tmp entry table.md]
    lassign [hxt::run {} tclsh $script] s0 o0
    lassign [hxt::run [list HX_LIST $list] tclsh $script $r ihp-sg13g2 $out] s1 o1
    set first [lindex [split [hxt::slurp $out] \n] 0]
    lassign [hxt::run [list HX_LIST $list] tclsh $script $r nokit $out] s2 o2
    list $s0 [string match "sigma: crashed: usage:*" $o0] $s1 [lindex [split $o1 \n] end-1] \
        [string match "Generated by `make sigma` (checks/sigma.tcl) from $r, the signoff 1.6c run of primitives written *; do not edit." $first] \
        $s2 [string match "sigma: no kit nokit under *" $o2] [file exists $out]
} -result {1 1 0 {sigma: 2 pair cells, 2 inside the range, 0 outside, 0 failed} 1 1 1 0}

file delete -force $sigma_t::tmp
cleanupTests
