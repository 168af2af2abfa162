namespace eval measure {
    namespace export {[a-z]*}
}

# error reporting

proc measure::Fail {message} {
    # name the public procedure that was called, not the helper that noticed
    set who measure
    for {set level [expr {[info level] - 1}]} {$level > 0} {incr level -1} {
        set command [namespace tail [lindex [info level $level] 0]]
        if {[string match {[a-z]*} $command] && [info procs ::measure::$command] ne ""} {
            set who measure::$command
            break
        }
    }
    return -code error -errorcode {MEASURE} "$who: $message"
}

# input checks

proc measure::Finite {label value} {
    if {![string is double -strict $value]} {
        Fail "$label is not a number: \"$value\""
    }
    if {[catch {expr {double($value)}} number] || abs($number) > 1.7976931348623157e308} {
        Fail "$label is not finite: \"$value\""
    }
    return $number
}

proc measure::Numbers {label values {minimum 1}} {
    if {![string is list $values]} {
        Fail "$label is not a list"
    }
    set count [llength $values]
    if {$count < $minimum} {
        Fail "$label has $count values, needs at least $minimum"
    }
    set numbers {}
    set index 0
    foreach value $values {
        lappend numbers [Finite "$label element $index" $value]
        incr index
    }
    return $numbers
}

proc measure::SameLength {labelA listA labelB listB} {
    if {[llength $listA] != [llength $listB]} {
        Fail "$labelA has [llength $listA] values but $labelB has [llength $listB]"
    }
}

proc measure::Direction {label values} {
    set sign 0
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        set step [expr {$value > $previous ? 1 : ($value < $previous ? -1 : 0)}]
        if {$step == 0 || ($sign != 0 && $step != $sign)} {
            Fail "$label is not strictly monotonic at element $index ($previous, $value)"
        }
        set sign $step
        set previous $value
    }
    return $sign
}

# table reading

proc measure::read_table {path} {
    if {![file isfile $path]} {
        Fail "no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[string is double -strict [lindex $fields 0]]} {
                Fail "$path line $lineNumber: expected a header of column names, found numbers"
            }
            set names [ColumnNames $path $fields]
            set width [llength $fields]
            continue
        }
        if {[llength $fields] != $width} {
            Fail "$path line $lineNumber: [llength $fields] fields, the header has $width"
        }
        set row {}
        foreach field $fields {
            if {![string is double -strict $field]} {
                Fail "$path line $lineNumber: not a number: \"$field\""
            }
            lappend row [Finite "$path line $lineNumber value" $field]
        }
        lappend rows $row
    }
    if {[llength $names] == 0} {
        Fail "$path is empty"
    }
    if {[llength $rows] == 0} {
        Fail "$path has a header but no data"
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        dict set columns $name $values
        incr index
    }
    return [dict create names $names columns $columns]
}

proc measure::ColumnNames {path fields} {
    # ngspice writes a complex vector as two adjacent columns of the same name
    set names {}
    set count [llength $fields]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $fields $index]
        if {$index + 1 < $count && [lindex $fields $index+1] eq $name} {
            lappend names $name.re $name.im
            incr index
        } else {
            lappend names $name
        }
    }
    set seen {}
    foreach name $names {
        if {$name in $seen} {
            Fail "$path: column name \"$name\" appears more than once"
        }
        lappend seen $name
    }
    return $names
}

proc measure::column {table name} {
    if {[catch {dict exists $table columns} found] || !$found} {
        Fail "not a table from measure::read_table"
    }
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        Fail "no column \"$name\" (columns: [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# interpolation and slope

proc measure::interp {xs ys x} {
    set xs [Numbers xs $xs 2]
    set ys [Numbers ys $ys 2]
    SameLength xs $xs ys $ys
    set x [Finite x $x]
    set direction [Direction xs $xs]
    return [Interpolate $xs $ys $x $direction]
}

proc measure::Interpolate {xs ys x direction} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$direction * ($x - $first) < 0 || $direction * ($last - $x) < 0} {
        Fail "x = $x lies outside the data ($first to $last)"
    }

    # bisection for the interval holding x
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$direction * ([lindex $xs $middle] - $x) <= 0} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc measure::slope_at {xs ys x step} {
    set xs [Numbers xs $xs 2]
    set ys [Numbers ys $ys 2]
    SameLength xs $xs ys $ys
    set x [Finite x $x]
    set step [Finite step $step]
    if {$step <= 0} {
        Fail "step must be positive, got $step"
    }
    set direction [Direction xs $xs]
    set above [Interpolate $xs $ys [expr {$x + $step}] $direction]
    set below [Interpolate $xs $ys [expr {$x - $step}] $direction]
    return [expr {($above - $below) / (2.0 * $step)}]
}

# straight-line fits

