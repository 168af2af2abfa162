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
    set charge [measure::window_charge [measure::column $table frequency] $spectrum $window]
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
}
