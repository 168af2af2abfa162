package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tools measure.tcl]

# comparison helpers

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected within [expr {100.0 * $relative}] %"
}

proc near_abs {value expected absolute} {
    if {abs($value - $expected) <= $absolute} {
        return ok
    }
    return "got $value, expected $expected within $absolute"
}

proc logspace {from to perDecade} {
    set values {}
    set steps [expr {int(round(log10($to / $from) * $perDecade))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend values [expr {$from * 10.0 ** (double($k) / $perDecade)}]
    }
    return $values
}

set pi [expr {acos(-1.0)}]

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# read_table and column

test read_table-1.1 {real data keeps names and values} -body {
    set table [measure::read_table [file join $cases real.dat]]
    list [dict get $table names] [measure::column $table i(v1)] [measure::column $table v-sweep]
} -result {{v-sweep v(a) i(v1)} {0.0 -0.0005 -0.001} {0.0 0.5 1.0}}

test read_table-1.2 {complex columns split into re and im} -body {
    set table [measure::read_table [file join $cases ac.dat]]
    list [dict get $table names] [measure::column $table v(a).im] [measure::column $table i(v1).re]
} -result {{frequency v(a).re v(a).im i(v1).re i(v1).im} {0.0 -0.707106781} {-0.001 -0.000707106781}}

test read_table-2.1 {missing file} -body {
    measure::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {measure::read_table: no such file:*}

test read_table-2.2 {word in a data line} -body {
    measure::read_table [file join $cases word.dat]
} -returnCodes error -match glob -result {*line 3: not a number: "overflow"}

test read_table-2.3 {empty file} -body {
    measure::read_table [file join $cases empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test read_table-2.4 {header without data} -body {
    measure::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*has a header but no data}

test read_table-2.5 {nan value} -body {
    measure::read_table [file join $cases nan.dat]
} -returnCodes error -match glob -result {*line 3 value is not finite: "-nan"}

test read_table-2.6 {inf value} -body {
    measure::read_table [file join $cases inf.dat]
} -returnCodes error -match glob -result {*line 2 value is not finite: "inf"}

test read_table-2.7 {short row} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*line 3: 2 fields, the header has 3}

test read_table-2.8 {repeated name that is not a complex pair} -body {
    measure::read_table [file join $cases repeated_name.dat]
} -returnCodes error -match glob -result {*column name "v(a)" appears more than once}

test column-2.1 {missing column} -body {
    measure::column [measure::read_table [file join $cases real.dat]] v(b)
} -returnCodes error -match glob -result {measure::column: no column "v(b)"*}

test column-2.2 {not a table} -body {
    measure::column {1 2 3} v(a)
} -returnCodes error -match glob -result {*not a table*}

# interp and slope_at

test interp-1.1 {rising x, midpoints, ends and nodes} -body {
    set xs {0 1 2 4}
    set ys {10 12 8 0}
    list [measure::interp $xs $ys 0.5] [measure::interp $xs $ys 3] \
            [measure::interp $xs $ys 0] [measure::interp $xs $ys 4] [measure::interp $xs $ys 2]
} -result {11.0 4.0 10.0 0.0 8.0}

test interp-1.2 {falling x gives the same curve} -body {
    set xs {4 2 1 0}
    set ys {0 8 12 10}
    list [measure::interp $xs $ys 0.5] [measure::interp $xs $ys 3] \
            [measure::interp $xs $ys 0] [measure::interp $xs $ys 4]
} -result {11.0 4.0 10.0 0.0}

test interp-2.1 {just above the data} -body {
    measure::interp {0 1 2} {0 1 2} 2.001
} -returnCodes error -match glob -result {*lies outside the data*}

test interp-2.2 {just below the data, falling x} -body {
    measure::interp {2 1 0} {0 1 2} -0.001
} -returnCodes error -match glob -result {*lies outside the data*}

test interp-2.3 {x turns back} -body {
    measure::interp {0 1 2 1.5} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*not strictly monotonic at element 3*}

test interp-2.4 {repeated x} -body {
    measure::interp {0 1 1 2} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*not strictly monotonic*}

test interp-2.5 {unequal lengths} -body {
    measure::interp {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*xs has 3 values but ys has 2}

test interp-2.6 {word in the data} -body {
    measure::interp {0 1 2} {0 one 2} 0.5
} -returnCodes error -match glob -result {*ys element 1 is not a number*}

test interp-2.7 {nan in the data} -body {
    measure::interp {0 1 2} {0 NaN 2} 0.5
} -returnCodes error -match glob -result {*ys element 1 is not finite*}

test slope_at-1.1 {straight lines of both signs} -body {
    set xs {0 1 2 3 4}
    list [measure::slope_at $xs {-2 3 8 13 18} 2 0.5] [measure::slope_at $xs {0 -5 -10 -15 -20} 1.5 1]
} -result {5.0 -5.0}

test slope_at-1.2 {parabola with x +- step on the grid} -body {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 8} {incr k} {
        lappend xs [expr {$k * 0.5}]
        lappend ys [expr {($k * 0.5) ** 2}]
    }
    near [measure::slope_at $xs $ys 2 0.5] 4.0 1e-12
} -result ok

test slope_at-2.1 {step reaches past the data} -body {
    measure::slope_at {0 1 2 3} {0 1 2 3} 2.5 0.6
} -returnCodes error -match glob -result {*lies outside the data*}

test slope_at-2.2 {zero step} -body {
    measure::slope_at {0 1 2 3} {0 1 2 3} 1.5 0
} -returnCodes error -match glob -result {*step must be positive*}

test slope_at-2.3 {word in the data} -body {
    measure::slope_at {0 1 2 3} {0 1 two 3} 1.5 0.5
} -returnCodes error -match glob -result {measure::slope_at: ys element 2 is not a number*}

# linefit, max_residual and inl_pct

test linefit-1.1 {exact falling line} -body {
    lassign [measure::linefit {1 2 3 4} {4 1 -2 -5}] slope intercept
    list [near $slope -3.0 1e-12] [near $intercept 7.0 1e-12]
} -result {ok ok}

test linefit-1.2 {least squares through a peak} -body {
    lassign [measure::linefit {0 1 2} {0 1 0}] slope intercept
    list [near_abs $slope 0.0 1e-15] [near $intercept [expr {1.0 / 3}] 1e-12]
} -result {ok ok}

test linefit-2.1 {one distinct x} -body {
    measure::linefit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*at least 2 distinct x values}

test linefit-2.2 {single point} -body {
    measure::linefit {1} {1}
} -returnCodes error -match glob -result {*needs at least 2}

test linefit-2.3 {unequal lengths} -body {
    measure::linefit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*xs has 3 values but ys has 2}

test max_residual-1.1 {symmetric bow} -body {
    near [measure::max_residual {-1 0 1} {1 0 1}] [expr {2.0 / 3}] 1e-12
} -result ok

test max_residual-2.1 {nan} -body {
    measure::max_residual {0 1 2} {0 1 nan}
} -returnCodes error -match glob -result {*not finite*}

test inl_pct-1.1 {bow 0.1 x (4 - x) on a slope of 10} -body {
    # the bow {0 0.3 0.4 0.3 0} fits as the constant 0.2 and leaves at most 0.2
    set xs {0 1 2 3 4}
    set ys {}
    foreach x $xs {
        lappend ys [expr {10.0 * $x + 0.1 * $x * (4 - $x)}]
    }
    near [measure::inl_pct $xs $ys 40] 0.5 1e-9
} -result ok

test inl_pct-2.1 {zero span} -body {
    measure::inl_pct {0 1 2} {0 1 2} 0
} -returnCodes error -match glob -result {*span must be positive*}

test inl_pct-2.2 {unequal lengths} -body {
    measure::inl_pct {0 1 2 3} {0 1 2} 3
} -returnCodes error -match glob -result {*xs has 4 values but ys has 3}

# linear_swing

# y = 2x up to x = 7, then y(8) = 16 - 0.5. The fit through all nine points
# leaves 0.6222 * 0.5 = 0.3111 at x = 8, which is 2.007 % of the swing 15.5.
set bowX {0 1 2 3 4 5 6 7 8}
set bowY {0 2 4 6 8 10 12 14 15.5}

test linear_swing-1.1 {bow below the limit is cut} -body {
    measure::linear_swing $bowX $bowY 1.5
} -result 14.0

test linear_swing-1.2 {bow within the limit is kept} -body {
    measure::linear_swing $bowX $bowY 3.0
} -result 15.5

test linear_swing-1.3 {falling output and reversed order} -body {
    set ys {}
    foreach y $bowY {
        lappend ys [expr {5.0 - $y}]
    }
    list [measure::linear_swing [lreverse $bowX] [lreverse $ys] 1.5] \
            [measure::linear_swing [lreverse $bowX] [lreverse $ys] 3.0]
} -result {14.0 15.5}

test linear_swing-1.4 {shuffled points} -body {
    measure::linear_swing {4 8 0 2 6 1 7 3 5} {8 15.5 0 4 12 2 14 6 10} 1.5
} -result 14.0

test linear_swing-1.5 {first failing prefix ends the search} -body {
    # a 0.3 step at x = 3 fails there (3.64 %) though the whole set fits at 2.91 %
    measure::linear_swing {0 1 2 3 4 5 6 7 8 9} {0 1 2 3.3 4 5 6 7 8 9} 3.0
} -result 2.0

test linear_swing-2.1 {two points} -body {
    measure::linear_swing {0 1} {0 1} 1
} -returnCodes error -match glob -result {*needs at least 3}

test linear_swing-2.2 {repeated x} -body {
    measure::linear_swing {0 1 1 2} {0 1 1 2} 1
} -returnCodes error -match glob -result {*x value 1.0 appears more than once}

test linear_swing-2.3 {zero limit} -body {
    measure::linear_swing {0 1 2} {0 1 2} 0
} -returnCodes error -match glob -result {*limit_pct must be positive*}

test linear_swing-2.4 {word in the data} -body {
    measure::linear_swing {0 1 2} {0 x 2} 1
} -returnCodes error -match glob -result {*not a number*}

# variance and worst

test variance-1.1 {sample variance uses n - 1} -body {
    near [measure::variance {2 4 4 4 5 5 7 9}] [expr {32.0 / 7}] 1e-12
} -result ok

test variance-2.1 {single value} -body {
    measure::variance {3}
} -returnCodes error -match glob -result {*needs at least 2}

test variance-2.2 {inf} -body {
    measure::variance {1 2 Inf}
} -returnCodes error -match glob -result {*not finite*}

test worst-1.1 {min and max, worst last} -body {
    list [measure::worst min {3 2 1} {a b c}] [measure::worst max {1 2 3} {a b c}]
} -result {{1 c} {3 c}}

test worst-1.2 {min and max, worst first} -body {
    list [measure::worst min {1 2 3} {a b c}] [measure::worst max {3 2 1} {a b c}]
} -result {{1 a} {3 a}}

test worst-1.3 {negative values and ties keep the first} -body {
    list [measure::worst min {-1 -4 -4 2} {a b c d}] [measure::worst max {-7 -2 -2} {a b c}]
} -result {{-4 b} {-2 b}}

test worst-2.1 {unknown kind} -body {
    measure::worst mean {1 2} {a b}
} -returnCodes error -match glob -result {*kind must be min or max*}

test worst-2.2 {unequal lengths} -body {
    measure::worst min {1 2 3} {a b}
} -returnCodes error -match glob -result {*values has 3 values but labels has 2}

test worst-2.3 {empty} -body {
    measure::worst min {} {}
} -returnCodes error -match glob -result {*needs at least 1}

test worst-2.4 {nan} -body {
    measure::worst max {1 nan} {a b}
} -returnCodes error -match glob -result {*not finite*}

# window_charge

test window_charge-1.1 {white noise gives S T / 2} -body {
    set freqs [logspace 1 1e8 20]
    set psd [lrepeat [llength $freqs] 1e-24]
    set charge [measure::window_charge $freqs $psd 80e-6]
    near [expr {$charge ** 2}] [expr {1e-24 * 80e-6 / 2}] 0.01
} -result ok

test window_charge-1.2 {white noise ending at 2/T relies on the tail} -body {
    # the tail above 25 kHz is 5 % of the total
    set freqs [logspace 1 25e3 200]
    set psd [lrepeat [llength $freqs] 1e-24]
    set charge [measure::window_charge $freqs $psd 80e-6]
    near [expr {$charge ** 2}] [expr {1e-24 * 80e-6 / 2}] 0.01
} -result ok

test window_charge-1.3 {1/f noise against the closed form} -body {
    # integral of K/f sinc^2 from f0 up is K T^2 F(u), u = pi f0 T, with
    # F(u) = sin^2(u)/(2u^2) + sin(2u)/(2u) - Ci(2u)
    set window 80e-6
    set k 1e-20
    set freqs [logspace 1 1e8 20]
    set psd {}
    foreach f $freqs {
        lappend psd [expr {$k / $f}]
    }
    set u [expr {$pi * [lindex $freqs 0] * $window}]
    set z [expr {2 * $u}]
    set ci [expr {0.5772156649015329 + log($z) - $z ** 2 / 4 + $z ** 4 / 96}]
    set f [expr {sin($u) ** 2 / (2 * $u ** 2) + sin($z) / $z - $ci}]
    near [measure::window_charge $freqs $psd $window] [expr {sqrt($k * $window ** 2 * $f)}] 0.005
} -result ok

test window_charge-1.4 {first frequency just below 0.1/T} -body {
    set freqs [concat 1240 [logspace 1e4 1e8 20]]
    set psd [lrepeat [llength $freqs] 1e-24]
    expr {[measure::window_charge $freqs $psd 80e-6] > 0}
} -result 1

test window_charge-2.1 {first frequency just above 0.1/T} -body {
    set freqs [concat 1260 [logspace 1e4 1e8 20]]
    measure::window_charge $freqs [lrepeat [llength $freqs] 1e-24] 80e-6
} -returnCodes error -match glob -result {*first frequency 1260.0 Hz is not below 0.1/window*}

test window_charge-2.2 {falling frequencies} -body {
    measure::window_charge {10 5 1} {1e-24 1e-24 1e-24} 80e-6
} -returnCodes error -match glob -result {*freqs must increase}

test window_charge-2.3 {negative psd} -body {
    measure::window_charge {1 10 100} {1e-24 -1e-24 1e-24} 80e-6
} -returnCodes error -match glob -result {*negative*}

test window_charge-2.4 {zero window} -body {
    measure::window_charge {1 10 100} {1e-24 1e-24 1e-24} 0
} -returnCodes error -match glob -result {*window must be positive*}

test window_charge-2.5 {unequal lengths} -body {
    measure::window_charge {1 10 100} {1e-24 1e-24} 80e-6
} -returnCodes error -match glob -result {*freqs has 3 values but psd has 2}

test window_charge-2.6 {nan in the psd} -body {
    measure::window_charge {1 10 100} {1e-24 nan 1e-24} 80e-6
} -returnCodes error -match glob -result {*not finite*}

# band_charge

test band_charge-1.1 {white noise far below 1/T integrates as T^2 S} -body {
    # sinc^2 is 1 to within 0.2 % up to 10 Hz with an 80 us window
    set window 80e-6
    set freqs [logspace 1 1e8 20]
    set psd [lrepeat [llength $freqs] 1e-24]
    near [measure::band_charge $freqs $psd $window 1 10] [expr {$window * sqrt(9 * 1e-24)}] 0.003
} -result ok

test band_charge-1.2 {white noise far above 1/T integrates as S / (2 pi^2 f^2)} -body {
    set freqs [logspace 1 1e8 20]
    set psd [lrepeat [llength $freqs] 1e-24]
    set expected [expr {sqrt(1e-24 / (2 * $pi * $pi) * (1 / 2e6 - 1 / 2e7))}]
    near [measure::band_charge $freqs $psd 80e-6 2e6 2e7] $expected 0.001
} -result ok

test band_charge-1.3 {1/f noise far below 1/T integrates as K T^2 ln(f2 / f1)} -body {
    set window 80e-6
    set k 1e-20
    set freqs [logspace 1 1e8 20]
    set psd {}
    foreach f $freqs {
        lappend psd [expr {$k / $f}]
    }
    near [measure::band_charge $freqs $psd $window 1 100] [expr {$window * sqrt($k * log(100))}] 0.003
} -result ok

test band_charge-1.4 {decades and the tail add up to the whole charge} -body {
    set window 80e-6
    set freqs [logspace 1 1e8 20]
    set psd {}
    foreach f $freqs {
        lappend psd [expr {1e-24 + 1e-20 / $f}]
    }
    set sum 0.0
    foreach from {1 10 100 1e3 1e4 1e5 1e6 1e7} {
        set sum [expr {$sum + [measure::band_charge $freqs $psd $window $from [expr {10 * $from}]] ** 2}]
    }
    set tail [expr {[lindex $psd end] / (2 * $pi * $pi * 1e8)}]
    near [expr {$sum + $tail}] [expr {[measure::window_charge $freqs $psd $window] ** 2}] 1e-9
} -result ok

test band_charge-2.1 {band reaching below the sweep} -body {
    measure::band_charge [logspace 1 1e8 20] [lrepeat 161 1e-24] 80e-6 0.5 10
} -returnCodes error -match glob -result {*band from 0.5 Hz to 10.0 Hz lies outside the sweep*}

test band_charge-2.2 {band reaching above the sweep} -body {
    measure::band_charge [logspace 1 1e8 20] [lrepeat 161 1e-24] 80e-6 1e7 1e9
} -returnCodes error -match glob -result {*lies outside the sweep*}

test band_charge-2.3 {band with its ends swapped} -body {
    measure::band_charge [logspace 1 1e8 20] [lrepeat 161 1e-24] 80e-6 100 10
} -returnCodes error -match glob -result {*band from 100.0 Hz to 10.0 Hz is empty}

test band_charge-2.4 {band end that is not a number} -body {
    measure::band_charge [logspace 1 1e8 20] [lrepeat 161 1e-24] 80e-6 1 ten
} -returnCodes error -match glob -result {*to is not a number: "ten"}

test band_charge-2.5 {nan in the psd} -body {
    measure::band_charge {1 10 100} {1e-24 nan 1e-24} 80e-6 1 10
} -returnCodes error -match glob -result {*not finite*}

# phase_margin

proc poles {freqs gain args} {
    # gain / product of (1 + j f/fp)
    set treal {}
    set timag {}
    foreach f $freqs {
        set re $gain
        set im 0.0
        foreach pole $args {
            set a [expr {$f / $pole}]
            set size [expr {1 + $a * $a}]
            lassign [list [expr {($re + $im * $a) / $size}] [expr {($im - $re * $a) / $size}]] re im
        }
        lappend treal $re
        lappend timag $im
    }
    return [list $treal $timag]
}

test phase_margin-1.1 {two poles against the closed form} -body {
    set gain 1000.0
    set f1 1e3
    set f2 1e6
    set freqs [logspace 1 1e9 100]
    lassign [poles $freqs $gain $f1 $f2] treal timag
    set result [measure::phase_margin $freqs $treal $timag]

    set a [expr {1 / ($f1 * $f2) ** 2}]
    set b [expr {1 / $f1 ** 2 + 1 / $f2 ** 2}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * (1 - $gain ** 2))) / (2 * $a))}]
    set margin [expr {180 - (atan($crossing / $f1) + atan($crossing / $f2)) * 180 / $pi}]
    list [near_abs [dict get $result pm_deg] $margin 0.05] \
            [near [dict get $result crossover_hz] $crossing 0.002] \
            [near [dict get $result dc_gain] $gain 1e-5]
} -result {ok ok ok}

