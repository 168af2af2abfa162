package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set tools [file normalize [file join $here .. tools]]

# running a post-script

# Runs tools/<bench>.tcl as signoff does, on the case folder given relative
# to tests/cases (none leaves SIGNOFF_DIR unset). The environment of the
# test run is restored afterwards.
proc post {bench folder {temperature {}} args} {
    global env cases tools
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) [file join $cases $folder]
    }
    if {$temperature ne ""} {
        set env(SIGNOFF_TEMP) $temperature
    }
    set code 0
    try {
        set output [exec [info nameofexecutable] [file join $tools $bench.tcl] {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    } finally {
        array unset env SIGNOFF_*
        array set env $saved
    }

    set figures {}
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^# (.*)$} $line -> text]} {
            lappend notes $text
        }
    }
    return [dict create code $code output $output figures $figures notes $notes]
}

# comparison helpers

proc names {run} {
    dict keys [dict get $run figures]
}

proc figure {run name expected {relative 1e-5}} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        return "no $name in: [dict get $run output]"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$name = $value, expected $expected within [expr {100.0 * $relative}] %"
}

proc figure_abs {run name expected absolute} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        return "no $name in: [dict get $run output]"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $absolute} {
        return ok
    }
    return "$name = $value, expected $expected within $absolute"
}

proc fails {run pattern} {
    set code [dict get $run code]
    set output [dict get $run output]
    if {$code == 0} {
        return "exited 0: $output"
    }
    if {![string match $pattern $output]} {
        return "exited $code with: $output"
    }
    return ok
}

set boltzmann 1.380649e-23
set electron 1.602176634e-19
set pi [expr {acos(-1.0)}]

# efficiency

# Every pixel injects 0.99 of its current with a 0.1 (pixel - 3) mV offset,
# except one at slope 0.97, one whose slope at 1 nA is 0.96 and two with
# larger offsets. Tail and pixel 0 output voltages are set per level at 5 nA.

test efficiency-1.1 {worst incremental efficiency and offset at pixel 0, int top} -body {
    set run [post efficiency efficiency/first]
    list [dict get $run code] [names $run] \
            [figure $run incremental 0.97] [figure $run at_1na 0.96] \
            [figure $run offset_mv 0.8] [figure $run vsd_mp_v 0.33] \
            [figure $run tail_headroom_v 0.5] [dict get $run notes]
} -result {0 {incremental at_1na offset_mv vsd_mp_v tail_headroom_v} ok ok ok ok ok {{lowest incremental efficiency at pixel 0, int top} {lowest efficiency at 1 nA at pixel 7, int bottom} {largest detector-bias offset at 2.5 nA at pixel 0, int top}}}

test efficiency-1.2 {worst incremental efficiency and offset at pixel 7, int bottom} -body {
    set run [post efficiency efficiency/last]
    list [dict get $run code] \
            [figure $run incremental 0.97] [figure $run at_1na 0.96] \
            [figure $run offset_mv -0.75] [figure $run vsd_mp_v 0.28] \
            [figure $run tail_headroom_v 0.48] [dict get $run notes]
} -result {0 ok ok ok ok ok {{lowest incremental efficiency at pixel 7, int bottom} {lowest efficiency at 1 nA at pixel 0, int top} {largest detector-bias offset at 2.5 nA at pixel 7, int bottom}}}

test efficiency-2.1 {missing level file} -body {
    fails [post efficiency efficiency/missing_file] {*no such file:*efficiency_bottom.txt*}
} -result ok

test efficiency-2.2 {missing tail column} -body {
    fails [post efficiency efficiency/missing_column] {*no column "tail"*}
} -result ok

test efficiency-2.3 {last line cut short} -body {
    fails [post efficiency efficiency/garbled] {*efficiency_top.txt line 8: 10 fields, the header has 21*}
} -result ok

# spread

# offsets of -1 -3 -2 0 -1 1 -2 0 mV have a mean of -1 mV and squares of
# 12 mV^2 about it

test spread-1.1 {known offsets} -body {
    set run [post spread spread/offsets]
    list [dict get $run code] [names $run] \
            [figure $run vdet_var_mv2 [expr {12.0 / 7}]] [figure $run mean_offset_mv -1.0]
} -result {0 {vdet_var_mv2 mean_offset_mv} ok ok}

