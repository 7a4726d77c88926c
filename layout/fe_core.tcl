# Drawn pixel front-end core

# output folder from the command line, build/layout by default
set out_dir [lindex $argv end]
if {$out_dir eq "" || [string match *.tcl $out_dir]} { set out_dir build/layout }
file mkdir $out_dir

drc off
units internal
cellname rename (UNNAMED) fe_core

# Drawing helpers, all in microns

# paint one layer over a box
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# one diffusion strip, left to right
# An item is {n NAME WIDTH c|u} for a diffusion node, with or without a contact,
# or {g NAME LENGTH TYPE} for a gate. Returns NAME -> {x1 x2} for every item.
proc strip {diff contact x y w items} {
    set at [dict create]
    set x0 $x
    foreach item $items {
        lassign $item kind name size extra
        dict set at $name [list $x [expr {$x + $size}]]
        set x [expr {$x + $size}]
    }
    rect $diff $x0 $y $x [expr {$y + $w}]
    set last [expr {[llength $items] - 1}]
    foreach item $items index [lsearch -all $items *] {
        lassign $item kind name size extra
        lassign [dict get $at $name] x1 x2
        if {$kind eq "g"} {
            rect poly $x1 [expr {$y - 0.13}] $x2 [expr {$y + $w + 0.13}]
            rect $extra $x1 $y $x2 [expr {$y + $w}]
            continue
        }
        if {$extra ne "c"} continue
        # contact 0.055 from the gate at the strip ends, centred on the grid inside
        if {$index == 0} {
            set c1 [expr {$x2 - 0.225}]
        } elseif {$index == $last} {
            set c1 [expr {$x1 + 0.055}]
        } else {
            set c1 [expr {$x1 + floor(($size - 0.17) / 0.01 + 1e-6) * 0.005}]
        }
        rect li $c1 [expr {$y + 0.045}] [expr {$c1 + 0.17}] [expr {$y + $w - 0.045}]
        rect $contact $c1 [expr {$y + 0.125}] [expr {$c1 + 0.17}] [expr {$y + $w - 0.125}]
        dict set at $name.c [list $c1 [expr {$c1 + 0.17}]]
    }
    return $at
}

# centre of an item, and the centre of a node's contact
proc mid {row name} {
    lassign [dict get $row $name] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}
proc cmid {row name} { return [mid $row $name.c] }

