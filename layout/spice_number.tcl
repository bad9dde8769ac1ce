# SPICE numbers, shared by the netlist rewriters merge_fingers.tcl and
# split_couplings.tcl

namespace eval spice {
    variable scale {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Read a SPICE number with an optional scale suffix, or fail with an error
# whose message starts with prefix and whose code is prefix in capitals
proc spice::number {prefix text where} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        return -code error -errorcode [string toupper $prefix] "$prefix: $where: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}
