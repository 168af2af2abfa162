.include sbdi_half.spice
.include sbdi_frontend.spice

.subckt sbdi_pixel vdd vss det tail mirror col rst_b sel sel_b vdet preset clr clr_b
Xhalf vdd vss det tail mirror out vdet preset clr clr_b sbdi_half
Xfront vdd vss det out int col rst_b sel sel_b sbdi_frontend
.ends sbdi_pixel
