# Rewrites every case folder of tests/posts.test in the layout that ngspice
# wrdata gives with wr_vecnames and wr_singlescale.

set root [file dirname [file normalize [info script]]]

# wrdata layout

proc header {names} {
    set line ""
    foreach name $names {
        append line [format " %-17s" $name]
    }
    return $line
}

proc row {values} {
    set line ""
    foreach value $values {
        append line [format "% .10e " $value]
    }
    return $line
}

# tables is a dict from file name to {names rows}
proc write_case {folder tables} {
    file delete -force $folder
    file mkdir $folder
    dict for {name table} $tables {
        lassign $table names rows
        set channel [open [file join $folder $name] w]
        puts $channel [header $names]
        foreach values $rows {
            puts $channel [row $values]
        }
        close $channel
    }
}

# defects

proc drop_column {tables name column} {
    lassign [dict get $tables $name] names rows
    set keep [lsearch -all -not -exact $names $column]
    set kept {}
    foreach index $keep {
        lappend kept [lindex $names $index]
    }
    set cut {}
    foreach values $rows {
        set part {}
        foreach index $keep {
            lappend part [lindex $values $index]
        }
        lappend cut $part
    }
    dict set tables $name [list $kept $cut]
    return $tables
}

# replaces one line of a written file, line 0 being the header
proc garble {folder name number text} {
    set path [file join $folder $name]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines $number $text
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc logspace {from to perDecade} {
    set values {}
    set steps [expr {int(round(log10($to / $from) * $perDecade))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend values [expr {$from * 10.0 ** (double($k) / $perDecade)}]
    }
    return $values
}

# efficiency

# Injected current in nA: a line of the given slope, a step of -+kink at
# 0.95 and 1.05 nA that moves only the slope at 1 nA, and bends at both
# ends of the sweep that no figure may use.
proc injected {light slope kink} {
    set value [expr {$slope * $light}]
    switch -- $light {
        0.5 {set value [expr {$value + 0.01}]}
        0.95 {set value [expr {$value - $kink}]}
        1.05 {set value [expr {$value + $kink}]}
        5.5 {set value [expr {$value - 0.02}]}
    }
    return $value
}

# The design maps "pixel level" to a slope (default 0.99), a kink (0) and an
# offset in mV (0.1 (pixel - 3)), and a level to the tail and pixel 0 output
# voltages at 5 nA. Detector, tail and output voltages move with the light
# so that only the right photocurrent gives the expected figure.
proc efficiency_tables {lights design} {
    set names {v-sweep}
    foreach kind {i(vint v(det} {
        foreach pixel {0 1 2 3 4 5 6 7} {
            lappend names $kind$pixel)
        }
    }
    lappend names tail out0 v(com) v(vdd)

    set tables {}
    foreach level {top middle bottom} {
        set rows {}
        foreach light $lights {
            set values [list $light]
            foreach pixel {0 1 2 3 4 5 6 7} {
                set slope 0.99
                set kink 0.0
                if {[dict exists $design slope "$pixel $level"]} {
                    set slope [dict get $design slope "$pixel $level"]
                }
                if {[dict exists $design kink "$pixel $level"]} {
                    set kink [dict get $design kink "$pixel $level"]
                }
                # the holding source sinks the injected current
                lappend values [expr {-1e-9 * [injected $light $slope $kink]}]
            }
            foreach pixel {0 1 2 3 4 5 6 7} {
                set offset [expr {0.1 * ($pixel - 3)}]
                if {[dict exists $design offset "$pixel $level"]} {
                    set offset [dict get $design offset "$pixel $level"]
                }
                lappend values [expr {0.42 + 1e-3 * ($offset + 0.2 * ($light - 2.5))}]
            }
            lappend values [expr {[dict get $design tail $level] + 0.01 * (5 - $light)}]
            lappend values [expr {[dict get $design out $level] - 0.02 * (5 - $light)}]
            lappend values 0.42 1.8
            lappend rows $values
        }
        dict set tables efficiency_$level.txt [list $names $rows]
    }
    return $tables
}

set lights {0.5 0.75 0.95 1.0 1.05 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5}
set few {0.5 0.95 1.0 1.05 2.5 5.0 5.5}
set first {
    slope {{0 top} 0.97}
    kink {{7 bottom} -0.0015}
    offset {{0 top} 0.8 {5 middle} -0.6}
    tail {top 1.30 middle 1.25 bottom 1.28}
    out {top 0.90 middle 0.80 bottom 0.95}
}
set last {
    slope {{7 bottom} 0.97}
    kink {{0 top} -0.0015}
    offset {{7 bottom} -0.75 {2 top} 0.6}
    tail {top 1.25 middle 1.28 bottom 1.32}
    out {top 0.97 middle 0.90 bottom 0.85}
}
set folder [file join $root efficiency]
file delete -force $folder
write_case [file join $folder first] [efficiency_tables $lights $first]
write_case [file join $folder last] [efficiency_tables $lights $last]

set tables [efficiency_tables $few $first]
write_case [file join $folder missing_file] [dict remove $tables efficiency_bottom.txt]
write_case [file join $folder missing_column] [drop_column $tables efficiency_middle.txt tail]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] efficiency_top.txt 7 \
        [string range [row [lindex [dict get $tables efficiency_top.txt] 1 6]] 0 170]

# spread

proc spread_tables {offsets} {
    set rows {}
    set pixel 0
    foreach offset $offsets {
        lappend rows [list $pixel [expr {0.42 + 1e-3 * $offset}] 0.42]
        incr pixel
    }
    return [dict create spread.txt [list {pixel detector_bias detector_common} $rows]]
}

set folder [file join $root spread]
file delete -force $folder
set tables [spread_tables {-1.0 -3.0 -2.0 0.0 -1.0 1.0 -2.0 0.0}]
write_case [file join $folder offsets] $tables
write_case [file join $folder missing_column] [drop_column $tables spread.txt detector_common]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] spread.txt 4 \
        " 3.0000000000e+00 -nan              4.2000000000e-01 "

# swing

# Twelve reads 0.09 V apart from a dark level of 1.21 V. The design maps a
# column to the peak of a parabolic bow over reads 0 to 8 (bow), to the
# lift of reads 10 and 11 (compression), and "column read" to the moves
# from 500 to 450 ns (early) and to 550 ns (late) in V. Moves default to
# 0.2 and -0.1 mV.
proc swing_tables {design {count 8}} {
    set names {release}
    for {set column 0} {$column < $count} {incr column} {
        lappend names col${column}_450 col${column}_500 col${column}_550
    }
    set rows {}
    for {set read 0} {$read < 12} {incr read} {
        set values [list [expr {2.5e-6 + 4e-6 * $read}]]
        for {set column 0} {$column < $count} {incr column} {
            set sample [expr {1.21 - 0.09 * $read}]
            if {[dict exists $design bow $column] && $read <= 8} {
                set sample [expr {$sample + [dict get $design bow $column] * $read * (8 - $read) / 16.0}]
            }
            if {[dict exists $design compression $column] && $read >= 10} {
                set sample [expr {$sample + [lindex [dict get $design compression $column] $read-10]}]
            }
            set early 0.0002
            set late -0.0001
            if {[dict exists $design early "$column $read"]} {
                set early [dict get $design early "$column $read"]
            }
            if {[dict exists $design late "$column $read"]} {
                set late [dict get $design late "$column $read"]
            }
            lappend values [expr {$sample + $early}] $sample [expr {$sample + $late}]
        }
        lappend rows $values
    }
    return [dict create swing.txt [list $names $rows]]
}

set folder [file join $root swing]
file delete -force $folder
write_case [file join $folder first] [swing_tables {
    bow {0 0.008 7 0.004}
    compression {3 {0.02 0.05}}
    early {{0 0} 0.0009 {5 6} -0.0007}
    late {{0 0} -0.0006 {7 11} 0.0005}
}]
set tables [swing_tables {
    bow {7 0.008 0 0.004}
    compression {4 {0.02 0.05}}
    early {{7 11} -0.0005 {0 0} 0.00045}
    late {{7 11} -0.0011 {2 3} 0.0008}
}]
write_case [file join $folder last] $tables
write_case [file join $folder missing_column] [drop_column $tables swing.txt col7_550]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] swing.txt 12 "Error: no such vector col3_500"
write_case [file join $folder core] [swing_tables {
    late {{0 5} 0.0007}
    early {{1 2} -0.0013}
} 2]