proc measure::Fit {xs ys} {
    set count [llength $xs]
    set sumX 0.0
    set sumY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $meanX}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        Fail "needs at least 2 distinct x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meanY - $slope * $meanX}]]
}

proc measure::Residual {xs ys} {
    lassign [Fit $xs $ys] slope intercept
    set largest 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($slope * $x + $intercept))}]
        if {$distance > $largest} {
            set largest $distance
        }
    }
    return $largest
}

proc measure::linefit {xs ys} {
    set xs [Numbers xs $xs 2]
    set ys [Numbers ys $ys 2]
    SameLength xs $xs ys $ys
    return [Fit $xs $ys]
}

proc measure::max_residual {xs ys} {
    set xs [Numbers xs $xs 2]
    set ys [Numbers ys $ys 2]
    SameLength xs $xs ys $ys
    return [Residual $xs $ys]
}

proc measure::inl_pct {xs ys span} {
    set span [Finite span $span]
    if {$span <= 0} {
        Fail "span must be positive, got $span"
    }
    return [expr {100.0 * [max_residual $xs $ys] / $span}]
}

proc measure::linear_swing {xs ys limit_pct} {
    set xs [Numbers xs $xs 3]
    set ys [Numbers ys $ys 3]
    SameLength xs $xs ys $ys
    set limit [Finite limit_pct $limit_pct]
    if {$limit <= 0} {
        Fail "limit_pct must be positive, got $limit"
    }

    # sort by x, point 0 is the dark level
    set points {}
    foreach x $xs y $ys {
        lappend points [list $x $y]
    }
    set points [lsort -real -index 0 $points]
    set sortedX {}
    set sortedY {}
    foreach point $points {
        lassign $point x y
        if {[llength $sortedX] > 0 && $x == [lindex $sortedX end]} {
            Fail "x value $x appears more than once"
        }
        lappend sortedX $x
        lappend sortedY $y
    }

    # grow the prefix until the fit residual leaves the limit
    set dark [lindex $sortedY 0]
    set best [expr {abs([lindex $sortedY 1] - $dark)}]
    for {set last 2} {$last < [llength $sortedX]} {incr last} {
        set swing [expr {abs([lindex $sortedY $last] - $dark)}]
        set residual [Residual [lrange $sortedX 0 $last] [lrange $sortedY 0 $last]]
        if {$residual > $limit / 100.0 * $swing} {
            break
        }
        if {$swing > $best} {
            set best $swing
        }
    }
    return $best
}

# statistics

proc measure::variance {values} {
    set values [Numbers values $values 2]
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {$squares / ($count - 1)}]
}

proc measure::worst {kind values labels} {
    if {$kind ni {min max}} {
        Fail "kind must be min or max, got \"$kind\""
    }
    set numbers [Numbers values $values 1]
    if {![string is list $labels]} {
        Fail "labels is not a list"
    }
    SameLength values $values labels $labels
    set sign [expr {$kind eq "min" ? 1 : -1}]
    set best 0
    set index 0
    foreach number $numbers {
        if {$sign * $number < $sign * [lindex $numbers $best]} {
            set best $index
        }
        incr index
    }
    return [list [lindex $values $best] [lindex $labels $best]]
}

# noise charge in a window

proc measure::window_charge {freqs psd window} {
    lassign [NoiseSpectrum $freqs $psd $window] freqs psd window
    set total [BandIntegral $freqs $psd $window [lindex $freqs 0] [lindex $freqs end]]

    # tail above the sweep
    set pi [expr {acos(-1.0)}]
    set fmax [lindex $freqs end]
    set total [expr {$total + [lindex $psd end] / (2.0 * $pi * $pi * $fmax)}]
    return [expr {sqrt($total)}]
}

# the part of that charge from one band of the sweep, with no tail
proc measure::band_charge {freqs psd window from to} {
    lassign [NoiseSpectrum $freqs $psd $window] freqs psd window
    set from [Finite from $from]
    set to [Finite to $to]
    if {$from >= $to} {
        Fail "band from $from Hz to $to Hz is empty"
    }
    if {$from < [lindex $freqs 0] || $to > [lindex $freqs end]} {
        Fail "band from $from Hz to $to Hz lies outside the sweep,\
                [lindex $freqs 0] Hz to [lindex $freqs end] Hz"
    }
    return [expr {sqrt([BandIntegral $freqs $psd $window $from $to])}]
}

proc measure::NoiseSpectrum {freqs psd window} {
    set freqs [Numbers freqs $freqs 2]
    set psd [Numbers psd $psd 2]
    SameLength freqs $freqs psd $psd
    set window [Finite window $window]
    if {$window <= 0} {
        Fail "window must be positive, got $window"
    }
    if {[Direction freqs $freqs] < 0} {
        Fail "freqs must increase"
    }
    if {[lindex $freqs 0] <= 0} {
        Fail "freqs must be positive, first is [lindex $freqs 0]"
    }
    foreach value $psd {
        if {$value < 0} {
            Fail "psd has a negative value ($value)"
        }
    }
    set first [lindex $freqs 0]
    if {$first >= 0.1 / $window} {
        Fail "first frequency $first Hz is not below 0.1/window = [expr {0.1 / $window}] Hz,\
                so the low-frequency part of the integral would be missing"
    }
    return [list $freqs $psd $window]
}