test spread-2.1 {missing file} -body {
    fails [post spread spread] {*no such file:*spread.txt*}
} -result ok

test spread-2.2 {missing common column} -body {
    fails [post spread spread/missing_column] {*no column "detector_common"*}
} -result ok

test spread-2.3 {nan in a line} -body {
    fails [post spread spread/garbled] {*spread.txt line 5 value is not finite: "-nan"*}
} -result ok

# swing

# Reads fall 90 mV apart from 1.21 V. One column lifts read 10 by 20 mV,
# which leaves 0.81 V of linear swing. Two columns bow over reads 0 to 8 by
# 8 and 4 mV at the middle, and such a parabola fits a line to within 7/12
# of its peak. Samples move 0.2 mV from 450 ns and -0.1 mV to 550 ns except
# where named.

test swing-1.1 {worst column and read first} -body {
    set run [post swing swing/first]
    list [dict get $run code] [names $run] \
            [figure $run linear_swing_v 0.81] [figure $run inl_pct [expr {100.0 * 7 / 12 * 0.008 / 0.8}]] \
            [figure $run settle_mv 0.6] [figure $run settle_early_mv 0.9] \
            [figure $run settle_both_mv 0.9] [dict get $run notes]
} -result {0 {linear_swing_v inl_pct settle_mv settle_early_mv settle_both_mv} ok ok ok ok ok {{smallest linear swing at column 3} {largest INL over the first 0.8 V at column 0} {largest move from 500 to 550 ns at column 0, read 0 at 0.000 V of swing} {largest move from 450 to 500 ns at column 0, read 0 at 0.000 V of swing}}}

test swing-1.2 {worst column and read last} -body {
    set run [post swing swing/last]
    list [dict get $run code] \
            [figure $run linear_swing_v 0.81] [figure $run inl_pct [expr {100.0 * 7 / 12 * 0.008 / 0.8}]] \
            [figure $run settle_mv 1.1] [figure $run settle_early_mv 0.5] \
            [figure $run settle_both_mv 1.1] [dict get $run notes]
} -result {0 ok ok ok ok ok {{smallest linear swing at column 4} {largest INL over the first 0.8 V at column 7} {largest move from 500 to 550 ns at column 7, read 11 at 0.990 V of swing} {largest move from 450 to 500 ns at column 7, read 11 at 0.990 V of swing}}}

test swing-1.3 {two columns of the core} -body {
    set run [post swing swing/core {} 2]
    list [dict get $run code] \
            [figure $run settle_mv 0.7] [figure $run settle_early_mv 1.3] \
            [figure $run settle_both_mv 1.3] [lrange [dict get $run notes] 2 3]
} -result {0 ok ok ok {{largest move from 500 to 550 ns at column 0, read 5 at 0.450 V of swing} {largest move from 450 to 500 ns at column 1, read 2 at 0.180 V of swing}}}

test swing-1.4 {two columns read as eight} -body {
    fails [post swing swing/core] {*no column "col2_450"*}
} -result ok

test swing-2.4 {column count not a number} -body {
    fails [post swing swing/core {} two] {*column count must be a positive whole number, got "two"*}
} -result ok

test swing-2.1 {missing file} -body {
    fails [post swing swing] {*no such file:*swing.txt*}
} -result ok

test swing-2.2 {missing 550 ns column} -body {
    fails [post swing swing/missing_column] {*no column "col7_550"*}
} -result ok

test swing-2.3 {message in place of a line} -body {
    fails [post swing swing/garbled] {*swing.txt line 13: 5 fields, the header has 25*}
} -result ok

# noise

# White output noise whose charge in 80 us is 1000 electrons, 0.5 pF on the
# integration node and a follower gain of 0.9. The readout part is 120 uV rms
# on the column, referred back through the follower gain.
proc noise_expected {celsius} {
    global boltzmann electron
    set kelvin [expr {$celsius + 273.15}]
    set reset [expr {sqrt($boltzmann * $kelvin * 0.5e-12) / $electron}]
    set read [expr {1.2e-4 * 0.5e-12 / (0.9 * $electron)}]
    return [list $reset $read [expr {sqrt(1000.0 ** 2 + $reset ** 2 + $read ** 2)}]]
}