# noise

# white output noise whose charge in the 80 us window is 1000 electrons
proc noise_tables {perDecade} {
    set density [expr {1000 * 1.602176634e-19 * sqrt(2.0 / 80e-6)}]
    set rows {}
    foreach frequency [logspace 1 1e8 $perDecade] {
        lappend rows [list $frequency $density]
    }
    return [dict create \
            noise.txt [list {frequency onoise_spectrum} $rows] \
            noise_parts.txt [list {onoise_total capacitance follower_gain read_noise} {{1.2e-4 5e-13 0.9 1.2e-4}}]]
}

set folder [file join $root noise]
file delete -force $folder
write_case [file join $folder white] [noise_tables 20]
set tables [noise_tables 5]
write_case [file join $folder missing_file] [dict remove $tables noise_parts.txt]
write_case [file join $folder missing_column] [drop_column $tables noise_parts.txt follower_gain]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] noise.txt 20 " 1.0000000000e+04 "

# frame

# signals of 5 mV + 150 mV/nA with one pixel moved by bump V
proc frame_tables {pixel bump supply {count 8}} {
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set current [expr {$k * 0.625e-9}]
        set reset [expr {1.22 - 0.001 * $k}]
        set signal [expr {0.005 + 1.5e8 * $current}]
        if {$k == $pixel} {
            set signal [expr {$signal + $bump}]
        }
        lappend rows [list $current $reset [expr {$reset - $signal}] $supply]
    }
    return [dict create frame.txt [list {photocurrent reset_level signal_level supply_power} $rows]]
}

