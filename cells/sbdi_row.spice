.include sbdi_shared.spice
.include sbdi_pixel.spice
.include column_discharge.spice
.include row_clock.spice

.subckt sbdi_row vdd vss ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b
Xshared vdd vss ibias vdet tail mirror bleed preset clr clr_b sbdi_shared
Xclock vdd vss sel sel_b clr_b clr row_clock

Xpix0 vdd vss det0 tail mirror col0 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis0 vss col0 dyrst bleed sel column_discharge
Xpix1 vdd vss det1 tail mirror col1 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis1 vss col1 dyrst bleed sel column_discharge
Xpix2 vdd vss det2 tail mirror col2 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis2 vss col2 dyrst bleed sel column_discharge
Xpix3 vdd vss det3 tail mirror col3 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis3 vss col3 dyrst bleed sel column_discharge
Xpix4 vdd vss det4 tail mirror col4 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis4 vss col4 dyrst bleed sel column_discharge
Xpix5 vdd vss det5 tail mirror col5 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis5 vss col5 dyrst bleed sel column_discharge
Xpix6 vdd vss det6 tail mirror col6 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis6 vss col6 dyrst bleed sel column_discharge
Xpix7 vdd vss det7 tail mirror col7 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis7 vss col7 dyrst bleed sel column_discharge
.ends sbdi_row