test noise-1.1 {white noise at 27 C} -body {
    set run [post noise noise/white 27]
    lassign [noise_expected 27] reset read input
    list [dict get $run code] [names $run] \
            [figure $run amplifier_e 1000.0 0.005] [figure $run reset_e $reset] \
            [figure $run read_e $read] [figure $run input_e $input 0.005] \
            [expr {abs($reset - 284.1) < 0.1}]
} -result {0 {amplifier_e reset_e read_e input_e amplifier_decade_1hz_e amplifier_decade_10hz_e amplifier_decade_100hz_e amplifier_decade_1khz_e amplifier_decade_10khz_e amplifier_decade_100khz_e amplifier_decade_1mhz_e amplifier_decade_10mhz_e amplifier_below_100hz_e correlated_double_read_e} ok ok ok ok 1}

test noise-1.2 {white noise at -40 C} -body {
    set run [post noise noise/white -40]
    lassign [noise_expected -40] reset read input
    list [dict get $run code] \
            [figure $run amplifier_e 1000.0 0.005] [figure $run reset_e $reset] \
            [figure $run read_e $read] [figure $run input_e $input 0.005]
} -result {0 ok ok ok ok}

# White noise S with S T / 2 = (1000 e)^2 gives T sqrt(S (f2 - f1)) far below 1/T,
# 37.9 e from 1 to 10 Hz and 125.9 e from 1 to 100 Hz.
test noise-1.3 {white noise by decade} -body {
    set run [post noise noise/white 27]
    set window 80e-6
    set density [expr {2.0 * 1000.0 ** 2 / $window}]
    lassign [noise_expected 27] reset read input
    set decades 0.0
    foreach name {1hz 10hz 100hz 1khz 10khz 100khz 1mhz 10mhz} {
        set decades [expr {$decades + [dict get $run figures amplifier_decade_${name}_e] ** 2}]
    }
    list [figure $run amplifier_decade_1hz_e [expr {$window * sqrt(9 * $density)}] 0.005] \
            [figure $run amplifier_below_100hz_e [expr {$window * sqrt(99 * $density)}] 0.005] \
            [expr {$decades < 1000.0 ** 2 && $decades > 0.99 * 1000.0 ** 2}] \
            [figure $run correlated_double_read_e [expr {sqrt(1000.0 ** 2 + 2 * $read ** 2)}] 0.005]
} -result {ok ok 1 ok}

test noise-2.1 {missing parts file} -body {
    fails [post noise noise/missing_file 27] {*no such file:*noise_parts.txt*}
} -result ok

test noise-2.2 {missing follower gain} -body {
    fails [post noise noise/missing_column 27] {*no column "follower_gain"*}
} -result ok

test noise-2.3 {line with one field} -body {
    fails [post noise noise/garbled 27] {*noise.txt line 21: 1 fields, the header has 2*}
} -result ok

test noise-2.4 {temperature not set} -body {
    fails [post noise noise/white] {*SIGNOFF_TEMP is not set*}
} -result ok

# frame

# Signals of 5 mV + 150 mV/nA with reset levels 1 mV apart. An 8 mV bump on
# pixel k of the eight is left at (1 - 1/8 - (k - 3.5)^2 / 42) of its size
# by the fit, which tilts by 8 mV (k - 3.5) / (42 x 0.625 nA). The supply
# delivers 2.4 uW, so its branch current is negative.

test frame-1.1 {bump on pixel 3} -body {
    set run [post frame frame/middle]
    set signals {}
    foreach pixel {0 1 2 3 4 5 6 7} expected {5 98.75 192.5 294.25 380 473.75 567.5 661.25} {
        lappend signals [figure $run signal${pixel}_mv $expected]
    }
    list [dict get $run code] [names $run] $signals \
            [figure $run error_pct [expr {100.0 * (1 - 1 / 8.0 - 0.25 / 42) * 0.008 / 0.8}]] \
            [figure $run gain_mv_per_na [expr {150 + 8.0 * (3 - 3.5) / (42 * 0.625)}]] \
            [figure $run dark_mv [expr {5 + 8.0 / 6}]] [figure $run power_uw 0.3]
} -result {0 {signal0_mv signal1_mv signal2_mv signal3_mv signal4_mv signal5_mv signal6_mv signal7_mv error_pct gain_mv_per_na dark_mv power_uw} {ok ok ok ok ok ok ok ok} ok ok ok ok}

