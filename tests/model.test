package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
set root [file normalize [file join $here ..]]
source [file join $root tools transfer.tcl]

# the model's own bench in Icarus

# Compiles the self-checking bench around the model (or around the row given)
# and runs it with the parameter arguments given; returns the exit code and output.
proc bench {row args} {
    global root
    set program [file join [temporaryDirectory] sbdi_row_tb.vvp]
    exec iverilog -g2012 -o $program [file join $root model standard_frame.sv] $row \
            [file join $root model sbdi_row_tb.sv]
    set code 0
    try {
        set output [exec vvp -n $program {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    file delete $program
    return [list $code $output]
}

set model [file join $root model sbdi_row.sv]

test model-bench-1.1 {ideal parameters meet the hand-worked frames} -body {
    lassign [bench $model +sbdi_row_parameters=[file join $cases ideal.params]] code output
    list $code [string match "*44 checks, 0 failed*passed*" $output]
} -result {0 1}

test model-bench-2.1 {twice the capacitance halves the signal, which the bench must catch} -body {
    lassign [bench $model +sbdi_row_parameters=[file join $cases double_capacitance.params]] code output
    list [expr {$code != 0}] \
            [string match "*FAIL signal read: column 0 at 1.4000 V, expected 1.0000 V*" $output]
} -result {1 1}

test model-bench-2.2 {a row that never writes its columns fails} -body {
    lassign [bench [file join $cases silent_row.sv]] code output
    list [expr {$code != 0}] [string match "*column 0 is NaN, never written after reset*" $output]
} -result {1 1}

test model-bench-2.3 {a word among the numbers of the parameter file} -body {
    lassign [bench $model +sbdi_row_parameters=[file join $cases garbled.params]] code output
    list [expr {$code != 0}] [string match "*efficiency holds something that is not a number*" $output]
} -result {1 1}

test model-bench-2.4 {parameter file cut short} -body {
    lassign [bench $model +sbdi_row_parameters=[file join $cases truncated.params]] code output
    list [expr {$code != 0}] [string match "*'transfer' expected*" $output]
} -result {1 1}

test model-bench-2.5 {missing parameter file} -body {
    lassign [bench $model +sbdi_row_parameters=[file join $cases nothing.params]] code output
    list [expr {$code != 0}] [string match "*cannot open the parameter file*" $output]
} -result {1 1}

test model-bench-2.6 {no parameter file given} -body {
    lassign [bench $model] code output
    list [expr {$code != 0}] [string match "*no +sbdi_row_parameters=FILE given*" $output]
} -result {1 1}

# parameters from the block runs

# Level k of int leaks (k + 1) x 10 pA and injects 0.99 - 0.01 k of the
# photocurrent (tests/cases/model/make_blocks.tcl).

test model-parameters-1.1 {dark current and efficiency at each level} -body {
    set text [model::parameters [file join $cases blocks]]
    list [regexp -inline -line {^supply .*$} $text] \
            [regexp -inline {levels 4\n[^\n]*} $text] \
            [regexp -inline {currents 2\n[^\n]*} $text] \
            [regexp -inline {dark\n[^\n]*} $text] \
            [regexp -inline {efficiency\n[^\n]*\n[^\n]*\n[^\n]*\n[^\n]*} $text]
} -result [list {{supply 1.8}} {{levels 4
1.75 1.45 1.15 0.85}} {{currents 2
1e-09 2e-09}} {{dark
1e-11 2e-11 3e-11 4e-11}} {{efficiency
0.99 0.99
0.98 0.98
0.97 0.97
0.96 0.96}}]

test model-parameters-1.2 {capacitance and transfer tables are copied in order} -body {
    set text [model::parameters [file join $cases blocks]]
    list [regexp -inline {capacitance 2\n[^\n]*\n[^\n]*} $text] \
            [regexp -inline {transfer 3\n[^\n]*\n[^\n]*\n[^\n]*\nend\n$} $text]
} -result [list {{capacitance 2
1.8 5.3e-13
0.8 5.4e-13}} {{transfer 3
1.82 1.24
1.3 0.73
0.78 0.22
end
}}]

test model-parameters-2.1 {missing pixel run} -setup {
    set folder [file join [temporaryDirectory] blocks_missing]
    file delete -force $folder
    file copy [file join $cases blocks] $folder
    file delete [file join $folder model_pixel_3.txt]
} -body {
    catch {model::parameters $folder} message
    string match "*no such file:*model_pixel_3.txt*" $message
} -cleanup {
    file delete -force $folder
} -result 1

test model-parameters-2.2 {garbled transfer line} -setup {
    set folder [file join [temporaryDirectory] blocks_garbled]
    file delete -force $folder
    file copy [file join $cases blocks] $folder
    set channel [open [file join $folder model_transfer.txt] a]
    puts $channel " 7.4e-01 high"
    close $channel
} -body {
    catch {model::parameters $folder} message
    string match "*model_transfer.txt line 5: not a number: \"high\"*" $message
} -cleanup {
    file delete -force $folder
} -result 1

test model-parameters-2.3 {a pixel sweep that does not start in the dark} -setup {
    set folder [file join [temporaryDirectory] blocks_lit]
    file delete -force $folder
    file copy [file join $cases blocks] $folder
    set path [file join $folder model_pixel_1.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [list [lindex $lines 0] {*}[lrange $lines 2 end]] \n]
    close $channel
} -body {
    catch {model::parameters $folder} message
    string match "*model_pixel_1.txt starts at 1.0 nA, not at 0*" $message
} -cleanup {
    file delete -force $folder
} -result 1

# agreement of model and row

# Writes a table of eight pixels at k x 0.625 nA, reset levels at 1.2 V and
# signals of 0.1 k V, with the given changes of signal level by pixel.
proc frame_table {name changes {pixels 8} {scale 1.0}} {
    set text "photocurrent reset_level signal_level\n"
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {
        set level [expr {1.2 - 0.1 * $pixel}]
        if {[dict exists $changes $pixel]} {
            set level [expr {$level + [dict get $changes $pixel]}]
        }
        append text [format "%.9e %.9e %.9e\n" [expr {$scale * $pixel * 0.625e-9}] 1.2 $level]
    }
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [measure::read_table $path]
}

proc rounded {worst} {
    lassign $worst value where
    list [format %.5f $value] $where
}

test model-agreement-1.1 {worst at pixel 3, model signal 4 mV high} -body {
    rounded [model::agreement [frame_table row.txt {}] [frame_table model.txt {3 -0.004 6 0.002}]]
} -result {0.50000 {pixel 3}}

test model-agreement-1.2 {worst at pixel 6, model signal 4 mV low} -body {
    rounded [model::agreement [frame_table row.txt {}] [frame_table model.txt {3 -0.002 6 0.004}]]
} -result {0.50000 {pixel 6}}

test model-agreement-1.3 {the row, not the model, off by 8 mV at pixel 0} -body {
    rounded [model::agreement [frame_table row.txt {0 0.008}] [frame_table model.txt {}]]
} -result {1.00000 {pixel 0}}

test model-agreement-2.1 {model run at other photocurrents} -body {
    catch {model::agreement [frame_table row.txt {}] [frame_table model.txt {} 8 2.0]} message
    string match "*the model ran at other photocurrents than the row*" $message
} -result 1

test model-agreement-2.2 {seven pixels in the model's table} -body {
    catch {model::agreement [frame_table row.txt {}] [frame_table model.txt {} 7]} message
    string match "*photocurrent has 7 rows, one for each of 8 pixels expected*" $message
} -result 1

# transfer curve on the model

# With the ideal parameters a pixel integrates I x 79 us on 0.5 pF between the two reads.

test transfer-1.1 {one frame, padded to eight pixels} -body {
    set folder [file join [temporaryDirectory] transfer]
    file mkdir $folder
    lmap signal [transfer::curve [file join $cases ideal.params] $folder {0 2.5e-9 6e-9}] {format %.4f $signal}
} -cleanup {
    file delete -force $folder
} -result {0.0000 0.3950 0.9480}

test transfer-1.2 {nine photocurrents take two frames and keep their order} -body {
    set folder [file join [temporaryDirectory] transfer]
    file mkdir $folder
    set currents {4e-9 3.5e-9 3e-9 2.5e-9 2e-9 1.5e-9 1e-9 0.5e-9 0}
    lmap signal [transfer::curve [file join $cases ideal.params] $folder $currents] {format %.4f $signal}
} -cleanup {
    file delete -force $folder
} -result {0.6320 0.5530 0.4740 0.3950 0.3160 0.2370 0.1580 0.0790 0.0000}

test transfer-2.1 {gain and INL leave out the points above 5 nA} -body {
    lassign [transfer::summary {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9} {0 0.1 0.2 0.3 0.4 0.5 0.3}] gain inl
    list [format %.4f $gain] [format %.4f $inl]
} -result {0.1000 0.0000}

test transfer-2.2 {a bowed curve} -body {
    # 4 mV more at 1 and 4 nA keeps the slope and lifts the fit by 1.33 mV, so the largest
    # residual is 2.67 mV, 0.333 % of 0.8 V
    lassign [transfer::summary {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 0.104 0.2 0.3 0.404 0.5}] gain inl
    list [format %.4f $gain] [format %.4f $inl]
} -result {0.1000 0.3333}

test transfer-2.3 {missing parameter file} -body {
    catch {transfer::main [temporaryDirectory] [file join [temporaryDirectory] t.csv] \
            [file join [temporaryDirectory] s.csv] tt=[file join $cases nothing.params]} message
    string match "*transfer: no such file:*nothing.params*" $message
} -result 1

removeFile row.txt
removeFile model.txt
cleanupTests
