* Shared line of a column

* 600 um of metal 2 at a 25 um pixel pitch, one pi segment per pixel
* (22.5 Ohm and 2.5 fF each). Tap k is (k+1) x 25 um from the column end.
.subckt column_line end tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
cnear0 end 0 1.25f
rsegment0 end tap0 22.5
cfar0 tap0 0 1.25f
cnear1 tap0 0 1.25f
rsegment1 tap0 tap1 22.5
cfar1 tap1 0 1.25f
cnear2 tap1 0 1.25f
rsegment2 tap1 tap2 22.5
cfar2 tap2 0 1.25f
cnear3 tap2 0 1.25f
rsegment3 tap2 tap3 22.5
cfar3 tap3 0 1.25f
cnear4 tap3 0 1.25f
rsegment4 tap3 tap4 22.5
cfar4 tap4 0 1.25f
cnear5 tap4 0 1.25f
rsegment5 tap4 tap5 22.5
cfar5 tap5 0 1.25f
cnear6 tap5 0 1.25f
rsegment6 tap5 tap6 22.5
cfar6 tap6 0 1.25f
cnear7 tap6 0 1.25f
rsegment7 tap6 tap7 22.5
cfar7 tap7 0 1.25f
cnear8 tap7 0 1.25f
rsegment8 tap7 tap8 22.5
cfar8 tap8 0 1.25f
cnear9 tap8 0 1.25f
rsegment9 tap8 tap9 22.5
cfar9 tap9 0 1.25f
cnear10 tap9 0 1.25f
rsegment10 tap9 tap10 22.5
cfar10 tap10 0 1.25f
cnear11 tap10 0 1.25f
rsegment11 tap10 tap11 22.5
cfar11 tap11 0 1.25f
cnear12 tap11 0 1.25f
rsegment12 tap11 tap12 22.5
cfar12 tap12 0 1.25f
cnear13 tap12 0 1.25f
rsegment13 tap12 tap13 22.5
cfar13 tap13 0 1.25f
cnear14 tap13 0 1.25f
rsegment14 tap13 tap14 22.5
cfar14 tap14 0 1.25f
cnear15 tap14 0 1.25f
rsegment15 tap14 tap15 22.5
cfar15 tap15 0 1.25f
cnear16 tap15 0 1.25f
rsegment16 tap15 tap16 22.5
cfar16 tap16 0 1.25f
cnear17 tap16 0 1.25f
rsegment17 tap16 tap17 22.5
cfar17 tap17 0 1.25f
cnear18 tap17 0 1.25f
rsegment18 tap17 tap18 22.5
cfar18 tap18 0 1.25f
cnear19 tap18 0 1.25f
rsegment19 tap18 tap19 22.5
cfar19 tap19 0 1.25f
cnear20 tap19 0 1.25f
rsegment20 tap19 tap20 22.5
cfar20 tap20 0 1.25f
cnear21 tap20 0 1.25f
rsegment21 tap20 tap21 22.5
cfar21 tap21 0 1.25f
cnear22 tap21 0 1.25f
rsegment22 tap21 tap22 22.5
cfar22 tap22 0 1.25f
cnear23 tap22 0 1.25f
rsegment23 tap22 tap23 22.5
cfar23 tap23 0 1.25f
.ends column_line
