package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

proc near_abs {value expected absolute} {
    if {abs($value - $expected) <= $absolute} {
        return ok
    }
    return "got $value, expected $expected within $absolute"
}

# 1/(1 - (f/fn)^2 + j 2 zeta f/fn) from 1e-4 fn to 100 fn, 50 points a
# decade, with the frequency of the largest |H| added when there is one
proc second_order {zeta fn} {
    set freqs {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend freqs [expr {$fn * 1e-4 * 10.0 ** ($k / 50.0)}]
    }
    if {$zeta < sqrt(0.5)} {
        lappend freqs [expr {$fn * sqrt(1 - 2 * $zeta ** 2)}]
        set freqs [lsort -real -unique $freqs]
    }
    set re {}
    set im {}
    foreach f $freqs {
        set x [expr {$f / $fn}]
        set a [expr {1 - $x * $x}]
        set b [expr {2 * $zeta * $x}]
        lappend re [expr {$a / ($a * $a + $b * $b)}]
        lappend im [expr {-$b / ($a * $a + $b * $b)}]
    }
    return [list $freqs $re $im]
}

test peaking_db-1.1 {second-order low-pass below zeta = 0.707} -body {
    set results {}
    foreach zeta {0.1 0.3 0.5 0.7} {
        set expected [expr {20 * log10(1 / (2 * $zeta * sqrt(1 - $zeta ** 2)))}]
        lappend results [near_abs [measure::peaking_db {*}[second_order $zeta 1e5]] $expected 1e-6]
    }
    return $results
} -result {ok ok ok ok}

test peaking_db-1.2 {second-order low-pass without peaking} -body {
    list [measure::peaking_db {*}[second_order 0.75 1e5]] [measure::peaking_db {*}[second_order 1.0 1e5]] \
            [measure::peaking_db {*}[second_order 3.0 1e5]]
} -result {0.0 0.0 0.0}

test peaking_db-1.3 {first-order low-pass} -body {
    set freqs {}
    set re {}
    set im {}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        set x [expr {$f / 1e4}]
        lappend freqs $f
        lappend re [expr {1 / (1 + $x * $x)}]
        lappend im [expr {-$x / (1 + $x * $x)}]
    }
    measure::peaking_db $freqs $re $im
} -result 0.0

test peaking_db-1.4 {peak at the last point} -body {
    list [near_abs [measure::peaking_db {1 10 100} {1 -2 0} {0 0 4}] [expr {20 * log10(4)}] 1e-12] \
            [near_abs [measure::peaking_db {1 10 100} {1 0.5 -3} {0 0 0}] [expr {20 * log10(3)}] 1e-12]
} -result {ok ok}

test peaking_db-1.5 {peak at the first point} -body {
    list [measure::peaking_db {1 10 100} {0 -2 0} {4 0 1}] [measure::peaking_db {1 10 100} {-3 0.5 1} {0 0 0}]
} -result {0.0 0.0}

test peaking_db-1.6 {imaginary low-frequency value} -body {
    near_abs [measure::peaking_db {1 2 3} {0 0.5 0} {-0.5 0 1}] [expr {20 * log10(2)}] 1e-12
} -result ok

test peaking_db-2.1 {falling frequencies} -body {
    measure::peaking_db {100 10 1} {1 2 4} {0 0 0}
} -returnCodes error -match glob -result {measure::peaking_db: freqs must increase}

test peaking_db-2.2 {repeated frequency} -body {
    measure::peaking_db {1 10 10} {1 2 4} {0 0 0}
} -returnCodes error -match glob -result {*not strictly monotonic at element 2*}

test peaking_db-2.3 {zero first frequency} -body {
    measure::peaking_db {0 10 100} {1 2 4} {0 0 0}
} -returnCodes error -match glob -result {*freqs must be positive, first is 0.0}

test peaking_db-2.4 {negative first frequency} -body {
    measure::peaking_db {-1 10 100} {1 2 4} {0 0 0}
} -returnCodes error -match glob -result {*freqs must be positive, first is -1.0}

test peaking_db-2.5 {zero at the lowest frequency} -body {
    measure::peaking_db {1 10 100} {0 2 4} {0 0 0}
} -returnCodes error -match glob -result {*|H| is zero at the lowest frequency, 1.0 Hz}

test peaking_db-2.6 {unequal lengths} -body {
    list [catch {measure::peaking_db {1 10 100} {1 2} {0 0 0}} message] $message \
            [catch {measure::peaking_db {1 10 100} {1 2 4} {0 0}} message] $message
} -result {1 {measure::peaking_db: freqs has 3 values but re has 2} 1 {measure::peaking_db: freqs has 3 values but im has 2}}

test peaking_db-2.7 {word in the data} -body {
    measure::peaking_db {1 10 100} {1 two 4} {0 0 0}
} -returnCodes error -match glob -result {measure::peaking_db: re element 1 is not a number*}

test peaking_db-2.8 {nan and inf} -body {
    list [catch {measure::peaking_db {1 10 100} {1 2 4} {0 nan 0}} message] $message \
            [catch {measure::peaking_db {1 10 inf} {1 2 4} {0 0 0}} message] $message
} -result {1 {measure::peaking_db: im element 1 is not finite: "nan"} 1 {measure::peaking_db: freqs element 2 is not finite: "inf"}}

test peaking_db-2.9 {single point} -body {
    measure::peaking_db {1} {1} {0}
} -returnCodes error -match glob -result {*freqs has 1 values, needs at least 2}

cleanupTests