test frame-1.2 {bump on pixel 7} -body {
    set run [post frame frame/edge]
    list [dict get $run code] [figure $run signal7_mv 653.25] \
            [figure $run error_pct [expr {100.0 * (1 - 1 / 8.0 - 3.5 ** 2 / 42) * 0.008 / 0.8}]] \
            [figure $run gain_mv_per_na [expr {150 - 8.0 * (7 - 3.5) / (42 * 0.625)}]] \
            [figure $run dark_mv [expr {5 + 8.0 / 6}]]
} -result {0 ok ok ok ok}

test frame-2.1 {reversed supply current} -body {
    fails [post frame frame/reversed_supply] {*supply power is not positive*}
} -result ok

test frame-2.2 {missing file} -body {
    fails [post frame frame] {*no such file:*frame.txt*}
} -result ok

test frame-2.3 {missing supply column} -body {
    fails [post frame frame/missing_column] {*no column "supply_power"*}
} -result ok

test frame-2.4 {word in a line} -body {
    fails [post frame frame/garbled] {*frame.txt line 6: not a number: "overflow"*}
} -result ok

test frame-2.5 {ninth row} -body {
    fails [post frame frame/nine_rows] *
} -result ok

# overrange

# Normal signals near 0.38 V, pixel 0 0.8 V off in the over-range frame and
# the others 0.1 mV off there and 0.2 mV off in the recovery frame, except
# where the case names a larger error.

test overrange-1.1 {worst neighbour at pixel 1, over-range frame} -body {
    set run [post overrange overrange/first]
    list [dict get $run code] [names $run] \
            [figure $run recovery_pct [expr {100 * 0.002 / 0.8}]] \
            [figure $run neighbour_pct [expr {100 * 0.0008 / 0.8}]] [dict get $run notes]
} -result {0 {recovery_pct neighbour_pct} ok ok {{largest neighbour error at pixel 1, over frame}}}

test overrange-1.2 {worst neighbour at pixel 7, recovery frame} -body {
    set run [post overrange overrange/last]
    list [dict get $run code] \
            [figure $run recovery_pct [expr {100 * 0.0012 / 0.8}]] \
            [figure $run neighbour_pct [expr {100 * 0.0009 / 0.8}]] [dict get $run notes]
} -result {0 ok ok {{largest neighbour error at pixel 7, recovery frame}}}

test overrange-2.1 {missing file} -body {
    fails [post overrange overrange] {*no such file:*overrange.txt*}
} -result ok

test overrange-2.2 {missing recovery column} -body {
    fails [post overrange overrange/missing_column] {*no column "recovery"*}
} -result ok

test overrange-2.3 {last line cut short} -body {
    fails [post overrange overrange/garbled] {*overrange.txt line 9: 2 fields, the header has 4*}
} -result ok

# startup

# Third frames at 95 % of the integrated charge, first frames 0.1 mV off
# except where the case names a larger error.

test startup-1.1 {worst low pixel 0, worst middle pixel 5, worst high pixel 3} -body {
    set run [post startup startup/first]
    list [dict get $run code] [names $run] \
            [figure $run low_error_pct [expr {100 * 0.02 / 0.8}]] \
            [figure $run mid_error_pct [expr {100 * 0.001 / 0.8}]] \
            [figure $run high_error_pct [expr {100 * 0.004 / 0.8}]] [dict get $run notes]
} -result {0 {low_error_pct mid_error_pct high_error_pct} ok ok ok {{worst first-frame error at 0.625 nA at pixel 0} {worst first-frame error at 1.25 and 2.0 nA at pixel 5} {worst first-frame error at 5.0 nA at pixel 3}}}

test startup-1.2 {worst low pixel 6, worst middle pixel 4, worst high pixel 7} -body {
    set run [post startup startup/last]
    list [dict get $run code] \
            [figure $run low_error_pct [expr {100 * 0.016 / 0.8}]] \
            [figure $run mid_error_pct [expr {100 * 0.003 / 0.8}]] \
            [figure $run high_error_pct [expr {100 * 0.012 / 0.8}]] [dict get $run notes]
} -result {0 ok ok ok {{worst first-frame error at 0.625 nA at pixel 6} {worst first-frame error at 1.25 and 2.0 nA at pixel 4} {worst first-frame error at 5.0 nA at pixel 7}}}