test phase_margin-1.2 {three poles, negative margin past -180 degrees} -body {
    set freqs [logspace 1 1e7 100]
    lassign [poles $freqs 1000.0 1e3 1e3 1e3] treal timag
    set result [measure::phase_margin $freqs $treal $timag]
    set crossing [expr {1e3 * sqrt(1000.0 ** (2.0 / 3) - 1)}]
    set margin [expr {180 - 3 * atan($crossing / 1e3) * 180 / $pi}]
    list [near_abs [dict get $result pm_deg] $margin 0.05] \
            [near [dict get $result crossover_hz] $crossing 0.002]
} -result {ok ok}

test phase_margin-1.3 {conditionally stable, phase dips below -180 and recovers} -body {
    # 1e8 (1 + j f/10k)^2 / (1 + j f/100)^3 crosses 1 near 1 MHz at about -91 degrees
    set freqs [logspace 1 1e8 50]
    set treal {}
    set timag {}
    foreach f $freqs {
        set zero [list 1 [expr {$f / 1e4}]]
        set pole [list 1 [expr {$f / 1e2}]]
        lassign [cdiv [cmul {1e8 0} [cmul $zero $zero]] [cmul $pole [cmul $pole $pole]]] re im
        lappend treal $re
        lappend timag $im
    }
    set result [measure::phase_margin $freqs $treal $timag]

    set low 1e5
    set high 1e7
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set size [expr {1e8 * (1 + ($middle / 1e4) ** 2) / (1 + ($middle / 1e2) ** 2) ** 1.5}]
        if {$size > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180 + (2 * atan($low / 1e4) - 3 * atan($low / 1e2)) * 180 / $pi}]
    list [near_abs [dict get $result pm_deg] $margin 0.05] \
            [near [dict get $result crossover_hz] $low 0.002]
} -result {ok ok}

