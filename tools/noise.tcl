source [file join [file dirname [info script]] post.tcl]

set window 80e-6
set boltzmann 1.380649e-23
set electron 1.602176634e-19

post::run {
    set kelvin [expr {[post::setting SIGNOFF_TEMP] + 273.15}]
    set table [post::table noise.txt]
    set spectrum {}
    foreach density [measure::column $table onoise_spectrum] {
        lappend spectrum [expr {$density * $density}]
    }
    set frequencies [measure::column $table frequency]
    set charge [measure::window_charge $frequencies $spectrum $window]
    set amplifier [expr {$charge / $electron}]

    set parts [post::table noise_parts.txt]
    set capacitance [lindex [measure::column $parts capacitance] 0]
    set gain [lindex [measure::column $parts follower_gain] 0]
    set reset [expr {sqrt($boltzmann * $kelvin * $capacitance) / $electron}]

    # column noise of the read path, referred to the integration node
    set column [lindex [measure::column $parts read_noise] 0]
    set read [expr {$column * $capacitance / ($gain * $electron)}]

    post::figure amplifier_e $amplifier
    post::figure reset_e $reset
    post::figure read_e $read
    post::figure input_e [expr {sqrt($amplifier ** 2 + $reset ** 2 + $read ** 2)}]

    # the amplifier part by decade of the sweep, which runs from 1 Hz to 100 MHz
    foreach {from name} {1 1hz 10 10hz 100 100hz 1e3 1khz 1e4 10khz 1e5 100khz 1e6 1mhz 1e7 10mhz} {
        set part [measure::band_charge $frequencies $spectrum $window $from [expr {10 * $from}]]
        post::figure amplifier_decade_${name}_e [expr {$part / $electron}]
    }
    set flicker [measure::band_charge $frequencies $spectrum $window 1 100]
    post::figure amplifier_below_100hz_e [expr {$flicker / $electron}]

    # a correlated double read cancels the reset kTC and counts the read noise twice
    post::figure correlated_double_read_e [expr {sqrt($amplifier ** 2 + 2 * $read ** 2)}]
}