# integral of psd |sin(pi f T) / (pi f)|^2 from one frequency to another within the sweep
proc measure::BandIntegral {freqs psd window from to} {
    # Above 64 periods of the window the kernel is replaced by its mean,
    # 1/(2 pi^2 f^2). The edge is a whole number of periods, where the
    # leading error term of that average vanishes.
    set edge [expr {64.0 / $window}]
    set total 0.0
    for {set index 0} {$index < [llength $freqs] - 1} {incr index} {
        set f1 [lindex $freqs $index]
        set f2 [lindex $freqs $index+1]
        set low [expr {max($f1, $from)}]
        set high [expr {min($f2, $to)}]
        if {$low >= $high} {
            continue
        }
        set p1 [lindex $psd $index]
        set p2 [lindex $psd $index+1]
        if {$high <= $edge} {
            set part [SincIntegral $f1 $f2 $p1 $p2 $low $high $window]
        } elseif {$low >= $edge} {
            set part [MeanIntegral $f1 $f2 $p1 $p2 $low $high]
        } else {
            set part [expr {[SincIntegral $f1 $f2 $p1 $p2 $low $edge $window]
                    + [MeanIntegral $f1 $f2 $p1 $p2 $edge $high]}]
        }
        set total [expr {$total + $part}]
    }
    return $total
}

proc measure::PsdAt {f f1 f2 p1 p2} {
    # power law between two positive points, straight line otherwise
    if {$p1 > 0 && $p2 > 0} {
        return [expr {$p1 * exp(log($p2 / $p1) * log($f / $f1) / log($f2 / $f1))}]
    }
    return [expr {$p1 + ($p2 - $p1) * ($f - $f1) / ($f2 - $f1)}]
}

proc measure::SincIntegral {f1 f2 p1 p2 from to window} {
    # Simpson in log f, fine enough for both the psd shape and the
    # oscillation of the kernel (32 steps per period at the top)
    set pi [expr {acos(-1.0)}]
    set span [expr {log($to / $from)}]
    set steps [expr {max(2, int(ceil(16.0 * $span)), int(ceil(32.0 * $window * $to * $span)))}]
    if {$steps % 2} {
        incr steps
    }
    set h [expr {$span / $steps}]
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$from * exp($k * $h)}]
        set angle [expr {$pi * $f * $window}]
        set kernel [expr {(sin($angle) / ($pi * $f)) ** 2}]
        set weight [expr {($k == 0 || $k == $steps) ? 1 : (($k % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * [PsdAt $f $f1 $f2 $p1 $p2] * $kernel * $f}]
    }
    return [expr {$sum * $h / 3.0}]
}

proc measure::MeanIntegral {f1 f2 p1 p2 from to} {
    # exact integral of psd/(2 pi^2 f^2) for the interpolated psd
    set pi [expr {acos(-1.0)}]
    set scale [expr {1.0 / (2.0 * $pi * $pi)}]
    if {$p1 > 0 && $p2 > 0} {
        set exponent [expr {log($p2 / $p1) / log($f2 / $f1)}]
        set start [PsdAt $from $f1 $f2 $p1 $p2]
        set span [expr {log($to / $from)}]
        set x [expr {($exponent - 1.0) * $span}]
        if {abs($x) < 1e-8} {
            set factor [expr {$span * (1.0 + $x / 2.0)}]
        } else {
            set factor [expr {(exp($x) - 1.0) / ($exponent - 1.0)}]
        }
        return [expr {$scale * $start / $from * $factor}]
    }
    set slope [expr {($p2 - $p1) / ($f2 - $f1)}]
    set offset [expr {$p1 - $slope * $f1}]
    return [expr {$scale * ($offset * (1.0 / $from - 1.0 / $to) + $slope * log($to / $from))}]
}

# loop gain

