.include sbdi_shared.spice
.include sbdi_pixel.spice
.include column_discharge.spice
.include row_clock.spice
.include global_line.spice

.subckt sbdi_row vdd vss ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b
Xshared vdd vss ibias vdet tail0 mirror0 bleed0 preset0 clr0 clr_b sbdi_shared
Xclock vdd vss sel sel_b0 clr_b clr0 row_clock

Xpix0 vdd vss det0 tail1 mirror1 col0 rst_b1 sel1 sel_b1 vdet1 preset1 clr1 clr_b1 sbdi_pixel
Xdis0 vss col0 dyrst1 bleed1 sel1 column_discharge
Xpix1 vdd vss det1 tail2 mirror2 col1 rst_b2 sel2 sel_b2 vdet2 preset2 clr2 clr_b2 sbdi_pixel
Xdis1 vss col1 dyrst2 bleed2 sel2 column_discharge
Xpix2 vdd vss det2 tail3 mirror3 col2 rst_b3 sel3 sel_b3 vdet3 preset3 clr3 clr_b3 sbdi_pixel
Xdis2 vss col2 dyrst3 bleed3 sel3 column_discharge
Xpix3 vdd vss det3 tail4 mirror4 col3 rst_b4 sel4 sel_b4 vdet4 preset4 clr4 clr_b4 sbdi_pixel
Xdis3 vss col3 dyrst4 bleed4 sel4 column_discharge
Xpix4 vdd vss det4 tail5 mirror5 col4 rst_b5 sel5 sel_b5 vdet5 preset5 clr5 clr_b5 sbdi_pixel
Xdis4 vss col4 dyrst5 bleed5 sel5 column_discharge
Xpix5 vdd vss det5 tail6 mirror6 col5 rst_b6 sel6 sel_b6 vdet6 preset6 clr6 clr_b6 sbdi_pixel
Xdis5 vss col5 dyrst6 bleed6 sel6 column_discharge
Xpix6 vdd vss det6 tail7 mirror7 col6 rst_b7 sel7 sel_b7 vdet7 preset7 clr7 clr_b7 sbdi_pixel
Xdis6 vss col6 dyrst7 bleed7 sel7 column_discharge
Xpix7 vdd vss det7 tail8 mirror8 col7 rst_b8 sel8 sel_b8 vdet8 preset8 clr8 clr_b8 sbdi_pixel
Xdis7 vss col7 dyrst8 bleed8 sel8 column_discharge

* global and clock lines
Xtail_line tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 vss global_line
Xmirror_line mirror0 mirror1 mirror2 mirror3 mirror4 mirror5 mirror6 mirror7 mirror8 vss global_line
Xbleed_line bleed0 bleed1 bleed2 bleed3 bleed4 bleed5 bleed6 bleed7 bleed8 vss global_line
Xsel_b_line sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 vss global_line
Xrst_b_line rst_b rst_b1 rst_b2 rst_b3 rst_b4 rst_b5 rst_b6 rst_b7 rst_b8 vss global_line
Xsel_line sel sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vss global_line
Xdyrst_line dyrst dyrst1 dyrst2 dyrst3 dyrst4 dyrst5 dyrst6 dyrst7 dyrst8 vss global_line
Xvdet_line vdet vdet1 vdet2 vdet3 vdet4 vdet5 vdet6 vdet7 vdet8 vss global_line
Xpreset_line preset0 preset1 preset2 preset3 preset4 preset5 preset6 preset7 preset8 vss global_line
Xclr_line clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 clr8 vss global_line
Xclr_b_line clr_b clr_b1 clr_b2 clr_b3 clr_b4 clr_b5 clr_b6 clr_b7 clr_b8 vss global_line
.ends sbdi_row
