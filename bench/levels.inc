* Reference levels of the pixel front-end

* vref2 = vref1 + dvref sets the threshold, Qthr = C_in x dvref less the switch offsets
* dvref was chosen once at tt, fast mode, 200 us frames, on the extracted core with
* the row drive, for 0.26 fC, and is held at every corner, mode and sample.
.param vref1_level=0.80
.param dvref=0.0646
