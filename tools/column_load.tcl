source [file join [file dirname [info script]] post.tcl]

post::run {
    if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]
            || [lindex $argv 0] <= 0} {
        error "column_load: the undrawn column length of a row in um must be given, got \"$argv\""
    }
    set length [lindex $argv 0]

    # metal2 of 0.5 um at 0.125 fF/um
    set wire [expr {0.125 * $length}]
    set column_load 1000.0

    set currents {}
    set capacitances {}
    set labels {}
    foreach state {top bottom} {
        set table [post::table column_load_$state.txt]
        set levels [measure::column $table level]
        if {[llength $levels] < 2 || [lindex $levels 0] > 0.05 || [lindex $levels end] < 1.2} {
            error "column_load: the $state run does not sweep the column from 0 to 1.2 V: $levels"
        }
        foreach column {0 1 2 3 4 5 6 7} {
            set current [measure::column $table current$column]
            set capacitance [measure::column $table capacitance$column]
            foreach level $levels i $current c $capacitance {
                lappend currents [expr {1e12 * $i}]
                lappend capacitances [expr {1e15 * $c}]
                lappend labels [format "column %d at %.2f V, integration node at the %s" \
                        $column $level $state]
            }
        }
    }

    # the signed current of the largest magnitude
    set magnitudes [lmap value $currents {expr {abs($value)}}]
    lassign [measure::worst max $magnitudes $labels] - where
    post::figure column_current_pa [lindex $currents [lsearch -exact $labels $where]]
    post::note "largest current into a column from an unselected row at $where"

    foreach value $capacitances where $labels {
        if {$value <= 0} {
            error "column_load: no capacitance on the column at $where: $value fF"
        }
    }
    lassign [measure::worst max $capacitances $labels] capacitance where
    post::figure column_capacitance_ff $capacitance
    post::note "largest capacitance of an unselected row on a column at $where"

    # the reading row's own load is in the benches besides their 1 pF
    set rows [expr {int(floor(($column_load + $capacitance) / ($capacitance + $wire)))}]
    post::figure rows_per_column $rows
    post::note [format "rows whose load and %.1f fF of column wire a row stay within %.0f fF" \
            $wire $column_load]
}
