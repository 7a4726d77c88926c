v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -160 120 160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 5 -156 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 180 0 160 {}
T {vss} 5 144 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=disc_in dir=inout}
L 4 120 -60 140 -60 {}
T {disc_in} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
L 4 120 0 140 0 {}
T {out} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=fb dir=inout}
L 4 120 60 140 60 {}
T {fb} 115 54 0 1 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vbp dir=in}
L 4 -140 -120 -120 -120 {}
T {vbp} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=az dir=in}
L 4 -140 -80 -120 -80 {}
T {az} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=az_n dir=in}
L 4 -140 -40 -120 -40 {}
T {az_n} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=lat dir=in}
L 4 -140 0 -120 0 {}
T {lat} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=lat_n dir=in}
L 4 -140 40 -120 40 {}
T {lat_n} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=hold dir=in}
L 4 -140 80 -120 80 {}
T {hold} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=hold_n dir=in}
L 4 -140 120 -120 120 {}
T {hold_n} -115 114 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -175 0 0 0.2 0.2 {}