# poly contact centred on x y, with its poly and li; the li runs along y unless told x
proc pad {x y {along y}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    if {$along eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to metal1 contact centred on x y
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 to metal2 via centred on x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal3 via centred on x y
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 to metal4 via centred on x y
proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# port label on a metal box, numbered in the schematic's order
set ports {vdd vss in vref1 vref2 rst thr fol tail vbp az az_n lat lat_n hold hold_n disc_in fb out}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# Rows, bottom up
set yR 0.75
set yF 1.95
set yN 3.60
set yP2 4.62
set yP1 5.87

# Follower and fol switch at the left edge, away from out and disc_in
set FL [strip ndiff ndiffc -0.405 $yF 0.84 {{n vdd_f 0.285 c} {g MFOL 0.8 nfetlvt} {n fol_out_a 0.315 c}}]
set F [strip ndiff ndiffc 0.995 $yF 0.42 {{n fol_out_n 0.1 u} {g MSW 0.15 nfet} {n tail 0.285 c}}]

# Reset and threshold switches sharing in, centred below the follower's gate
set R [strip ndiff ndiffc -0.295 $yR 0.42 {
    {n vref1 0.285 c} {g MRST 0.15 nfetlvt} {n in 0.28 c} {g MTHR 0.15 nfetlvt} {n vref2 0.285 c}}]

# Kick device under the MIM
set K [strip ndiff ndiffc 1.39 $yR 0.42 {{n fol_out_c 0.285 c} {g MKICK 2 nfet} {n fol_out_d 0.285 c}}]

# Auto-zero switch between its dummies
set AZ [strip ndiff ndiffc 4.60 $yF 0.42 {
    {n out_a 0.285 c} {g MDO 0.15 nfetlvt} {n out_b 0.415 c} {g MS 0.29 nfet}
    {n fb_a 0.415 c} {g MDF 0.15 nfetlvt} {n fb_b 0.285 c}}]

# Discriminator nMOS: inverter 1, inverter 2 one period to the right, dummies
set period 3.77
set N1 [strip ndiff ndiffc 2.79 $yN 0.42 {
    {n out_n 0.285 c} {g MN1 0.5 nfetlvt} {n vss_c 0.415 c} {g DN2 0.15 nfet}
    {n vss_d 0.28 c} {g DN3 0.15 nfet} {n vss_e 0.285 c}}]
set N2 [strip ndiff ndiffc [expr {2.79 + $period}] $yN 0.42 {
    {n disc_n 0.285 c} {g MN2 0.5 nfetlvt} {n n2 0.415 c} {g MNE1 0.15 nfet}
    {n n2s 0.28 c} {g MNE2 0.15 nfet} {n vss_h 0.285 c}}]
set DL1 [strip ndiff ndiffc 1.80 $yN 0.42 {{n vss_a 0.285 c} {g DN1 0.15 nfet} {n vss_b 0.285 c}}]
set DL2 [strip ndiff ndiffc [expr {1.80 + $period}] $yN 0.42 {{n vss_f 0.285 c} {g DN4 0.15 nfet} {n vss_g 0.285 c}}]
set IN [strip ndiff ndiffc 0.81 $yN 0.42 {{n vss_i 0.285 c} {g MINVN 0.15 nfet} {n fol_n_n 0.285 c}}]

# Discriminator pMOS: headers, enables and bypasses of both inverters in one strip
set P1 [strip pdiff pdiffc 0 $yP1 0.42 {
    {n vdd_a 0.285 c} {g DP1 0.15 pfet} {n vdd_b 0.28 c} {g MH1 2 pfet} {n h1 0.21 u} {g ME1 0.5 pfet}
    {n p1 0.28 c} {g MB1 0.5 pfet} {n vdd_c 0.28 c} {g MH2 2 pfet} {n h2 0.21 u} {g ME2 0.5 pfet}
    {n p2 0.28 c} {g MB2 0.5 pfet} {n vdd_d 0.28 c} {g DP2 0.15 pfet} {n vdd_e 0.285 c}}]

# Input devices of both inverters, each between dummies
set MP1 [strip pdiff pdiffc 2.79 $yP2 0.42 {{n out_p 0.285 c} {g MP1 0.35 pfet} {n p1_b 0.285 c}}]
set MP2 [strip pdiff pdiffc [expr {2.79 + $period}] $yP2 0.42 {{n disc_p 0.285 c} {g MP2 0.35 pfet} {n p2_b 0.285 c}}]
set DP3 [strip pdiff pdiffc 1.80 $yP2 0.42 {{n vdd_g 0.285 c} {g DP3 0.15 pfet} {n vdd_h 0.285 c}}]
set DP4 [strip pdiff pdiffc 3.98 $yP2 0.42 {{n vdd_i 0.285 c} {g DP4 0.15 pfet} {n vdd_j 0.285 c}}]
set DP5 [strip pdiff pdiffc [expr {1.80 + $period}] $yP2 0.42 {{n vdd_k 0.285 c} {g DP5 0.15 pfet} {n vdd_l 0.285 c}}]
set DP6 [strip pdiff pdiffc [expr {3.98 + $period}] $yP2 0.42 {{n vdd_m 0.285 c} {g DP6 0.15 pfet} {n vdd_n 0.285 c}}]
set IP [strip pdiff pdiffc 0.46 $yP2 0.42 {{n vdd_o 0.285 c} {g MINVP 0.5 pfet} {n fol_n_p 0.285 c}}]

# N-well with its tap
rect nwell -0.18 [expr {$yP2 - 0.18}] 8.87 [expr {$yP1 + 0.6}]
rect nsubdiff 4.97 $yP2 5.30 [expr {$yP2 + 0.42}]
rect nsubdiffcont 5.05 [expr {$yP2 + 0.125}] 5.22 [expr {$yP2 + 0.295}]
rect li 5.05 [expr {$yP2 + 0.045}] 5.22 [expr {$yP2 + 0.375}]

# Track heights
set y_vss 3.11
set y_vdd 5.36
set y_gap 4.295
set y_pad_p1 [expr {$yP1 + 0.42 + 0.32}]
set y_stub_p1 7.06
set y_pad_dn [expr {$yN - 0.29}]
set y_pad_dp [expr {$yP2 + 0.42 + 0.32}]
set y_pad_f [expr {$yF - 0.29}]

# vss rail with the substrate tap under it
pin vss m1 0 [expr {$y_vss - 0.15}] 8.60 [expr {$y_vss + 0.15}]
foreach {row node} {IN vss_i DL1 vss_a DL1 vss_b N1 vss_c N1 vss_d N1 vss_e DL2 vss_f DL2 vss_g N2 vss_h} {
    set x [cmid [set $row] $node]
    rect li [expr {$x - 0.085}] [expr {$y_vss - 0.085}] [expr {$x + 0.085}] [expr {$yN + 0.2}]
    mcon $x $y_vss
}
rect psubdiff 0.0 3.06 0.40 3.48
rect li 0.115 3.105 0.285 3.435
rect psubdiffcont 0.115 3.185 0.285 3.355
mcon 0.20 $y_vss

# vss dummies: gates on vss, inverter 1's pair bridged like inverter 2's enables
foreach {row gate} {DL1 DN1 DL2 DN4} {
    set x [mid [set $row] $gate]
    rect poly [expr {$x - 0.075}] [expr {$y_pad_dn}] [expr {$x + 0.075}] $yN
    pad $x $y_pad_dn
    rect li [expr {$x - 0.3}] [expr {$y_pad_dn - 0.165}] [expr {$x + 0.3}] [expr {$y_pad_dn + 0.165}]
}
foreach {row first second} {N1 DN2 DN3 N2 MNE1 MNE2} {
    lassign [dict get [set $row] $first] x1
    lassign [dict get [set $row] $second] - x2
    rect poly $x1 [expr {$y_pad_dn - 0.165}] $x2 [expr {$yN - 0.075}]
    pad [expr {($x1 + $x2) / 2.0}] $y_pad_dn
}
set x [expr {([lindex [dict get $N1 DN2] 0] + [lindex [dict get $N1 DN3] 1]) / 2.0}]
mcon $x $y_vss
rect li [expr {$x - 0.085}] $y_vss [expr {$x + 0.085}] $y_pad_dn

# lat: enable pad of inverter 2, brought under the vss rail
set x [expr {([lindex [dict get $N2 MNE1] 0] + [lindex [dict get $N2 MNE2] 1]) / 2.0}]
rect li [expr {$x - 0.085}] 2.45 [expr {$x + 0.085}] $y_pad_dn
mcon $x 2.60
pin lat m1 [expr {$x - 0.145}] 2.455 [expr {$x + 0.145}] 2.745

# vdd rail between the pMOS rows, with contacts from both rows
pin vdd m1 -0.45 [expr {$y_vdd - 0.15}] 8.70 [expr {$y_vdd + 0.15}]
foreach node {vdd_a vdd_b vdd_c vdd_d vdd_e} {
    set x [cmid $P1 $node]
    rect li [expr {$x - 0.085}] [expr {$y_vdd - 0.085}] [expr {$x + 0.085}] [expr {$yP1 + 0.2}]
}
# vdd_c, vdd_d and vdd_e land on the li of a dummy below, which has the contacts
foreach node {vdd_a vdd_b} { mcon [cmid $P1 $node] $y_vdd }
rect li [lindex [dict get $DP6 vdd_n.c] 1] [expr {$y_vdd - 0.085}] [cmid $P1 vdd_e] [expr {$y_pad_dp + 0.165}]
foreach {row node} {DP3 vdd_g DP3 vdd_h DP4 vdd_i DP4 vdd_j DP5 vdd_k DP5 vdd_l DP6 vdd_m DP6 vdd_n} {
    set x [cmid [set $row] $node]
    rect li [expr {$x - 0.085}] [expr {$yP2 + 0.2}] [expr {$x + 0.085}] [expr {$y_vdd + 0.085}]
    mcon $x $y_vdd
}
rect li 5.05 [expr {$yP2 + 0.2}] 5.22 [expr {$y_vdd + 0.085}]
mcon 5.135 $y_vdd

# vdd dummies of the pMOS rows, gate and both sides in one li patch
foreach row {DP3 DP4 DP5 DP6} {
    set x [mid [set $row] $row]
    rect poly [expr {$x - 0.075}] [expr {$yP2 + 0.42}] [expr {$x + 0.075}] $y_pad_dp
    pad $x $y_pad_dp
    rect li [expr {$x - 0.3}] [expr {$y_pad_dp - 0.165}] [expr {$x + 0.3}] [expr {$y_pad_dp + 0.165}]
}
foreach {gate left right} {DP1 vdd_a vdd_b DP2 vdd_d vdd_e} {
    set x [mid $P1 $gate]
    rect poly [expr {$x - 0.075}] [expr {$yP1 + 0.42}] [expr {$x + 0.075}] $y_pad_p1
    pad $x $y_pad_p1
    lassign [dict get $P1 $left.c] x1
    lassign [dict get $P1 $right.c] - x2
    rect li $x1 [expr {$yP1 + 0.2}] $x2 [expr {$yP1 + 0.6}]
}

# Header, enable and bypass gates of the pMOS strip
foreach gate {MH1 ME1 MB1 MH2 ME2 MB2} {
    set x [mid $P1 $gate]
    rect poly [expr {$x - 0.135}] [expr {$yP1 + 0.42}] [expr {$x + 0.135}] $y_pad_p1
    pad $x $y_pad_p1
}
mcon [mid $P1 MH1] $y_pad_p1
mcon [mid $P1 MH2] $y_pad_p1
pin vbp m1 [mid $P1 MH1] [expr {$y_pad_p1 - 0.145}] [mid $P1 MH2] [expr {$y_pad_p1 + 0.145}]
foreach gate {ME1 MB1 ME2 MB2} {
    set x [mid $P1 $gate]
    rect li [expr {$x - 0.085}] $y_pad_p1 [expr {$x + 0.085}] [expr {$y_stub_p1 + 0.145}]
    mcon $x $y_stub_p1
}
pin hold m1 [expr {[mid $P1 ME1] - 0.145}] [expr {$y_stub_p1 - 0.145}] [expr {[mid $P1 ME1] + 0.145}] [expr {$y_stub_p1 + 0.145}]
pin lat_n m1 [expr {[mid $P1 ME2] - 0.145}] [expr {$y_stub_p1 - 0.145}] [expr {[mid $P1 ME2] + 0.145}] [expr {$y_stub_p1 + 0.145}]
via1 [mid $P1 MB1] $y_stub_p1
via1 [mid $P1 MB2] $y_stub_p1
pin hold_n m2 [mid $P1 MB1] [expr {$y_stub_p1 - 0.07}] [mid $P1 MB2] [expr {$y_stub_p1 + 0.07}]

# p1 and p2 from the pMOS strip down to the input devices
foreach node {p1 p2} {
    lassign [dict get $P1 $node.c] x1 x2
    rect li $x1 [expr {$yP2 + 0.2}] $x2 [expr {$yP1 + 0.2}]
}

# Input gates of both inverters, joined through the gap between the rows
foreach gate {MP1 MP2} {
    lassign [dict get [set $gate] $gate] x1 x2
    rect poly $x1 [expr {$yN + 0.42}] $x2 $yP2
    pad [expr {$x2 - 0.135}] $y_gap
}

# Inverter outputs from the nMOS to the pMOS row
foreach {row node} {MP1 out_p MP2 disc_p} {
    lassign [dict get [set $row] $node.c] x1 x2
    rect li $x1 [expr {$yN + 0.2}] $x2 [expr {$yP2 + 0.2}]
}

# disc_in: gate of inverter 1 to the output of inverter 2, in metal1
set x_in1 [expr {[lindex [dict get $MP1 MP1] 1] - 0.135}]
set x_out2 [cmid $MP2 disc_p]
mcon $x_in1 $y_gap
mcon $x_out2 [expr {$yP2 + 0.21}]
pin disc_in m1 $x_in1 [expr {$y_gap - 0.07}] 6.44 [expr {$y_gap + 0.07}]
rect m1 6.30 [expr {$y_gap - 0.07}] 6.44 [expr {$yP2 + 0.355}]
rect m1 6.30 [expr {$yP2 + 0.065}] $x_out2 [expr {$yP2 + 0.355}]

# out: output of inverter 1 to the gate of inverter 2 and the auto-zero switch, in metal2
# above the vdd rail, so that it never runs along disc_in
set x_out1 [cmid $MP1 out_p]
set x_in2 [expr {[lindex [dict get $MP2 MP2] 1] - 0.135}]
mcon $x_out1 [expr {$yP2 + 0.21}]
via1 $x_out1 [expr {$yP2 + 0.21}]
mcon $x_in2 $y_gap
via1 $x_in2 $y_gap
rect m2 [expr {$x_out1 - 0.07}] [expr {$yP2 + 0.21}] [expr {$x_out1 + 0.07}] $y_vdd
rect m2 [expr {$x_in2 - 0.07}] $y_gap [expr {$x_in2 + 0.07}] $y_vdd
pin out m2 [expr {$x_out1 - 0.07}] [expr {$y_vdd - 0.07}] [expr {$x_in2 + 0.07}] [expr {$y_vdd + 0.07}]

# Follower's local inverter: fol in one poly line down to the fol switch
lassign [dict get $IN MINVN] x1 x2
rect poly $x1 [expr {$yF + 0.42}] $x2 $yN
rect poly $x1 [expr {$yN + 0.42}] $x2 $yP2
lassign [dict get $IN fol_n_n.c] x1 x2
rect li $x1 [expr {$yN + 0.2}] $x2 [expr {$yP2 + 0.2}]
lassign [dict get $IP vdd_o.c] x1 x2
rect li $x1 [expr {$yP2 + 0.2}] $x2 [expr {$y_vdd + 0.085}]

# fol pad under the fol switch, tail contact
set x [mid $F MSW]
rect poly [expr {$x - 0.075}] $y_pad_f [expr {$x + 0.075}] $yF
pad $x $y_pad_f
mcon $x $y_pad_f
pin fol m1 [expr {$x - 0.145}] [expr {$y_pad_f - 0.145}] [expr {$x + 0.145}] [expr {$y_pad_f + 0.145}]
set x [cmid $F tail]
mcon $x [expr {$yF + 0.21}]
pin tail m1 [expr {$x - 0.145}] [expr {$yF + 0.065}] [expr {$x + 0.145}] [expr {$yF + 0.355}]

# fol_n from the local inverter down to the kick device, in metal2
set x_fol_n [cmid $IN fol_n_n]
set x_kick [expr {[lindex [dict get $K MKICK] 0] + 0.225}]
set y_kick [expr {$yR + 0.42 + 0.275}]
mcon $x_fol_n [expr {$yN + 0.21}]
via1 $x_fol_n [expr {$yN + 0.21}]
rect poly [expr {$x_kick - 0.135}] [expr {$yR + 0.42}] [expr {$x_kick + 0.135}] $y_kick
pad $x_kick $y_kick x
rect li $x_kick [expr {$y_kick - 0.085}] [expr {$x_kick + 0.385}] [expr {$y_kick + 0.085}]
mcon [expr {$x_kick + 0.3}] $y_kick
via1 [expr {$x_kick + 0.3}] $y_kick
rect m2 [expr {$x_fol_n - 0.07}] [expr {$y_kick - 0.07}] [expr {$x_fol_n + 0.07}] [expr {$yN + 0.21}]
rect m2 [expr {$x_fol_n - 0.07}] [expr {$y_kick - 0.07}] [expr {$x_kick + 0.3}] [expr {$y_kick + 0.07}]

# fol_out: strap over the kick device, and both ends up to the MIM's bottom plate
lassign [dict get $K fol_out_c.c] x1
lassign [dict get $K fol_out_d.c] - x2
rect li $x1 [expr {$yR + 0.045}] $x2 [expr {$yR + 0.375}]
set x_bot [cmid $K fol_out_c]
set y_bot [expr {$yR + 0.21}]
set x_top [cmid $FL fol_out_a]
set y_top [expr {$yF + 0.42}]
foreach {x y} [list $x_bot $y_bot $x_top $y_top] {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# in: shared drain of the switches up to the follower's gate
set x_in [cmid $R in]
set y_pad_in 1.675
rect poly [expr {$x_in - 0.135}] [expr {$y_pad_in - 0.165}] [expr {$x_in + 0.135}] $yF
pad $x_in $y_pad_in x
rect li [expr {$x_in - 0.085}] [expr {$yR + 0.2}] [expr {$x_in + 0.085}] [expr {$y_pad_in + 0.085}]
mcon $x_in 1.44
pin in m1 [expr {$x_in - 0.145}] 1.295 [expr {$x_in + 0.145}] 1.585

# Reference contacts
foreach node {vref1 vref2} {
    set x [cmid $R $node]
    mcon $x [expr {$yR + 0.21}]
    pin $node m1 [expr {$x - 0.145}] [expr {$yR + 0.065}] [expr {$x + 0.145}] [expr {$yR + 0.355}]
}

# rst and thr pads below their switches, mirrored about in so that both couple to it alike
set y_pad_r [expr {$yR - 0.29}]
foreach {gate name side} {MRST rst -1 MTHR thr 1} {
    lassign [dict get $R $gate] x1 x2
    set x [expr {$side < 0 ? $x1 - 0.26 : $x2 + 0.26}]
    rect poly $x1 [expr {$y_pad_r - 0.165}] $x2 $yR
    rect poly [expr {min($x - 0.135, $x1)}] [expr {$y_pad_r - 0.165}] [expr {max($x + 0.135, $x2)}] [expr {$y_pad_r + 0.165}]
    pad $x $y_pad_r
    mcon $x $y_pad_r
    pin $name m1 [expr {$x - 0.145}] [expr {$y_pad_r - 0.145}] [expr {$x + 0.145}] [expr {$y_pad_r + 0.145}]
}

# vdd of the follower's drain, from the vdd rail down the left edge in metal2
set x [cmid $FL vdd_f]
mcon $x [expr {$yF + 0.42}]
via1 $x [expr {$yF + 0.42}]
rect m2 -0.45 [expr {$yF + 0.26}] -0.17 $y_vdd
via1 -0.31 $y_vdd

# Auto-zero switch: out and fb bridged over their dummies in metal2, az above, az_n below
# No li runs over a dummy gate and az_n's link stays well below the strip, because the
# dummies are trimmed against the switch's own charge and every aF from az or az_n to
# fb or out moves the threshold.
foreach {a b} {out_a out_b fb_a fb_b} {
    foreach node [list $a $b] {
        mcon [cmid $AZ $node] [expr {$yF + 0.21}]
        via1 [cmid $AZ $node] [expr {$yF + 0.21}]
    }
    rect m2 [cmid $AZ $a] [expr {$yF + 0.14}] [cmid $AZ $b] [expr {$yF + 0.28}]
}
set x [cmid $AZ out_a]
rect m2 [expr {$x - 0.07}] [expr {$yF + 0.21}] [expr {$x + 0.07}] $y_vdd
set x [cmid $AZ fb_a]
pin fb m1 [expr {$x - 0.145}] [expr {$yF + 0.065}] [expr {$x + 0.145}] [expr {$yF + 0.355}]

# az pad above the switch
set x [mid $AZ MS]
set y [expr {$yF + 0.42 + 0.275}]
rect poly [expr {$x - 0.145}] [expr {$yF + 0.42}] [expr {$x + 0.145}] $y
pad $x $y x
mcon $x $y
pin az m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]

# az_n pads below the dummies, joined further down
set y 1.20
foreach gate {MDO MDF} {
    set x [mid $AZ $gate]
    rect poly [expr {$x - 0.075}] $y_pad_f [expr {$x + 0.075}] $yF
    pad $x $y_pad_f
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $y_pad_f
}
rect li [mid $AZ MDO] [expr {$y - 0.085}] [mid $AZ MDF] [expr {$y + 0.085}]
set x [mid $AZ MS]
mcon $x $y
pin az_n m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]

# MIM over the kick device: bottom plate on fol_out, top plate on disc_in
set cx1 1.80
set cy1 0.55
set cx2 [expr {$cx1 + 2.09}]
set cy2 [expr {$cy1 + 2.09}]
rect m3 [expr {$cx1 - 0.14}] [expr {$cy1 - 0.14}] [expr {$cx2 + 0.14}] [expr {$cy2 + 0.14}]
rect m3 [expr {$x_bot - 0.165}] [expr {$y_bot - 0.165}] $cx1 [expr {$y_bot + 0.165}]
rect m3 [expr {$x_top - 0.165}] [expr {$y_top - 0.165}] $cx1 [expr {$y_top + 0.165}]
rect mimcap $cx1 $cy1 $cx2 $cy2
# top plate contact in the corner nearest disc_in's route, so that little metal4 lies over the plate
rect m4 [expr {$cx2 - 0.805}] [expr {$cy2 - 0.805}] [expr {$cx2 - 0.195}] [expr {$cy2 - 0.195}]
rect mimcapcontact [expr {$cx2 - 0.8}] [expr {$cy2 - 0.8}] [expr {$cx2 - 0.2}] [expr {$cy2 - 0.2}]

# disc_in from the top plate to the metal1 line
set x_land 4.00
rect m4 [expr {$cx2 - 0.495}] [expr {$cy2 - 0.6}] [expr {$cx2 - 0.195}] [expr {$y_gap + 0.165}]
rect m4 [expr {$cx2 - 0.495}] [expr {$y_gap - 0.165}] [expr {$x_land + 0.165}] [expr {$y_gap + 0.165}]
via3 $x_land $y_gap
rect m3 [expr {$x_land - 0.25}] [expr {$y_gap - 0.25}] [expr {$x_land + 0.25}] [expr {$y_gap + 0.25}]
via2 $x_land $y_gap
via1 $x_land $y_gap

# Check with Magic's full rules, then write the views
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "fe_core: Magic DRC (full) finds $errors errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 3] {
        puts "    at [lmap v $b {expr {$v / 200.0}}]"
    }
}
cd $out_dir
save fe_core
gds write fe_core
puts "fe_core: wrote $out_dir/fe_core.gds"
quit -noprompt