# |T| falls from +20 dB to -10 dB at 1 kHz, rises to +10 dB at 10 kHz and
# falls to -20 dB at 1 MHz, crossing 1 at 10^(7/3), 10^3.5 and 10^(14/3) Hz.
# The phase is a straight line in log f, so every crossing is exact.
proc three_crossings {phaseAt10 degreesPerDecade} {
    set freqs {}
    set treal {}
    set timag {}
    for {set k 0} {$k <= 50} {incr k} {
        set decades [expr {1 + $k / 10.0}]
        if {$decades <= 3} {
            set db [expr {20 - 15 * ($decades - 1)}]
        } elseif {$decades <= 4} {
            set db [expr {-10 + 20 * ($decades - 3)}]
        } else {
            set db [expr {10 - 15 * ($decades - 4)}]
        }
        set magnitude [expr {10 ** ($db / 20.0)}]
        set phase [expr {($phaseAt10 + $degreesPerDecade * ($decades - 1)) * acos(-1) / 180}]
        lappend freqs [expr {10 ** $decades}]
        lappend treal [expr {$magnitude * cos($phase)}]
        lappend timag [expr {$magnitude * sin($phase)}]
    }
    return [list $freqs $treal $timag]
}

test phase_margin-1.4 {three crossings, worst last} -body {
    set result [measure::phase_margin {*}[three_crossings -90 -20]]
    list [near_abs [dict get $result pm_deg] [expr {50.0 / 3}] 1e-6] \
            [near [dict get $result crossover_hz] [expr {10 ** (14.0 / 3)}] 1e-6]
} -result {ok ok}

