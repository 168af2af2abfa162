* standard frame from frame_start on, clocks with 5 ns edges behind 500 ohm
* each read clock is two pulse trains in series, one for the reset-level read and one for the signal read
Vrst rst_b_src 0 PULSE(0 {vdd} {frame_start + 2u} 5n 5n 97.995u 100u)
Rrst rst_b_src rst_b 500
Vdyrst_reset dyrst_mid 0 PULSE(0 {vdd} {frame_start + 2.29u} 5n 5n 195n 100u)
Vdyrst_signal dyrst_src dyrst_mid PULSE(0 {vdd} {frame_start + 81.29u} 5n 5n 195n 100u)
Rdyrst dyrst_src dyrst 500
Vsel_reset sel_mid 0 PULSE(0 {vdd} {frame_start + 2.5u} 5n 5n 595n 100u)
Vsel_signal sel_src sel_mid PULSE(0 {vdd} {frame_start + 81.5u} 5n 5n 595n 100u)
Rsel sel_src sel 500
