* Pixel, sensor, readout line and column end shared by the pixel benches

.include rows.inc
.include ../spice/fe_pixel.spice

* sensor capacitance, charged by each deck's own current pulses
csensor in 0 5f

xdut vdd 0 in vref1 vref2 bias fol az az_n rst thr lat lat_n hold hold_n fast sel col fe_pixel

.include column_end.inc