test startup-2.1 {missing file} -body {
    fails [post startup startup] {*no such file:*startup.txt*}
} -result ok

test startup-2.2 {missing third frame} -body {
    fails [post startup startup/missing_column] {*no column "third_frame"*}
} -result ok

test startup-2.3 {word in a line} -body {
    fails [post startup startup/garbled] {*startup.txt line 5: not a number: "overflow"*}
} -result ok

test startup-2.4 {no pixel at the low current} -body {
    fails [post startup startup/high_only] {*no pixel at 0.625 nA*}
} -result ok

test startup-2.5 {no pixel in the middle of the range} -body {
    fails [post startup startup/no_middle] {*no pixel at 1.25 nA*}
} -result ok

# shared_column

# The row alone reads 2 mV plus 90 mV a pixel. Shared signals are the same
# except where the case moves them.

test shared_column-1.1 {worst pixel first, the change below the signal} -body {
    set run [post shared_column shared_column/first]
    list [dict get $run code] [names $run] \
            [figure $run signal_change_pct [expr {100 * 0.004 / 0.8}]] [dict get $run notes]
} -result {0 signal_change_pct ok {{largest change of the signal on shared columns at pixel 0}}}

test shared_column-1.2 {worst pixel last, the change above the signal} -body {
    set run [post shared_column shared_column/last]
    list [dict get $run code] \
            [figure $run signal_change_pct [expr {100 * 0.003 / 0.8}]] [dict get $run notes]
} -result {0 ok {{largest change of the signal on shared columns at pixel 7}}}

test shared_column-2.1 {missing file} -body {
    fails [post shared_column shared_column] {*no such file:*shared_column.txt*}
} -result ok

test shared_column-2.2 {missing shared signal} -body {
    fails [post shared_column shared_column/missing_column] {*no column "shared_signal"*}
} -result ok

test shared_column-2.3 {word in a line} -body {
    fails [post shared_column shared_column/garbled] {*shared_column.txt line 7: not a number: "overflow"*}
} -result ok

test shared_column-2.4 {row alone reads nothing} -body {
    fails [post shared_column shared_column/flat] {*row alone gives no rising signals*}
} -result ok

test shared_column-2.5 {row alone spans 0.315 V} -body {
    fails [post shared_column shared_column/small] {*spans less than half of full scale*}
} -result ok

test shared_column-2.6 {row alone falls at pixel 2} -body {
    fails [post shared_column shared_column/falling] {*row alone gives no rising signals*}
} -result ok

# column_load

# Every column takes 5 pA and 2 fF in both states except where a case puts
# its worst. Rows follow from (1000 fF + C) / (C + 0.125 fF/um times the row
# height).

test column_load-1.1 {worst first, a current out of the row} -body {
    set run [post column_load column_load/first {} 87]
    list [dict get $run code] [names $run] [figure $run column_current_pa -30] \
            [figure $run column_capacitance_ff 4] [figure $run rows_per_column 67] \
            [lrange [dict get $run notes] 0 1]
} -result {0 {column_current_pa column_capacitance_ff rows_per_column} ok ok ok {{largest current into a column from an unselected row at column 0 at 0.00 V, integration node at the top} {largest capacitance of an unselected row on a column at column 0 at 0.00 V, integration node at the top}}}

test column_load-1.2 {worst last, a current into the row} -body {
    set run [post column_load column_load/last {} 87]
    list [dict get $run code] [figure $run column_current_pa 40] \
            [figure $run column_capacitance_ff 5] [figure $run rows_per_column 63] \
            [lrange [dict get $run notes] 0 1]
} -result {0 ok ok ok {{largest current into a column from an unselected row at column 7 at 1.50 V, integration node at the bottom} {largest capacitance of an unselected row on a column at column 7 at 1.50 V, integration node at the bottom}}}

test column_load-1.3 {a longer column a row allows fewer rows} -body {
    set run [post column_load column_load/last {} 200]
    list [dict get $run code] [figure $run rows_per_column 33]
} -result {0 ok}

test column_load-2.1 {no column length} -body {
    fails [post column_load column_load/last] {*the undrawn column length of a row in um must be given, got ""*}
} -result ok

test column_load-2.2 {column length not a number} -body {
    fails [post column_load column_load/last {} tall] {*the undrawn column length of a row in um must be given, got "tall"*}
} -result ok