test phase_margin-1.5 {three crossings, worst first} -body {
    set result [measure::phase_margin {*}[three_crossings -170 20]]
    list [near_abs [dict get $result pm_deg] [expr {110.0 / 3}] 1e-6] \
            [near [dict get $result crossover_hz] [expr {10 ** (7.0 / 3)}] 1e-6]
} -result {ok ok}

test phase_margin-2.1 {DC gain below 1} -body {
    set freqs [logspace 1 1e6 10]
    measure::phase_margin $freqs {*}[poles $freqs 0.5 1e3]
} -returnCodes error -match glob -result {*DC loop gain 0.5 is below 1}

test phase_margin-2.2 {never crosses 1} -body {
    set freqs [logspace 1 1e3 10]
    measure::phase_margin $freqs {*}[poles $freqs 10.0 1e3]
} -returnCodes error -match glob -result {*never crosses 1*}

test phase_margin-2.3 {falling frequencies} -body {
    measure::phase_margin {100 10 1} {10 1 0.1} {0 0 0}
} -returnCodes error -match glob -result {*freqs must increase}

test phase_margin-2.4 {unequal lengths} -body {
    measure::phase_margin {1 10 100} {10 1 0.1} {0 0}
} -returnCodes error -match glob -result {*freqs has 3 values but timag has 2}

