* Frame sequence in both modes with a mode change, wrong decisions counted

.include levels.inc
.include ../spice/fe_pixel.spice
.include drive.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.option gmin=1e-15 reltol=1e-3 abstol=1e-14 chgtol=1e-18 method=gear

* a set-up read, six fast frames, then six slow ones, 100 us each
.param t_frame=100u
.param fast_window={8*250n} slow_window={32*250n}
.param t_window0={1u+0*t_frame}
.param t_window1={1u+1*t_frame}
.param t_window2={1u+2*t_frame}
.param t_window3={1u+3*t_frame}
.param t_window4={1u+4*t_frame}
.param t_window5={1u+5*t_frame}
.param t_window6={1u+6*t_frame}
.param t_window7={1u+7*t_frame}
.param t_window8={1u+8*t_frame}
.param t_window9={1u+9*t_frame}
.param t_window10={1u+10*t_frame}
.param t_window11={1u+11*t_frame}
.param t_window12={1u+12*t_frame}
.param t_speed_low={t_window6+t_frame/2}
.tran 2n {t_window12+slow_window+500n} 0 200n

* supplies: the pixel's own, the references, the row drivers'
vsupply vdd 0 {vdd}
vref1 vref1 0 {vref1_level}
vref2 vref2 0 {vref1_level+dvref}
vdigital vdig 0 {vdd}

* matrix control: reset, frame_start around each window, speed, gated clock
vreset rst_n_source 0 pwl(0 0 200n 0 201n {vdd})
vframe frame_source 0 pwl(0 0
+ {t_window0-100n} 0 {t_window0-99n} {vdd} {t_window0+fast_window+100n} {vdd} {t_window0+fast_window+101n} 0
+ {t_window1-100n} 0 {t_window1-99n} {vdd} {t_window1+fast_window+100n} {vdd} {t_window1+fast_window+101n} 0
+ {t_window2-100n} 0 {t_window2-99n} {vdd} {t_window2+fast_window+100n} {vdd} {t_window2+fast_window+101n} 0
+ {t_window3-100n} 0 {t_window3-99n} {vdd} {t_window3+fast_window+100n} {vdd} {t_window3+fast_window+101n} 0
+ {t_window4-100n} 0 {t_window4-99n} {vdd} {t_window4+fast_window+100n} {vdd} {t_window4+fast_window+101n} 0
+ {t_window5-100n} 0 {t_window5-99n} {vdd} {t_window5+fast_window+100n} {vdd} {t_window5+fast_window+101n} 0
+ {t_window6-100n} 0 {t_window6-99n} {vdd} {t_window6+fast_window+100n} {vdd} {t_window6+fast_window+101n} 0
+ {t_window7-100n} 0 {t_window7-99n} {vdd} {t_window7+slow_window+100n} {vdd} {t_window7+slow_window+101n} 0
+ {t_window8-100n} 0 {t_window8-99n} {vdd} {t_window8+slow_window+100n} {vdd} {t_window8+slow_window+101n} 0
+ {t_window9-100n} 0 {t_window9-99n} {vdd} {t_window9+slow_window+100n} {vdd} {t_window9+slow_window+101n} 0
+ {t_window10-100n} 0 {t_window10-99n} {vdd} {t_window10+slow_window+100n} {vdd} {t_window10+slow_window+101n} 0
+ {t_window11-100n} 0 {t_window11-99n} {vdd} {t_window11+slow_window+100n} {vdd} {t_window11+slow_window+101n} 0
+ {t_window12-100n} 0 {t_window12-99n} {vdd} {t_window12+slow_window+100n} {vdd} {t_window12+slow_window+101n} 0
+ )
vspeed speed_source 0 pwl(0 {vdd} {t_speed_low} {vdd} {t_speed_low+1n} 0)
vclock0 clock_source clock_1 pulse(0 {vdd} {t_window0} 1n 1n 124n 250n 8)
vclock1 clock_1 clock_2 pulse(0 {vdd} {t_window1} 1n 1n 124n 250n 8)
vclock2 clock_2 clock_3 pulse(0 {vdd} {t_window2} 1n 1n 124n 250n 8)
vclock3 clock_3 clock_4 pulse(0 {vdd} {t_window3} 1n 1n 124n 250n 8)
vclock4 clock_4 clock_5 pulse(0 {vdd} {t_window4} 1n 1n 124n 250n 8)
vclock5 clock_5 clock_6 pulse(0 {vdd} {t_window5} 1n 1n 124n 250n 8)
vclock6 clock_6 clock_7 pulse(0 {vdd} {t_window6} 1n 1n 124n 250n 8)
vclock7 clock_7 clock_8 pulse(0 {vdd} {t_window7} 1n 1n 124n 250n 32)
vclock8 clock_8 clock_9 pulse(0 {vdd} {t_window8} 1n 1n 124n 250n 32)
vclock9 clock_9 clock_10 pulse(0 {vdd} {t_window9} 1n 1n 124n 250n 32)
vclock10 clock_10 clock_11 pulse(0 {vdd} {t_window10} 1n 1n 124n 250n 32)
vclock11 clock_11 clock_12 pulse(0 {vdd} {t_window11} 1n 1n 124n 250n 32)
vclock12 clock_12 0 pulse(0 {vdd} {t_window12} 1n 1n 124n 250n 32)

