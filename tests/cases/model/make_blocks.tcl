# Writes the block-run data of the model's parameter tests into blocks/, in
# the format that benches/model_frontend.inc and model_pixel.inc write. Level k
# of int leaks (k + 1) x 10 pA and injects 0.99 - 0.01 k of the photocurrent.

set here [file dirname [file normalize [info script]]]
set folder [file join $here blocks]
file mkdir $folder

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

write [file join $folder model_capacitance.txt] \
" level           capacitance    \n 1.80000000e+00  5.30000000e-13 \n 8.00000000e-01  5.40000000e-13 \n"

foreach k {0 1 2 3} hold {1.75 1.45 1.15 0.85} {
    set text " v-sweep         i(vint)         v(det)          v(com)          v(hold)         v(vdd)         \n"
    foreach light {0 1 2} {
        set current [expr {-(($k + 1) * 10e-12 + (0.99 - 0.01 * $k) * $light * 1e-9)}]
        append text [format " %.8e %.8e %.8e %.8e %.8e %.8e \n" $light $current 0.4201 0.42 $hold 1.8]
    }
    write [file join $folder model_pixel_$k.txt] $text
}

write [file join $folder model_transfer.txt] \
" held            sampled        \n 1.82000000e+00  1.24000000e+00 \n 1.30000000e+00  7.30000000e-01 \n 7.80000000e-01  2.20000000e-01 \n"