# tian

test tian-1.1 {ideal unilateral loop returns the forward gain} -body {
    # v1 = 1/(1 + A), i1 = 0, v2 = 0, i2 = 1 for A = 50 - 30j
    set size [expr {51.0 ** 2 + 30.0 ** 2}]
    set result [measure::tian {1} [expr {51.0 / $size}] [expr {30.0 / $size}] 0 0 0 0 1 0]
    lassign [lindex $result 0] re im
    list [near $re 50.0 1e-12] [near $im -30.0 1e-12]
} -result {ok ok}

# loop gain of tests/cases/tian_loop.cir, gm (Zout || Zdivider) Zbottom / Zdivider
proc tian_loop_gain {f} {
    set w [expr {2 * acos(-1) * $f}]
    set zOut [cdiv {1e5 0} [list 1 [expr {$w * 1e5 * 10e-12}]]]
    set zBottom [cdiv {1e5 0} [list 1 [expr {$w * 1e5 * 0.5e-12}]]]
    set zDivider [cadd {1e5 0} $zBottom]
    set zLoad [cdiv [cmul $zOut $zDivider] [cadd $zOut $zDivider]]
    cmul {1e-3 0} [cmul $zLoad [cdiv $zBottom $zDivider]]
}

test tian-1.2 {ngspice probe on a VCCS loop against the analytic loop gain} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-[pid]]
    file mkdir $scratch
    set previous [pwd]
} -body {
    # wrdata writes into the working directory
    cd $scratch
    try {
        exec ngspice -b [file join $cases tian_loop.cir] 2>@1
    } finally {
        cd $previous
    }
    set run1 [measure::read_table [file join $scratch tian_run1.dat]]
    set run2 [measure::read_table [file join $scratch tian_run2.dat]]
    set freqs [measure::column $run1 frequency]
    set arguments [list $freqs]
    foreach run [list $run1 $run2] {
        foreach name {v(probe).re v(probe).im i(vprobe).re i(vprobe).im} {
            lappend arguments [measure::column $run $name]
        }
    }
    set loop [measure::tian {*}$arguments]

    # largest relative error over the sweep
    set largest 0.0
    set treal {}
    set timag {}
    foreach f $freqs point $loop {
        lassign [tian_loop_gain $f] re im
        lassign $point measuredRe measuredIm
        set largest [expr {max($largest, hypot($measuredRe - $re, $measuredIm - $im) / hypot($re, $im))}]
        lappend treal $measuredRe
        lappend timag $measuredIm
    }
    set result [measure::phase_margin $freqs $treal $timag]

    # crossover of the analytic loop gain by bisection
    set low 1e5
    set high 1e8
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [tian_loop_gain $middle] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [tian_loop_gain $low] re im
    set margin [expr {180 + atan2($im, $re) * 180 / $pi}]
    lassign [tian_loop_gain [lindex $freqs 0]] re im

    list [near_abs $largest 0.0 0.02] \
            [near_abs [dict get $result pm_deg] $margin 1.0] \
            [near [dict get $result crossover_hz] $low 0.02] \
            [near [dict get $result dc_gain] [expr {hypot($re, $im)}] 0.02] \
            [expr {$margin > 45 && $margin < 55}]
} -cleanup {
    file delete -force $scratch
} -result {ok ok ok ok 1}

test tian-2.1 {unequal lengths} -body {
    measure::tian {1 2} {1 1} {0 0} {0 0} {0 0} {0 0} {0 0} {1} {0 0}
} -returnCodes error -match glob -result {*freqs has 2 values but i2re has 1}

test tian-2.2 {nan} -body {
    measure::tian {1} {nan} {0} {0} {0} {0} {0} {1} {0}
} -returnCodes error -match glob -result {*v1re element 0 is not finite*}

cleanupTests
