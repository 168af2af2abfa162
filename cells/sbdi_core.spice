.include sbdi_shared.spice
.include sbdi_pixel.spice
.include column_discharge.spice
.include row_clock.spice

.subckt sbdi_core vdd vss ibias vdet det0 det1 col0 col1 rst_b sel dyrst clr_b
Xshared vdd vss ibias vdet tail mirror bleed preset clr clr_b sbdi_shared
Xclock vdd vss sel sel_b clr_b clr row_clock
Xpix0 vdd vss det0 tail mirror col0 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis0 vss col0 dyrst bleed sel column_discharge
Xpix1 vdd vss det1 tail mirror col1 rst_b sel sel_b vdet preset clr clr_b sbdi_pixel
Xdis1 vss col1 dyrst bleed sel column_discharge
.ends sbdi_core