set folder [file join $root frame]
file delete -force $folder
set tables [frame_tables 3 0.008 -2.4e-6]
write_case [file join $folder middle] $tables
write_case [file join $folder edge] [frame_tables 7 -0.008 -2.4e-6]
write_case [file join $folder reversed_supply] [frame_tables 3 0.008 2.4e-6]
write_case [file join $folder nine_rows] [frame_tables 3 0.008 -2.4e-6 9]
write_case [file join $folder missing_column] [drop_column $tables frame.txt supply_power]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] frame.txt 5 \
        " 2.5000000000e-09  1.2160000000e+00  overflow          -2.4000000000e-06 "

# overrange

# The design maps "pixel frame" to the error against the normal frame in V.
# Pixel 0 is far off in the over-range frame, as in the bench.
proc overrange_tables {design} {
    set rows {}
    for {set pixel 0} {$pixel < 8} {incr pixel} {
        set normal [expr {0.38 - 0.00005 * $pixel}]
        set values [list $pixel $normal]
        foreach frame {over recovery} default {0.0001 0.0002} {
            set error $default
            if {[dict exists $design "$pixel $frame"]} {
                set error [dict get $design "$pixel $frame"]
            }
            lappend values [expr {$normal + $error}]
        }
        lappend rows $values
    }
    return [dict create overrange.txt [list {pixel normal over_range recovery} $rows]]
}

set folder [file join $root overrange]
file delete -force $folder
write_case [file join $folder first] [overrange_tables {
    {0 over} 0.8 {0 recovery} 0.002 {1 over} -0.0008 {7 recovery} 0.0006
}]
set tables [overrange_tables {
    {0 over} 0.8 {0 recovery} -0.0012 {7 recovery} -0.0009 {1 over} 0.0005
}]
write_case [file join $folder last] $tables
write_case [file join $folder missing_column] [drop_column $tables overrange.txt recovery]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] overrange.txt 8 " 7.0000000000e+00  3.7965000000e-01 "

# startup

