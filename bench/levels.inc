* Reference levels of the pixel front-end

* vref2 = vref1 + dvref sets the threshold, Qthr = C_in x dvref less the switch offsets
* dvref was chosen once at tt, fast mode, 200 us frames, on the extracted core with
* the row drive, for 0.26 fC, and is held at every corner, mode and sample.
.param vref1_level=0.80
.param dvref=0.0646

* reference from the periphery to the far pixel of a column
* A column resets its 24 pixels at once, so each reference comes through its
* source resistance, the decoupling at the column end and 600 um of metal 2.
.subckt reference_line source pixel
rsource source end 1k
cdecouple end 0 10p
cnear end 0 30f
rline end pixel 540
cfar pixel 0 30f
.ends reference_line
