.include sbdi_shared.spice
.include sbdi_pixel.spice
.include column_discharge.spice
.include row_clock.spice

.subckt sbdi_row vdd vss ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst
Xshared vdd vss ibias vdet tail0 mirror0 bleed0 sbdi_shared
Xclock vdd vss sel sel_b0 row_clock

Xpix0 vdd vss det0 tail1 mirror1 col0 rst_b1 sel1 sel_b1 sbdi_pixel
Xdis0 vss col0 dyrst1 bleed1 column_discharge
Xpix1 vdd vss det1 tail2 mirror2 col1 rst_b2 sel2 sel_b2 sbdi_pixel
Xdis1 vss col1 dyrst2 bleed2 column_discharge
Xpix2 vdd vss det2 tail3 mirror3 col2 rst_b3 sel3 sel_b3 sbdi_pixel
Xdis2 vss col2 dyrst3 bleed3 column_discharge
Xpix3 vdd vss det3 tail4 mirror4 col3 rst_b4 sel4 sel_b4 sbdi_pixel
Xdis3 vss col3 dyrst4 bleed4 column_discharge
Xpix4 vdd vss det4 tail5 mirror5 col4 rst_b5 sel5 sel_b5 sbdi_pixel
Xdis4 vss col4 dyrst5 bleed5 column_discharge
Xpix5 vdd vss det5 tail6 mirror6 col5 rst_b6 sel6 sel_b6 sbdi_pixel
Xdis5 vss col5 dyrst6 bleed6 column_discharge
Xpix6 vdd vss det6 tail7 mirror7 col6 rst_b7 sel7 sel_b7 sbdi_pixel
Xdis6 vss col6 dyrst7 bleed7 column_discharge
Xpix7 vdd vss det7 tail8 mirror8 col7 rst_b8 sel8 sel_b8 sbdi_pixel
Xdis7 vss col7 dyrst8 bleed8 column_discharge