# The design maps "pixel" to the first frame's error against the third in V.
# The pixels sit at the bench's currents: 0.625 nA on 0, 2 and 6, 5 nA on 1, 3
# and 7, 1.25 nA on 4 and 2 nA on 5.
proc startup_tables {design} {
    set rows {}
    foreach pixel {0 1 2 3 4 5 6 7} current {0.625e-9 5e-9 0.625e-9 5e-9 1.25e-9 2e-9 0.625e-9 5e-9} {
        set third [expr {$current * 80e-6 / 0.5e-12 * 0.95}]
        set error 0.0001
        if {[dict exists $design $pixel]} {
            set error [dict get $design $pixel]
        }
        lappend rows [list $pixel $current [expr {$third + $error}] $third]
    }
    return [dict create startup.txt [list {pixel photocurrent first_frame third_frame} $rows]]
}

set folder [file join $root startup]
file delete -force $folder
write_case [file join $folder first] [startup_tables {0 -0.02 3 0.004 6 -0.003 5 0.001}]
set tables [startup_tables {6 0.016 0 -0.002 1 -0.0005 7 -0.012 4 0.003}]
write_case [file join $folder last] $tables
write_case [file join $folder missing_column] [drop_column $tables startup.txt third_frame]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] startup.txt 4 " 3.0000000000e+00  5.0000000000e-09  overflow  7.6000000000e-01 "
set high_only {}
foreach row [lindex [dict get $tables startup.txt] 1] {
    lset row 1 5e-9
    lappend high_only $row
}
write_case [file join $folder high_only] [dict create startup.txt [list {pixel photocurrent first_frame third_frame} $high_only]]
set no_middle {}
foreach row [lindex [dict get $tables startup.txt] 1] {
    if {[lindex $row 1] > 1e-9 && [lindex $row 1] < 3e-9} {
        lset row 1 0.625e-9
    }
    lappend no_middle $row
}
write_case [file join $folder no_middle] [dict create startup.txt [list {pixel photocurrent first_frame third_frame} $no_middle]]

# loop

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

# The two Tian runs of a loop broken between an amplifier of gain -A behind
# 1 Mohm and a 1 pF gate. Its loop gain is T = A / (1 + Y R), here set to
# 100 / ((1 + j f/1k) (1 + j f/pole)). The runs follow from the node
# equations with the branch current of the series source taken into its +
# terminal at the gate, where the shunt source injects.
proc tian_runs {frequencies pole} {
    set names {frequency v(gate0) v(gate0) i(vprobe0) i(vprobe0)}
    set voltage {}
    set current {}
    set resistance {1e6 0}
    foreach f $frequencies {
        set loop [cdiv {100 0} [cmul [list 1 [expr {$f / 1e3}]] [list 1 [expr {$f / $pole}]]]]
        set admittance [list 0 [expr {2 * acos(-1) * $f * 1e-12}]]
        set load [cmul $admittance $resistance]
        set gain [cmul $loop [cadd {1 0} $load]]
        set total [cadd [cadd {1 0} $gain] $load]
        set v1 [cdiv {1 0} $total]
        set i1 [cdiv [cmul {-1 0} $admittance] $total]
        set v2 [cdiv $resistance $total]
        set i2 [cdiv [cadd {1 0} $gain] $total]
        lappend voltage [list $f {*}$v1 {*}$i1]
        lappend current [list $f {*}$v2 {*}$i2]
    }
    return [list [list $names $voltage] [list $names $current]]
}

# poles maps single and common to the second pole of each photocurrent
proc loop_tables {frequencies photocurrents poles} {
    set rows {}
    set point 0
    foreach photocurrent $photocurrents {
        lappend rows [list $point $photocurrent]
        incr point
    }
    dict set tables loop_currents.txt [list {point photocurrent} $rows]
    foreach kind {single common} {
        set point 0
        foreach pole [dict get $poles $kind] {
            lassign [tian_runs $frequencies $pole] voltage current
            dict set tables loop_${kind}_${point}_voltage.txt $voltage
            dict set tables loop_${kind}_${point}_current.txt $current
            incr point
        }
    }
    return $tables
}

set folder [file join $root loop]
file delete -force $folder
write_case [file join $folder margins] [loop_tables [logspace 10 1e7 10] {0.5e-9 2e-9 10e-9 15e-9 20e-9} {
    single {60e3 150e3 300e3 70e3 100e3}
    common {300e3 150e3 80e3 90e3 40e3}
}]
set tables [loop_tables [logspace 10 1e7 5] {1e-9} {single {150e3} common {150e3}}]
write_case [file join $folder missing_file] [dict remove $tables loop_common_0_current.txt]
write_case [file join $folder missing_column] [drop_column $tables loop_single_0_current.txt i(vprobe0)]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] loop_common_0_voltage.txt 9 \
        " 6.3095734448e+02  9.9000000000e-01  1.0000000000e-02  overflow          0.0000000000e+00 "

