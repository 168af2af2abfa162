source [file join [file dirname [info script]] post.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable full_scale 0.8
    variable pixel_levels 4
}

# block runs to model parameters

# Reads the data files of the frontend and pixel runs in folder and returns the
# text of the model's parameter file.
proc model::parameters {folder} {
    variable pixel_levels

    set capacitance [measure::read_table [file join $folder model_capacitance.txt]]
    set levels [measure::column $capacitance level]
    set values [measure::column $capacitance capacitance]
    foreach value $values {
        if {$value <= 0} {
            error "model: capacitance $value is not positive"
        }
    }
    set text "capacitance [llength $levels]\n"
    foreach level $levels value $values {
        append text [format "%.6g %.6g\n" $level $value]
    }

    # the holding source delivers the injected current, so its branch current is negative
    set held {}
    set dark {}
    set rows {}
    set supply {}
    for {set k 0} {$k < $pixel_levels} {incr k} {
        set table [measure::read_table [file join $folder model_pixel_$k.txt]]
        set lights [measure::column $table v-sweep]
        set currents [measure::column $table i(vint)]
        set hold [measure::column $table v(hold)]
        lappend held [lindex $hold 0]
        lappend supply [lindex [measure::column $table v(vdd)] 0]
        if {[lindex $lights 0] != 0} {
            error "model: model_pixel_$k.txt starts at [lindex $lights 0] nA, not at 0"
        }
        if {$k == 0} {
            set grid [lrange $lights 1 end]
        } elseif {$grid ne [lrange $lights 1 end]} {
            error "model: model_pixel_$k.txt has other photocurrents than model_pixel_0.txt"
        }
        set leak [expr {-[lindex $currents 0]}]
        lappend dark $leak
        set row {}
        foreach light [lrange $lights 1 end] current [lrange $currents 1 end] {
            lappend row [expr {(-$current - $leak) / ($light * 1e-9)}]
        }
        lappend rows $row
    }
    if {[llength $grid] < 2} {
        error "model: the pixel runs hold fewer than two photocurrents above 0"
    }

    set text "supply [format %.6g [lindex $supply 0]]\n$text"
    append text "levels $pixel_levels\n[join [lmap value $held {format %.6g $value}]]\n"
    append text "currents [llength $grid]\n[join [lmap light $grid {format %.6g [expr {$light * 1e-9}]}]]\n"
    append text "dark\n[join [lmap value $dark {format %.6g $value}]]\n"
    append text "efficiency\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6g $value}]] \n
    }

    set transfer [measure::read_table [file join $folder model_transfer.txt]]
    set levels [measure::column $transfer held]
    set samples [measure::column $transfer sampled]
    append text "transfer [llength $levels]\n"
    foreach level $levels sample $samples {
        append text [format "%.6g %.6g\n" $level $sample]
    }
    append text "end\n"
    return $text
}

# agreement

# Compares the correlated signals (reset level less signal level) of the row
# and the model, pixel by pixel, and returns the worst difference as a share of
# full scale in % and the pixel where it lies.
proc model::agreement {row model} {
    variable full_scale
    set currents [post::pixels $row photocurrent]
    set modelled [post::pixels $model photocurrent]
    foreach current $currents other $modelled {
        if {abs($current - $other) > 1e-3 * max(abs($current), 1e-12)} {
            error "model: the model ran at other photocurrents than the row ($other against $current A)"
        }
    }
    set differences {}
    set labels {}
    foreach pixel {0 1 2 3 4 5 6 7} \
            row_reset [post::pixels $row reset_level] row_signal [post::pixels $row signal_level] \
            model_reset [post::pixels $model reset_level] model_signal [post::pixels $model signal_level] {
        set difference [expr {($model_reset - $model_signal) - ($row_reset - $row_signal)}]
        lappend differences [expr {100.0 * abs($difference) / $full_scale}]
        lappend labels "pixel $pixel"
    }
    return [measure::worst max $differences $labels]
}

# simulations

proc model::ngspice {folder name body} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "model bench, $name run at $::env(SIGNOFF_CORNER)"
    puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$body\""
    puts $channel ".end"
    close $channel

    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b $deck -o $log 2>@1} message]} {
        error "model: ngspice failed on $name.sp: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|failed!} $line]} {
            error "model: $name.log: [string trim $line]"
        }
    }
    if {![string match "*Simulation executed from .control section*" $text]} {
        error "model: $name.log shows no finished control section"
    }
    return $text
}

proc model::compile {folder} {
    variable root
    set program [file join $folder model.vvp]
    set sources [lmap name {standard_frame sbdi_row sbdi_row_frame} {file join $root model $name.sv}]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $program
}

# one standard frame of the compiled model, eight photocurrents; returns the file of column samples
proc model::frame {program parameters photocurrents} {
    set samples [file join [file dirname $program] model_frame.txt]
    file delete $samples
    set arguments [list +sbdi_row_parameters=$parameters +samples=$samples]
    set pixel 0
    foreach current $photocurrents {
        lappend arguments +iph$pixel=$current
        incr pixel
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} message] || [string match "*FATAL*" $message]} {
        error "model: vvp failed: $message"
    }
    return $samples
}

proc model::main {} {
    variable root
    set folder [post::setting SIGNOFF_DIR]
    post::setting SIGNOFF_HEADER
    post::setting SIGNOFF_NETLIST
    post::setting SIGNOFF_CORNER
    cd $folder

    set benches [file join $root benches]
    ngspice $folder frontend [file join $benches model_frontend.inc]
    set log [ngspice $folder pixel [file join $benches model_pixel.inc]]
    if {![regexp -line {^bias_na = (\S+)} $log -> bias]} {
        error "model: pixel.log holds no bias_na"
    }
    post::figure bias_na $bias

    set parameters [file join $folder sbdi_row.params]
    set text [parameters $folder]
    set channel [open $parameters w]
    puts -nonewline $channel $text
    close $channel
    regexp -line {^supply (\S+)} $text -> supply
    post::figure supply_v $supply

    set log [ngspice $folder row [file join $benches model_row.inc]]
    foreach name {op_tail op_mirror op_det} {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} {
            error "model: row.log holds no $name"
        }
        post::figure $name $value
    }
    set row [post::table model_row.txt]

    set samples [frame [compile $folder] $parameters [post::pixels $row photocurrent]]
    set model [measure::read_table $samples]
    lassign [agreement $row $model] error where
    post::figure error_pct $error
    post::note "largest difference of integrated column output at $where"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::run model::main
}
