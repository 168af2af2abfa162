* standard frame repeated three times, clocks with 5 ns edges behind 500 ohm
Vrst rst_b_src 0 PWL(0 0
+ 2u 0 2.005u {vdd} 100u {vdd} 100.005u 0
+ 102u 0 102.005u {vdd} 200u {vdd} 200.005u 0
+ 202u 0 202.005u {vdd})
Rrst rst_b_src rst_b 500
Vdyrst dyrst_src 0 PWL(0 0
+ 2.29u 0 2.295u {vdd} 2.49u {vdd} 2.495u 0
+ 81.29u 0 81.295u {vdd} 81.49u {vdd} 81.495u 0
+ 102.29u 0 102.295u {vdd} 102.49u {vdd} 102.495u 0
+ 181.29u 0 181.295u {vdd} 181.49u {vdd} 181.495u 0
+ 202.29u 0 202.295u {vdd} 202.49u {vdd} 202.495u 0
+ 281.29u 0 281.295u {vdd} 281.49u {vdd} 281.495u 0)
Rdyrst dyrst_src dyrst 500
Vsel sel_src 0 PWL(0 0
+ 2.5u 0 2.505u {vdd} 3.1u {vdd} 3.105u 0
+ 81.5u 0 81.505u {vdd} 82.1u {vdd} 82.105u 0
+ 102.5u 0 102.505u {vdd} 103.1u {vdd} 103.105u 0
+ 181.5u 0 181.505u {vdd} 182.1u {vdd} 182.105u 0
+ 202.5u 0 202.505u {vdd} 203.1u {vdd} 203.105u 0
+ 281.5u 0 281.505u {vdd} 282.1u {vdd} 282.105u 0)
Rsel sel_src sel 500
