* Reference levels of the pixel front-end

* vref2 = vref1 + dvref sets the threshold, Qthr = C_in x dvref
.param vref1_level=0.80
.param dvref=0.060
