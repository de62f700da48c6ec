* datasheet noise case
.temp 27
.include cells.spice
xcore vdd 0 inp inn out kaycol_core
rw1 col out 500
.end