* global and clock lines, 240 um of metal2 in eight steps of 30 um
Rtail0 tail0 tail1 7.5
Ctail0 tail1 vss 3.75f
Rtail1 tail1 tail2 7.5
Ctail1 tail2 vss 3.75f
Rtail2 tail2 tail3 7.5
Ctail2 tail3 vss 3.75f
Rtail3 tail3 tail4 7.5
Ctail3 tail4 vss 3.75f
Rtail4 tail4 tail5 7.5
Ctail4 tail5 vss 3.75f
Rtail5 tail5 tail6 7.5
Ctail5 tail6 vss 3.75f
Rtail6 tail6 tail7 7.5
Ctail6 tail7 vss 3.75f
Rtail7 tail7 tail8 7.5
Ctail7 tail8 vss 3.75f
Rmirror0 mirror0 mirror1 7.5
Cmirror0 mirror1 vss 3.75f
Rmirror1 mirror1 mirror2 7.5
Cmirror1 mirror2 vss 3.75f
Rmirror2 mirror2 mirror3 7.5
Cmirror2 mirror3 vss 3.75f
Rmirror3 mirror3 mirror4 7.5
Cmirror3 mirror4 vss 3.75f
Rmirror4 mirror4 mirror5 7.5
Cmirror4 mirror5 vss 3.75f
Rmirror5 mirror5 mirror6 7.5
Cmirror5 mirror6 vss 3.75f
Rmirror6 mirror6 mirror7 7.5
Cmirror6 mirror7 vss 3.75f
Rmirror7 mirror7 mirror8 7.5
Cmirror7 mirror8 vss 3.75f
Rbleed0 bleed0 bleed1 7.5
Cbleed0 bleed1 vss 3.75f
Rbleed1 bleed1 bleed2 7.5
Cbleed1 bleed2 vss 3.75f
Rbleed2 bleed2 bleed3 7.5
Cbleed2 bleed3 vss 3.75f
Rbleed3 bleed3 bleed4 7.5
Cbleed3 bleed4 vss 3.75f
Rbleed4 bleed4 bleed5 7.5
Cbleed4 bleed5 vss 3.75f
Rbleed5 bleed5 bleed6 7.5
Cbleed5 bleed6 vss 3.75f
Rbleed6 bleed6 bleed7 7.5
Cbleed6 bleed7 vss 3.75f
Rbleed7 bleed7 bleed8 7.5
Cbleed7 bleed8 vss 3.75f
Rsel_b0 sel_b0 sel_b1 7.5
Csel_b0 sel_b1 vss 3.75f
Rsel_b1 sel_b1 sel_b2 7.5
Csel_b1 sel_b2 vss 3.75f
Rsel_b2 sel_b2 sel_b3 7.5
Csel_b2 sel_b3 vss 3.75f
Rsel_b3 sel_b3 sel_b4 7.5
Csel_b3 sel_b4 vss 3.75f
Rsel_b4 sel_b4 sel_b5 7.5
Csel_b4 sel_b5 vss 3.75f
Rsel_b5 sel_b5 sel_b6 7.5
Csel_b5 sel_b6 vss 3.75f
Rsel_b6 sel_b6 sel_b7 7.5
Csel_b6 sel_b7 vss 3.75f
Rsel_b7 sel_b7 sel_b8 7.5
Csel_b7 sel_b8 vss 3.75f
Rrst_b0 rst_b rst_b1 7.5
Crst_b0 rst_b1 vss 3.75f
Rrst_b1 rst_b1 rst_b2 7.5
Crst_b1 rst_b2 vss 3.75f
Rrst_b2 rst_b2 rst_b3 7.5
Crst_b2 rst_b3 vss 3.75f
Rrst_b3 rst_b3 rst_b4 7.5
Crst_b3 rst_b4 vss 3.75f
Rrst_b4 rst_b4 rst_b5 7.5
Crst_b4 rst_b5 vss 3.75f
Rrst_b5 rst_b5 rst_b6 7.5
Crst_b5 rst_b6 vss 3.75f
Rrst_b6 rst_b6 rst_b7 7.5
Crst_b6 rst_b7 vss 3.75f
Rrst_b7 rst_b7 rst_b8 7.5
Crst_b7 rst_b8 vss 3.75f
Rsel0 sel sel1 7.5
Csel0 sel1 vss 3.75f
Rsel1 sel1 sel2 7.5
Csel1 sel2 vss 3.75f
Rsel2 sel2 sel3 7.5
Csel2 sel3 vss 3.75f
Rsel3 sel3 sel4 7.5
Csel3 sel4 vss 3.75f
Rsel4 sel4 sel5 7.5
Csel4 sel5 vss 3.75f
Rsel5 sel5 sel6 7.5
Csel5 sel6 vss 3.75f
Rsel6 sel6 sel7 7.5
Csel6 sel7 vss 3.75f
Rsel7 sel7 sel8 7.5
Csel7 sel8 vss 3.75f
Rdyrst0 dyrst dyrst1 7.5
Cdyrst0 dyrst1 vss 3.75f
Rdyrst1 dyrst1 dyrst2 7.5
Cdyrst1 dyrst2 vss 3.75f
Rdyrst2 dyrst2 dyrst3 7.5
Cdyrst2 dyrst3 vss 3.75f
Rdyrst3 dyrst3 dyrst4 7.5
Cdyrst3 dyrst4 vss 3.75f
Rdyrst4 dyrst4 dyrst5 7.5
Cdyrst4 dyrst5 vss 3.75f
Rdyrst5 dyrst5 dyrst6 7.5
Cdyrst5 dyrst6 vss 3.75f
Rdyrst6 dyrst6 dyrst7 7.5
Cdyrst6 dyrst7 vss 3.75f
Rdyrst7 dyrst7 dyrst8 7.5
Cdyrst7 dyrst8 vss 3.75f
.ends sbdi_row
