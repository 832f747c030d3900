# ============================================================================
# reach.test
# Latch-up reach of every generator's ring
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval reach_t {
    variable tmp [hxt::scratch reach]
}

# Refusal message, or ok
proc reach_t::check {kind diff inner} {
    if {[catch {hx::build::reach hx::test $kind $diff $inner} msg]} { return $msg }
    return ok
}

# One cell through hx::build::cell as {code message files}
proc reach_t::build {name generator params} {
    variable tmp
    set list [file join $tmp cells.tcl]
    set dir [file join $tmp $name]
    file delete -force $dir
    hxt::cell_list $list [list [list $name $generator $params]]
    set code [catch {hx::build::cell $name $list $dir} msg]
    return [list $code $msg [hxt::files $dir]]
}

# ---- Farthest point --------------------------------------------------------

# A 10 x 10 um diffusion at the origin. Along x the frame is 25 um away on
# both sides, along y 20 um, so the reach is 20 um, the LU.b limit itself.
test reach-at-limit "20 um from the tap along y, 25 along x: accepted" -body {
    reach_t::check sub {0 0 10 10} {-20 -15 30 25}
} -result ok

test reach-past-limit-y "20.005 um along y, 25 along x: refused under LU.b" -body {
    reach_t::check sub {0 0 10 10} {-20 -15.005 30 25.005}
} -result {hx::test: the row's diffusion reaches 20.005 um from the ring's tap, more than LU.b (20.0 um); make w or the box smaller}

test reach-past-limit-x "20.005 um along x, 25 along y: refused under LU.a" -body {
    reach_t::check nwell {0 0 10 10} {-15.005 -20 25.005 30}
} -result {hx::test: the row's diffusion reaches 20.005 um from the ring's tap, more than LU.a (20.0 um); make w or the box smaller}

test reach-least-of-two-x "x nearer than y: the x figure decides" -body {
    reach_t::check sub {0 0 10 10} {-15 -30 25 40}
} -result ok

test reach-least-of-two-y "y nearer than x: the y figure decides" -body {
    reach_t::check sub {0 0 10 10} {-30 -15 40 25}
} -result ok

# A diffusion right of the frame's centre (x 28) is judged at its left edge,
# 30 um from the left side and 26 um from the right; y gives 35 um.
test reach-off-centre "a diffusion beside the centre is judged at its inner edge" -body {
    reach_t::check sub {30 0 40 10} {0 -30 56 40}
} -result {hx::test: the row's diffusion reaches 26.000 um from the ring's tap, more than LU.b (20.0 um); make w or the box smaller}

# ---- Generators ------------------------------------------------------------

# The mirror's 50 um fingers span y 0 to 50 between ring edges at -5.4 and
# 51.65, so the row's middle (y 23.125) is 28.525 um from the tap, the place
# and figure that the kit's deck reported under LU.a for this cell.
test reach-mirror-wide-long "hx::pmos_mirror w 50 l 20: refused under LU.a, nothing written" -body {
    lassign [reach_t::build wide hx::pmos_mirror \
        {bits 1 nref 2 nbase 2 w 50 l 20 ndummy 2 tap_w 5 switches 0}] code msg files
    list $code [regexp {reaches 28\.525 um .* LU\.a} $msg] $files
} -result {1 1 {}}

test reach-ring-sub-box "hx::ring sub, 50 um row in an 80 um box: refused under LU.b" -body {
    lassign [reach_t::build box hx::ring \
        {kind sub inner_w 200 inner_h 80 w 50 l 20 nf 5 tap_w 2}] code msg files
    list $code [regexp {reaches 40\.000 um .* LU\.b} $msg] $files
} -result {1 1 {}}

test reach-ring-nwell-box "hx::ring nwell, small row in a 100 um box: refused under LU.a" -body {
    lassign [reach_t::build box hx::ring \
        {kind nwell inner_w 100 inner_h 100 w 1 l 0.45 nf 2 tap_w 0.6}] code msg files
    list $code [regexp {LU\.a} $msg] $files
} -result {1 1 {}}

file delete -force $reach_t::tmp
cleanupTests