test column_load-2.3 {missing file} -body {
    fails [post column_load column_load/no_bottom {} 87] {*no such file:*column_load_bottom.txt*}
} -result ok

test column_load-2.4 {missing capacitance} -body {
    fails [post column_load column_load/missing_column {} 87] {*no column "capacitance3"*}
} -result ok

test column_load-2.5 {word in a line} -body {
    fails [post column_load column_load/garbled {} 87] {*column_load_top.txt line 5: not a number: "overflow"*}
} -result ok

test column_load-2.6 {sweep ends at 1 V} -body {
    fails [post column_load column_load/short {} 87] {*the top run does not sweep the column from 0 to 1.2 V*}
} -result ok

test column_load-2.7 {negative capacitance} -body {
    fails [post column_load column_load/negative {} 87] {*no capacitance on the column at column 4 at 0.60 V, integration node at the bottom*}
} -result ok

# loop

# Each pair of runs holds T = 100 / ((1 + j f/1 kHz) (1 + j f/fp)), 10
# points a decade, at 0.5, 2 and 10 nA for the rows and 15 and 20 nA over
# range. The single loops have fp = 60, 150, 300, 70 and 100 kHz and the
# common loops 300, 150, 80, 90 and 40 kHz, so the worst single margins are
# the first of each range and the worst common ones the last.
proc two_pole_margin {pole} {
    global pi
    set a [expr {1 / (1e3 * $pole) ** 2}]
    set b [expr {1 / 1e3 ** 2 + 1 / $pole ** 2}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * (1 - 100.0 ** 2))) / (2 * $a))}]
    list [expr {180 - (atan($crossing / 1e3) + atan($crossing / $pole)) * 180 / $pi}] $crossing
}

proc loop_note {note} {
    if {![regexp {^(\w+): worst at (\S+) nA, crossover (\S+) kHz, loop gain (\S+)$} \
            $note -> kind current crossover gain]} {
        return "unexpected note: $note"
    }
    return [list $kind $current $crossover $gain]
}

test loop-1.1 {worst single margin first, worst common margin last} -body {
    set run [post loop loop/margins]
    lassign [two_pole_margin 60e3] single singleCrossing
    lassign [two_pole_margin 80e3] common commonCrossing
    lassign [two_pole_margin 70e3] overSingle overSingleCrossing
    lassign [two_pole_margin 40e3] overCommon overCommonCrossing
    set notes {}
    foreach note [dict get $run notes] crossing [list $singleCrossing $commonCrossing $overSingleCrossing $overCommonCrossing] {
        lassign [loop_note $note] kind current crossover gain
        lappend notes [list $kind $current [expr {abs($crossover * 1e3 / $crossing - 1) < 0.01}] $gain]
    }
    list [dict get $run code] [names $run] \
            [figure_abs $run phase_margin_deg $single 0.2] \
            [figure_abs $run common_phase_margin_deg $common 0.2] \
            [figure_abs $run overrange_phase_margin_deg $overSingle 0.2] \
            [figure_abs $run overrange_common_phase_margin_deg $overCommon 0.2] $notes
} -result {0 {phase_margin_deg common_phase_margin_deg overrange_phase_margin_deg overrange_common_phase_margin_deg} ok ok ok ok {{phase_margin_deg 0.5 1 100} {common_phase_margin_deg 10 1 100} {overrange_phase_margin_deg 15 1 100} {overrange_common_phase_margin_deg 20 1 100}}}

test loop-2.1 {missing current-injection run} -body {
    fails [post loop loop/missing_file] {*no such file:*loop_common_0_current.txt*}
} -result ok

test loop-2.2 {missing probe current} -body {
    fails [post loop loop/missing_column] {*no column "i(vprobe0).re"*}
} -result ok

test loop-2.3 {word in a line} -body {
    fails [post loop loop/garbled] {*loop_common_0_voltage.txt line 10: not a number: "overflow"*}
} -result ok

# every post-script

test posts-2.1 {no SIGNOFF_DIR} -body {
    set results {}
    foreach bench {efficiency spread swing noise frame loop overrange startup} {
        lappend results [fails [post $bench {} 27] {*SIGNOFF_DIR is not set*}]
    }
    return $results
} -result {ok ok ok ok ok ok ok ok}

cleanupTests
