source [file join [file dirname [info script]] post.tcl]

post::run {
    set table [post::table mirror.txt]
    set frequencies [measure::column $table frequency]
    post::figure peaking_db [measure::peaking_db $frequencies \
        [measure::column $table v(mirror0).re] [measure::column $table v(mirror0).im]]
}