* sensor: 5 fF and 2 ns pulses of collected charge after each read
csensor in 0 5f
isensor1 in 0 pulse(0 {2f/2n} {t_window0+fast_window+400n} 0.2n 0.2n 1.8n 1)
isensor3 in 0 pulse(0 {0.4f/2n} {t_window2+fast_window+400n} 0.2n 0.2n 1.8n 1)
isensor5 in 0 pulse(0 {10f/2n} {t_window4+fast_window+400n} 0.2n 0.2n 1.8n 1)
isensor7 in 0 pulse(0 {2f/2n} {t_window6+fast_window+400n} 0.2n 0.2n 1.8n 1)
isensor9 in 0 pulse(0 {0.4f/2n} {t_window8+slow_window+400n} 0.2n 0.2n 1.8n 1)
isensor11 in 0 pulse(0 {10f/2n} {t_window10+slow_window+400n} 0.2n 0.2n 1.8n 1)

xdut vdd 0 in vref1 vref2 bias fol az az_n rst thr lat lat_n hold hold_n fast hit fe_pixel
chit hit 0 20f

* the bit after each read, against the charge of the frame it ends
.meas tran bit1 find v(hit) at={t_window1+fast_window+250n}
.meas tran bit2 find v(hit) at={t_window2+fast_window+250n}
.meas tran bit3 find v(hit) at={t_window3+fast_window+250n}
.meas tran bit4 find v(hit) at={t_window4+fast_window+250n}
.meas tran bit5 find v(hit) at={t_window5+fast_window+250n}
.meas tran bit6 find v(hit) at={t_window6+fast_window+250n}
.meas tran bit7 find v(hit) at={t_window7+slow_window+250n}
.meas tran bit8 find v(hit) at={t_window8+slow_window+250n}
.meas tran bit9 find v(hit) at={t_window9+slow_window+250n}
.meas tran bit10 find v(hit) at={t_window10+slow_window+250n}
.meas tran bit11 find v(hit) at={t_window11+slow_window+250n}
.meas tran bit12 find v(hit) at={t_window12+slow_window+250n}
.meas tran errors_fast param='(bit1 > vdd/2 ? 0 : 1)+(bit2 > vdd/2 ? 1 : 0)+(bit3 > vdd/2 ? 0 : 1)+(bit4 > vdd/2 ? 1 : 0)+(bit5 > vdd/2 ? 0 : 1)+(bit6 > vdd/2 ? 1 : 0)'
.meas tran errors_slow param='(bit7 > vdd/2 ? 0 : 1)+(bit8 > vdd/2 ? 1 : 0)+(bit9 > vdd/2 ? 0 : 1)+(bit10 > vdd/2 ? 1 : 0)+(bit11 > vdd/2 ? 0 : 1)+(bit12 > vdd/2 ? 1 : 0)'
.meas tran errors param='errors_fast+errors_slow'

.save v(hit) v(in)

.control
set num_threads=1
.endc
.end
