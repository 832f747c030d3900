# ============================================================================
# centroids.tcl
# Mirror group centroids read from the extracted layout
# ============================================================================
# HX_LIST names the cell list (cells/primitives.tcl by default) and HX_BUILD
# the build folder (build). The check's lines also go to
# BUILD/centroids/check.txt, because Magic's own chatter shares stdout. The
# report is written only when every listed mirror was read.

namespace eval centroids {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator hx::pmos_mirror
    variable model     sg13_hv_pmos
    variable report    pmos_mirror_centroids.md
}

# ---- Extracted devices -----------------------------------------------------

# A .ext file's text to {upm fingers}, upm being its units a um and each
# finger of the model {x y l w gate t1 t2}, x y the gate's lower left
# corner. Its line numbers name every fault. checks/pairrows.tcl reads the
# pairs with it too.
proc centroids::fingers {text model} {
    set upm ""
    set fingers {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^scale } $line]} {
            if {![regexp {^scale \d+ \d+ ([0-9.]+)$} $line -> lscale] || $lscale <= 0} {
                error "line $n: scale line '$line' does not parse"
            }
            set upm [expr {100.0 / $lscale}]
            continue
        }
        if {[regexp {^use } $line]} {
            error "line $n: the cell has subcells ('$line'), and only a flat cell is read"
        }
        if {![regexp {^device } $line]} { continue }
        set q {"([^"]*)"}
        if {![regexp "^device msubckt $model (-?\\d+) (-?\\d+) -?\\d+ -?\\d+ l=(\\d+) w=(\\d+)(?: \\S+=\\S+)* $q $q \\d+ \\S+ $q \\d+ \\S+ $q \\d+ \\S+\$" \
                  $line -> x y l w bulk gate t1 t2]} {
            error "line $n: device line does not parse as an $model finger: '$line'"
        }
        lappend fingers [list $x $y $l $w $gate $t1 $t2]
    }
    if {$upm eq ""} { error "no scale line" }
    if {![llength $fingers]} { error "no device lines" }
    return [list $upm $fingers]
}

# The mirror's fingers as {x y l gate t1 t2}, x the gate's left edge
proc centroids::parse_ext {text} {
    variable model
    lassign [fingers $text $model] upm fingers
    return [list $upm [lmap f $fingers { lreplace $f 3 3 }]]
}

# Group of a drain net, or {}
proc centroids::group_of {net} {
    if {$net eq "DR"} { return ref }
    if {$net eq "DB"} { return base }
    if {[regexp {^D(\d+)$} $net -> k]} { return b$k }
    return {}
}

# ---- Centroids -------------------------------------------------------------

# Fingers to a dict of pitch (um), dummies, active fingers and groups, each
# group {net fingers offset pitches} with its centroid offset from the mean
# gate centre of every active finger, in um and in pitches. Centres are kept
# doubled (2x + l), so the sums stay integers.
proc centroids::measure {upm fingers} {
    set rows [lsort -unique [lmap f $fingers { lindex $f 1 }]]
    if {[llength $rows] != 1} {
        error "fingers on [llength $rows] rows (y = [join $rows {, }]), one row wanted"
    }
    set fingers [lsort -integer -index 0 $fingers]
    if {[llength $fingers] < 2} { error "one finger only, so no pitch" }

    # Gate pitch
    set centres [lmap f $fingers { expr {2 * [lindex $f 0] + [lindex $f 2]} }]
    set steps {}
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        lappend steps [expr {$b - $a}]
    }
    set pitches [lsort -integer -unique $steps]
    if {[llength $pitches] != 1} {
        set um [lmap p $pitches { format %.3f [expr {$p / 2.0 / $upm}] }]
        error "unequal gate pitch: neighbouring gate centres [join $um { um, }] um apart"
    }
    set pitch2 [lindex $pitches 0]

    # Active fingers by group
    set dummies 0
    set switches 0
    set sum 0
    set active 0
    set groups [dict create]
    foreach f $fingers c $centres {
        lassign $f x y l gate t1 t2
        set where [format "%.3f um" [expr {$x / double($upm)}]]
        if {$gate eq "VNW"} { incr dummies; continue }
        if {[regexp {^(TON|T\d+)$} $gate]} { incr switches; continue }
        if {$gate ne "G"} { error "finger at x = $where has gate '$gate', neither G, VNW nor a switch gate" }
        set drains [lsearch -all -inline -not -exact [list $t1 $t2] S]
        if {[llength $drains] != 1 || [group_of [lindex $drains 0]] eq ""} {
            error "finger at x = $where has terminals '$t1' and '$t2', not S and one group net"
        }
        set net [lindex $drains 0]
        dict lappend groups [group_of $net] [list $net $c]
        incr sum $c
        incr active
    }
    if {!$active} { error "no active finger (gate G)" }

    # Offsets from the array centre
    set out [dict create pitch [expr {$pitch2 / 2.0 / $upm}] dummies $dummies \
                 switches $switches active $active groups {}]
    foreach g [order [dict keys $groups]] {
        set members [dict get $groups $g]
        set total 0
        foreach m $members { incr total [lindex $m 1] }
        set k [llength $members]
        set off2 [expr {double($total * $active - $sum * $k) / ($k * $active)}]
        dict set out groups $g [list [lindex $members 0 0] $k [expr {$off2 / 2.0 / $upm}] [expr {$off2 / $pitch2}]]
    }
    return $out
}