# Loop gain from the two AC runs of the Tian probe, after M. Tian,
# V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
# stability", IEEE Circuits and Devices Magazine 17(1), 2001, section on the
# general loop-gain measurement with voltage and current injection, eq. (30):
#   T = (2(AD - BC) - A + D) / (2(BC - AD) + A - D + 1)
# with B, D the probe current and voltage of the voltage-injection run and
# A, C those of the current-injection run.
#
# The probe currents in the paper flow out of the series source into the
# probe node. Here i is the ngspice branch current of the series source,
# positive into its + terminal, with that terminal on the probe node where the
# shunt source injects its current. So A = -i2, B = -i1, C = v2, D = v1, and
# with D' = 2(i1 v2 - v1 i2) + v1 + i2 the formula becomes T = D' / (1 - D').
# The result is the returned ratio, positive at low frequency for a stable
# negative-feedback loop. A probe with its + terminal on the far side gives a
# wrong T, not a sign-flipped one.
proc measure::tian {freqs v1re v1im i1re i1im v2re v2im i2re i2im} {
    set freqs [Numbers freqs $freqs 1]
    foreach name {v1re v1im i1re i1im v2re v2im i2re i2im} {
        set $name [Numbers $name [set $name] 1]
        SameLength freqs $freqs $name [set $name]
    }

    set result {}
    foreach f $freqs v1r $v1re v1i $v1im i1r $i1re i1i $i1im \
            v2r $v2re v2i $v2im i2r $i2re i2i $i2im {
        # D' = 2 (i1 v2 - v1 i2) + v1 + i2
        set dRe [expr {2.0 * (($i1r * $v2r - $i1i * $v2i) - ($v1r * $i2r - $v1i * $i2i))
                + $v1r + $i2r}]
        set dIm [expr {2.0 * (($i1r * $v2i + $i1i * $v2r) - ($v1r * $i2i + $v1i * $i2r))
                + $v1i + $i2i}]
        set restRe [expr {1.0 - $dRe}]
        set restIm [expr {-$dIm}]
        set size [expr {$restRe * $restRe + $restIm * $restIm}]
        if {$size == 0} {
            Fail "loop gain is unbounded at $f Hz (D' = 1)"
        }
        lappend result [list \
                [expr {($dRe * $restRe + $dIm * $restIm) / $size}] \
                [expr {($dIm * $restRe - $dRe * $restIm) / $size}]]
    }
    return $result
}

# a complex spectrum on positive, increasing frequencies, at least two points
proc measure::Spectrum {freqs realName real imaginaryName imaginary} {
    set freqs [Numbers freqs $freqs 2]
    set real [Numbers $realName $real 2]
    set imaginary [Numbers $imaginaryName $imaginary 2]
    SameLength freqs $freqs $realName $real
    SameLength freqs $freqs $imaginaryName $imaginary
    if {[Direction freqs $freqs] < 0} {
        Fail "freqs must increase"
    }
    if {[lindex $freqs 0] <= 0} {
        Fail "freqs must be positive, first is [lindex $freqs 0]"
    }
    return [list $freqs $real $imaginary]
}

proc measure::phase_margin {freqs treal timag} {
    lassign [Spectrum $freqs treal $treal timag $timag] freqs treal timag

    # magnitude and phase unwrapped from the lowest frequency
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach re $treal im $timag {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi + $offset}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }

    set dcGain [lindex $magnitudes 0]
    if {$dcGain < 1.0} {
        Fail "DC loop gain [format %.4g $dcGain] is below 1"
    }

    # every crossing of |T| = 1, interpolated in log f and log |T|
    set margin {}
    for {set index 0} {$index < [llength $freqs] - 1} {incr index} {
        set m1 [lindex $magnitudes $index]
        set m2 [lindex $magnitudes $index+1]
        if {($m1 >= 1.0) == ($m2 >= 1.0)} {
            continue
        }
        if {$m1 > 0 && $m2 > 0} {
            set fraction [expr {-log($m1) / (log($m2) - log($m1))}]
        } else {
            set fraction [expr {(1.0 - $m1) / ($m2 - $m1)}]
        }
        set f1 [lindex $freqs $index]
        set f2 [lindex $freqs $index+1]
        set crossing [expr {$f1 * exp($fraction * log($f2 / $f1))}]
        set phase1 [lindex $phases $index]
        set phase2 [lindex $phases $index+1]
        set pm [expr {180.0 + $phase1 + $fraction * ($phase2 - $phase1)}]
        if {$margin eq "" || $pm < $margin} {
            set margin $pm
            set crossover $crossing
        }
    }
    if {$margin eq ""} {
        Fail "|T| never crosses 1 between [lindex $freqs 0] and [lindex $freqs end] Hz"
    }
    return [dict create pm_deg $margin crossover_hz $crossover dc_gain $dcGain]
}

# peaking of a transfer function

proc measure::peaking_db {freqs re im} {
    lassign [Spectrum $freqs re $re im $im] freqs re im

    set low [expr {hypot([lindex $re 0], [lindex $im 0])}]
    if {$low == 0} {
        Fail "|H| is zero at the lowest frequency, [lindex $freqs 0] Hz"
    }
    set peak $low
    foreach real $re imaginary $im {
        set peak [expr {max($peak, hypot($real, $imaginary))}]
    }
    return [expr {20.0 * log10($peak / $low)}]
}