# shared_column

# The row alone reads its photocurrents of 0 to 4.375 nA through a follower
# gain of 0.9. The design maps "pixel" to the shared signal's offset from the
# one alone in V.
proc shared_column_tables {design {scale 1.0}} {
    set rows {}
    foreach pixel {0 1 2 3 4 5 6 7} {
        set alone [expr {$scale * $pixel * 0.625e-9 * 80e-6 / 0.5e-12 * 0.9 + 0.002}]
        set offset 0.0
        if {[dict exists $design $pixel]} {
            set offset [dict get $design $pixel]
        }
        lappend rows [list $pixel $alone [expr {$alone + $offset}]]
    }
    return [dict create shared_column.txt [list {pixel alone_signal shared_signal} $rows]]
}

set folder [file join $root shared_column]
file delete -force $folder
write_case [file join $folder first] [shared_column_tables {0 -0.004 3 0.001 6 -0.0002}]
set tables [shared_column_tables {1 0.0005 7 0.003 4 -0.002}]
write_case [file join $folder last] $tables
write_case [file join $folder missing_column] [drop_column $tables shared_column.txt shared_signal]
write_case [file join $folder garbled] $tables
garble [file join $folder garbled] shared_column.txt 6 " 5.0000000000e+00  overflow          4.5250000000e-01 "
write_case [file join $folder flat] [shared_column_tables {} 0.0]
write_case [file join $folder small] [shared_column_tables {} 0.5]
set falling [lindex [dict get $tables shared_column.txt] 1]
lset falling 2 1 0.05
write_case [file join $folder falling] [dict create shared_column.txt [list {pixel alone_signal shared_signal} $falling]]

# column_load

# Every column takes 5 pA and 2 fF over a sweep of 0 to 1.5 V in both
# states, except at the places that the design lists as {state column step
# current capacitance}, in A and F.
proc column_load_tables {design {last 1.5}} {
    set tables {}
    foreach state {top bottom} {
        set names level
        foreach column {0 1 2 3 4 5 6 7} {
            lappend names current$column
        }
        foreach column {0 1 2 3 4 5 6 7} {
            lappend names capacitance$column
        }
        set rows {}
        set steps [expr {int(round($last / 0.05))}]
        for {set step 0} {$step <= $steps} {incr step} {
            set currents {}
            set capacitances {}
            foreach column {0 1 2 3 4 5 6 7} {
                set current 5e-12
                set capacitance 2e-15
                foreach {where_state where_column where_step i c} $design {
                    if {$where_state eq $state && $where_column == $column && $where_step == $step} {
                        set current $i
                        set capacitance $c
                    }
                }
                lappend currents $current
                lappend capacitances $capacitance
            }
            lappend rows [concat [expr {0.05 * $step}] $currents $capacitances]
        }
        dict set tables column_load_$state.txt [list $names $rows]
    }
    return $tables
}

set folder [file join $root column_load]
file delete -force $folder
write_case [file join $folder first] [column_load_tables {top 0 0 -30e-12 4e-15 bottom 3 10 20e-12 3e-15}]
set tables [column_load_tables {top 2 5 -20e-12 3e-15 bottom 7 30 40e-12 5e-15}]
write_case [file join $folder last] $tables
write_case [file join $folder missing_column] [drop_column $tables column_load_bottom.txt capacitance3]
write_case [file join $folder garbled] $tables
set line [row [lindex [dict get $tables column_load_top.txt] 1 3]]
garble [file join $folder garbled] column_load_top.txt 4 [regsub { 5\.0+e-12} $line " overflow        "]
write_case [file join $folder short] [column_load_tables {} 1.0]
write_case [file join $folder negative] [column_load_tables {bottom 4 12 5e-12 -1e-15}]
write_case [file join $folder no_bottom] [dict remove $tables column_load_bottom.txt]
