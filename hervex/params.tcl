# ============================================================================
# params.tcl
# Parameter checks, run before anything is drawn
# ============================================================================

namespace eval hx::params {
    variable specs [dict create]
}

# ---- Spec store ------------------------------------------------------------

# Spec entries: key {um MIN MAX}, {real MIN MAX}, {int MIN MAX ?MULTIPLE?} or
# {enum A B ...}
proc hx::params::declare {generator spec} {
    variable specs
    dict set specs $generator $spec
}

proc hx::params::spec {generator} {
    variable specs
    if {![dict exists $specs $generator]} {
        error "hx::params: no generator '$generator'"
    }
    return [dict get $specs $generator]
}

# Allowed values as worded in errors
proc hx::params::allowed {rule} {
    set kind [lindex $rule 0]
    switch -- $kind {
        um   { return "[lindex $rule 1] to [lindex $rule 2] um, on the 5 nm grid" }
        real { return "a number from [lindex $rule 1] to [lindex $rule 2]" }
        int  {
            set s "an integer from [lindex $rule 1] to [lindex $rule 2]"
            if {[llength $rule] > 3} { append s ", a multiple of [lindex $rule 3]" }
            return $s
        }
        enum { return "one of [join [lrange $rule 1 end] {, }]" }
    }
    error "hx::params: unknown kind '$kind'"
}

# ---- Checks ----------------------------------------------------------------

proc hx::params::check {generator values} {
    set spec [spec $generator]
    if {[catch {dict size $values}]} {
        error "$generator: parameters must be a dict of key value pairs"
    }

    # Unknown keys
    dict for {key value} $values {
        if {![dict exists $spec $key]} {
            error "$generator: unknown key '$key' (keys: [join [dict keys $spec] {, }])"
        }
    }

    # Missing keys and values
    dict for {key rule} $spec {
        if {![dict exists $values $key]} {
            error "$generator: missing key '$key' ([allowed $rule])"
        }
        check_one $generator $key [dict get $values $key] $rule
    }
    return $values
}

proc hx::params::check_one {generator key value rule} {
    set kind [lindex $rule 0]
    set what "$generator: key '$key' = '$value'"
    if {$kind eq "enum"} {
        if {$value ni [lrange $rule 1 end]} {
            error "$what is not allowed ([allowed $rule])"
        }
        return
    }

    # Number syntax
    if {$kind eq "int"} {
        # Accept decimal only, because Tcl reads 010 as octal 8 and 0x2 as 2
        # while the netlist copies the text and SPICE reads 010 as 10.
        if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $value]} {
            error "$what is not an integer ([allowed $rule])"
        }
    } elseif {![regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value]} {
        # Decimal only, as for integers: Tcl reads 010 as 8 and 0x10 as 16.
        # NaN and Inf, which pass 'string is double', are refused too.
        error "$what is not a number ([allowed $rule])"
    }

    # Range, grid and multiple
    lassign $rule kind min max mult
    if {$value < $min || $value > $max} {
        error "$what is out of range ([allowed $rule])"
    }
    if {$kind eq "um"} {
        set n [expr {round($value / 0.005)}]
        if {abs($n * 0.005 - $value) > 1e-9} {
            error "$what is off the 5 nm grid ([allowed $rule])"
        }
    }
    if {$kind eq "int" && $mult ne "" && $value % $mult != 0} {
        error "$what is not a multiple of $mult ([allowed $rule])"
    }
}