# Groups in report order: ref, base, then the bits upwards
proc centroids::order {names} {
    set out {}
    foreach g {ref base} {
        if {$g in $names} { lappend out $g }
    }
    set bits {}
    foreach g $names {
        if {[regexp {^b(\d+)$} $g -> k]} { lappend bits $k }
    }
    foreach k [lsort -integer $bits] { lappend out b$k }
    return $out
}

# Lines and figures of one cell from the text of its .ext file extpath:
# {ok lines figures}
proc centroids::judge {cell extpath text} {
    if {[catch {
        lassign [parse_ext $text] upm fingers
        set figures [measure $upm $fingers]
    } msg]} {
        return [list 0 [list "$cell: $extpath: $msg"] {}]
    }
    set line [format "%s: %d active fingers in %d groups, %d dummies, pitch %.3f um" $cell \
                  [dict get $figures active] [dict size [dict get $figures groups]] \
                  [dict get $figures dummies] [dict get $figures pitch]]
    return [list 1 [list $line] $figures]
}

# ---- Layout (Magic) --------------------------------------------------------

# The cell's GDS read and extracted into workdir; returns the .ext path. Any
# cell the GDS defines is deleted from memory before and after, so a cell
# drawn earlier in the same Magic cannot stand in for the file.
proc centroids::extracted {cell gds workdir} {
    set names [hx::build::gds_structures $gds]
    if {$cell ni $names} {
        error "GDS $gds has no cell $cell (it has: [join $names {, }])"
    }
    ringcheck::forget [lreverse $names]
    gds read $gds
    if {$cell ni [cellname list allcells]} { error "Magic did not read cell $cell from $gds" }
    load $cell
    file mkdir $workdir
    set ext [file join $workdir $cell.ext]
    file delete $ext
    extract path $workdir
    extract all
    ringcheck::forget [lreverse $names]
    if {![file isfile $ext]} { error "Magic wrote no extraction $ext" }
    return $ext
}

# ---- One cell --------------------------------------------------------------

# {ok lines figures} of one cell from its GDS
proc centroids::cell {cell gds workdir} {
    if {![file isfile $gds]} { return [list 0 [list "$cell: no GDS $gds (is the cell built?)"] {}] }
    if {[catch {
        set ext [extracted $cell $gds $workdir]
        set f [open $ext]
        set text [read $f]
        close $f
    } msg]} {
        return [list 0 [list "$cell: $msg"] {}]
    }
    return [judge $cell $ext $text]
}

# ---- Report ----------------------------------------------------------------

# Report text of the cells, figures given as cell -> figures
proc centroids::report_text {figures} {
    set out "Generated by `make centroids` (checks/centroids.tcl) from build/gds, copied here by `make reports`; do not edit.\n\n"
    append out "# PMOS mirror centroids\n\n"
    append out [hx::build::wrap "The tables give the finger count and centroid offset of every group of each hx::pmos_mirror cell, read from Magic's extraction of its built GDS."]
    set n 0
    dict for {cell fig} $figures {
        incr n
        append out "\n## $n. $cell\n\n"
        append out [hx::build::wrap [format "Table %d lists the groups of %s. Its row holds %d active fingers and %d dummies at a gate pitch of %s um, and every offset is measured from the mean gate centre of the active fingers." \
                              $n $cell [dict get $fig active] [dict get $fig dummies] [hx::build::fixed %.3f [dict get $fig pitch]]]] \n
        append out "| group | drain net | fingers | offset (um) | offset (pitches) |\n"
        append out "|---|---|---:|---:|---:|\n"
        dict for {g row} [dict get $fig groups] {
            lassign $row net k um pitches
            append out [format "| %s | %s | %d | %s | %s |\n" $g $net $k [hx::build::fixed %.3f $um] [hx::build::fixed %.3f $pitches]]
        }
    }
    return $out
}

# ---- Whole check -----------------------------------------------------------

proc centroids::run {listpath builddir log} {
    variable generator
    variable report
    set one {{builddir cell params} {
        centroids::cell $cell [file join $builddir gds $cell.gds] [file join $builddir centroids ext]
    }}
    return [ringcheck::listed centroids mirrors $generator $report $listpath $builddir $log \
                [list apply $one $builddir] centroids::report_text]
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when the
# file is the last word of Magic's command line. Magic exits 0 after an
# error in its script, so every error here, a source error included, exits 1.
if {[file normalize [lindex $::argv end]] ne [file normalize [info script]]} {
    source [file join $centroids::root checks rings.tcl]
    return
}
if {[catch {
    lappend auto_path $centroids::root
    source [file join $centroids::root checks rings.tcl]
    ringcheck::main centroids check.txt centroids::run
} status]} {
    puts "centroids: crashed: $status"
    exit 1
}
exit $status
