# rfcore: lna, tcbias and detector drawn from the kit generators

drc off
snap internal
random seed 1
load rfcore -force
source layout/draw.tcl

# rot in degrees, with a trailing f to flip left to right after the turn
proc place {name x y rot dev args} {
    box $x $y $x $y
    eval magic::gencell sg13g2::$dev $name $args
    select cell $name
    set flip [expr {[string index $rot end] eq "f"}]
    set rot [string trimright $rot f]
    if {$rot != 0} { rotate $rot }
    if {$flip} { sideways }
    set b [box values]
    move e [expr {$x - [lindex $b 0]}]um
    move n [expr {$y - [lindex $b 1]}]um
    select clear
}
proc nmos {name x y w l nf} {
    place $name $x $y 0 sg13_lv_nmos w $w l $l nf $nf conn_gates [expr {$nf > 1}]
}
proc res {name x y rot dev w l nx} {
    place $name $x $y $rot $dev w $w l $l nx $nx guard 0 bar 0
}
proc cap {name x y w} {
    place $name $x $y 0 cap_cmim w $w l $w wmax 80 lmax 80
}

# via stack between metal levels, with landing pads
proc stack {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        if {$m == 6} {
            rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        } elseif {$m == 5 && $to == 6} {
            rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            rect m$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    for {set m $from} {$m < $to} {incr m} {
        if {$m == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# substrate tap ring
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}] \
                           [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] \
                           [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}] \
                           [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]] {
        rect psc $a $b $c $d
        rect m1 [expr {$a - 0.05}] [expr {$b - 0.05}] [expr {$c + 0.05}] [expr {$d + 0.05}]
    }
}

# via2 on a transistor strip, dy above the device centre
proc tap2 {name dy} {
    set p [pin $name]
    rect via2 [expr {[lindex $p 0] - 0.1}] [expr {[lindex $p 1] + $dy - 0.1}] \
        [expr {[lindex $p 0] + 0.1}] [expr {[lindex $p 1] + $dy + 0.1}]
}
proc v2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Metal2 landing area on a small generator pad (M2.d)
proc pad2 {x y} { rect m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}] }

# ---------------------------------------------------------------- placement

# bottom row: DC block next to rf_in, source bypass, detector filters
cap cdc    0    0   58
cap csrc  61.2  0   58
cap cfn  123    0   26
cap cs   152.2  0   26
cap cfp  181.4  0   26

# top row: bias filters, away from the RF path
cap cf     0  112   60
cap cfc   63.2 112  50
cap cfd  116.4 112  40
cap ctf  159.6 112  58

# M1 row: dummy, five M1 fingers, the replica finger MR, dummy
nmos dm1l 55.0  72.7 2 0.13 1
nmos m1   56.4  72.7 2 0.13 5
nmos mr   59.85 72.7 2 0.13 1
nmos dm1r 61.26 72.7 2 0.13 1
nmos m2   56.0  77.0 2 0.26 5

# Rs and the five replica units, interleaved: Rs5 Rs4 Rs Rs3 Rs2 Rs1
res rs    51.0 60.5 0 rppd 2 10 6
res rl    60.3 77.0 0 rppd 2 10.5 1
# divider next to MR, centred on one line: Rcas1 Rtop1 Rbot Rtop2 Rcas2
res rcas1 64.0 73.0 0 rhigh 1 1.4 1
res rtop1 66.0 72.99 0 rhigh 0.5 1.42 1
res rbot  67.5 73.2 0 rppd 1 1 1
res rtop2 69.5 72.99 0 rhigh 0.5 1.42 1
res rcas2 71.0 73.0 0 rhigh 1 1.4 1
res riso  10.0 62.0 0 rhigh 0.5 37 1
# Rfc4..Rfc1 on bars 0..3, Rf1..Rf3 on bars 4..6
res rbias  4.0 101 90 rhigh 0.5 100 7
cap ccas  30 62 20

# A half turn about the quad centre (xq, yq) maps the detector's front end onto itself with
# the S and R halves swapped, so gate_s and gate_r see the same vss around them. The loads
# and filters below mirror about the vertical axis through xq.
set xq 165.8
set yq 62.0

# quad: dummy, MS1 [S D], MR1 [D S], MR2 [S D], MS2 [D S], dummy, 1.8 um pitch
foreach {name k rot} {dql 0 0 ms1 1 0f mr1 2 0 mr2 3 0f ms2 4 0 dqr 5 0f} {
    place $name [expr {$xq + ($k - 2.5) * 1.8 - 0.64}] [expr {$yq - 4.37}] $rot sg13_lv_nmos w 8 l 0.6 nf 1
}
cap ccs [expr {$xq - 25.2}] [expr {$yq - 7.6}] 14
cap ccr [expr {$xq + 10.0}] [expr {$yq - 7.6}] 14
res rbs [expr {$xq - 25.0}] [expr {$yq - 12.25}] 90 rppd 0.5 44 1
res rbr [expr {$xq - 19.86}] [expr {$yq + 11.75}] 90 rppd 0.5 44 1

# RDn1 RDp1 RDp2 RDn2 from the top, centred on the axis
res rd [expr {$xq - 26.43}] 33.0 90 rppd 1 52 4

# tail pair side by side at the right edge, channels vertical, vias pulled back from the
# gate straps
place mtr 223 48.76 90 sg13_lv_nmos w 20 l 24 nf 4 conn_gates 1 viasrc 90 viadrn 90
place mt  246 0 90 sg13_lv_nmos w 20 l 24 nf 8 conn_gates 1 viasrc 90 viadrn 90

# bias bars; Rref and Rdet turned so that ntref and ntref_f end next to the tail pair
nmos msr 111.5 88 2 0.3 1
res rref 163 86 90f rppd 0.5 54 2
res r3   116 91 90 rhigh 0.5 70 1
res r2   116 94.3 90 rhigh 0.5 80 1
# Rtf10..Rtf1 on bars 0..9, Rfd1 and Rfd2 on bars 10 and 11
res rdet 117 97 90f rhigh 0.5 100 12

# tap rings on vss
ring 54.2 71.95 62.77 76.19
ring [expr {$xq - 5.94}] [expr {$yq - 5.07}] [expr {$xq + 5.94}] [expr {$yq + 5.07}]

# ---------------------------------------------------------------- lna

# M1: sources (src) low, drains (mid) high, on Metal3 straps
set yc [py m1/D0]
wire m3 0.3 56.81 [expr {$yc - 0.47}] 59.2 [expr {$yc - 0.47}]
wire m3 0.3 56.45 [expr {$yc + 0.48}] 58.69 [expr {$yc + 0.48}]
foreach s {S1 S3 S4} { tap2 m1/$s -0.47 }
foreach d {D0 D2 D4} { tap2 m1/$d 0.48 }

# src down to Rs, and to the Csrc top plate
set xs [px rs/R1_2]
wire m3 0.3 $xs [expr {$yc - 0.47}] $xs [py rs/R1_2]
v2 $xs [py rs/R1_2]
stack 59.0 [expr {$yc - 0.47}] 3 4
wire m4 0.3 59.0 [expr {$yc - 0.47}] 59.0 61.8 63.2 61.8
stack 63.2 61.8 4 6
rect m6 62.35 58.0 64.05 62.65

# gate from the Cdc bottom plate, up the M4 track
set yg [expr {$yc - 1.22}]
v2 57.9 $yg
stack 57.9 $yg 3 4
wire m4 0.3 57.9 $yg 57.9 60.0
rect m5 56.9 58.6 58.9 60.6
stack 57.9 60.0 4 5

# mid: M1 drains to the M2 sources
set yc2 [py m2/D0]
wire m3 0.3 56.69 [expr {$yc2 - 0.52}] 59.45 [expr {$yc2 - 0.52}]
wire m3 0.3 56.05 [expr {$yc2 + 0.48}] 61.3 [expr {$yc2 + 0.48}]
foreach s {S1 S3 S4} { tap2 m2/$s -0.52 }
foreach d {D0 D2 D4} { tap2 m2/$d 0.48 }
wire m3 0.3 57.9 [expr {$yc + 0.48}] 57.9 [expr {$yc2 - 0.52}]

# lna_out: M2 drains to RL and, on TopMetal1, to Ccs
wire m3 0.3 61.3 [expr {$yc2 + 0.48}] [px rl/R2] [py rl/R2]
v2 [px rl/R2] [py rl/R2]
wire m3 0.3 61.3 [expr {$yc2 + 0.48}] 63.0 [expr {$yc2 + 0.48}] 63.0 79.15
stack 63.0 79.15 3 6
rect m6 62.15 78.3 149.05 80.0

# vcas_f: M2 gate to Ccas
set yt [expr {$yc2 + 1.22}]
v2 56.6 $yt
stack 56.6 $yt 3 3
wire m3 0.3 56.6 $yt 56.6 81.0 53.0 81.0
stack 53.0 81.0 3 6
rect m6 50.0 80.15 53.85 81.85

# MR: drain to gate, source (nrs) to Rs1, drain (nmr) over the divider row to Rbot
rect m1 59.87 74.8 60.13 75.395
v2 [px mr/S] [expr {$yc - 0.47}]
wire m3 0.3 [px mr/S] [expr {$yc - 0.47}] 63.3 [expr {$yc - 0.47}] 63.3 [py rs/R1_5] [px rs/R1_5] [py rs/R1_5]
v2 [px rs/R1_5] [py rs/R1_5]
v2 [px mr/D] [expr {$yc + 0.48}]
wire m3 0.3 [px mr/D] [expr {$yc + 0.48}] 63.6 [expr {$yc + 0.48}] 63.6 78.0 [px rbot/R1] 78.0
v2 [px rbot/R1] 78.0
wire m2 0.3 [px rbot/R1] [py rbot/R1] [px rbot/R1] 78.0

# dummies tied to the ring
foreach {x1 x2 xr} {55.0 55.81 54.2 61.26 62.07 62.77} {
    rect m1 $x1 72.745 $x2 75.395
    rect m1 [expr {min($x1, $xr)}] 73.9 [expr {max($x2, $xr)}] 74.2
}

# Rs row: jumpers of the replica chain, vss at the bottom
set yt [py rs/R1_0]
set yb [py rs/R2_0]
wire m1 0.2 [px rs/R1_3] $yt [px rs/R1_4] $yt
wire m1 0.2 [px rs/R1_0] $yt [px rs/R1_1] $yt
wire m1 0.2 [px rs/R2_4] $yb [px rs/R2_5] $yb
v2 [px rs/R2_1] $yb
v2 [px rs/R2_3] $yb
wire m3 0.3 [px rs/R2_1] $yb [px rs/R2_3] $yb
wire m1 0.3 [px rs/R2_0] $yb [px rs/R2_0] 59.65
wire m1 0.3 [px rs/R2_2] $yb [px rs/R2_2] 59.65
wire m1 0.3 [px rs/R2_2] 59.65 50.45 59.65 50.45 72.1 54.2 72.1
rect m5 48.0 60.0 51.2 62.6
stack 50.45 60.8 1 5

# divider: vdd, ncas and ndiv below the row, ncas1 and ntop jumpers above it
wire m1 0.2 [px rtop1/R2] [py rtop1/R2] [px rbot/R2] [py rtop1/R2]
rect m1 [expr {[px rbot/R2] - 0.48}] [expr {[py rtop1/R2] - 0.1}] [expr {[px rbot/R2] + 0.48}] [expr {[py rbot/R2] + 0.145}]
wire m1 0.2 [px rtop2/R2] [py rtop2/R2] [px rcas2/R2] [py rtop2/R2] [px rcas2/R2] [py rcas2/R2]
foreach r {rcas1 rtop1 rtop2 rcas2} { v2 [px $r/R1] [py $r/R1] }
wire m3 0.3 [px rtop1/R1] [py rtop1/R1] [px rtop1/R1] 76.3 [px rtop2/R1] 76.3 [px rtop2/R1] [py rtop2/R1]
wire m3 0.3 [px rcas1/R1] [py rcas1/R1] [px rcas1/R1] 77.1 [px rcas2/R1] 77.1 [px rcas2/R1] [py rcas2/R1]

# ncas and ndiv to the right end of the filter bars
set x4 [px rbias/R1_4]
stack [px rcas2/R2] [py rcas2/R2] 2 4
wire m4 0.3 [px rcas2/R2] [py rcas2/R2] [px rcas2/R2] 100.3 107.2 100.3 107.2 [py rbias/R1_3] $x4 [py rbias/R1_3]
stack $x4 [py rbias/R1_3] 2 4
stack [px rtop1/R2] [py rtop1/R2] 2 4
wire m4 0.3 [px rtop1/R2] [py rtop1/R2] [px rtop1/R2] 79.0
stack [px rtop1/R2] 79.0 3 4
wire m3 0.3 [px rtop1/R2] 79.0 [px rtop1/R2] 99.5 106.0 99.5 106.0 [py rbias/R1_4] $x4 [py rbias/R1_4]
v2 $x4 [py rbias/R1_4]

# filter bar jumpers: left ends 5-4, 3-2, 1-0; right ends 6-5, 2-1
set xl [px rbias/R2_0]
foreach {a b} {5 4 3 2 1 0} { wire m1 0.2 $xl [py rbias/R2_$a] $xl [py rbias/R2_$b] }
foreach {a b} {6 5 2 1} { wire m1 0.2 $x4 [py rbias/R1_$a] $x4 [py rbias/R1_$b] }

# vbias_f: Cf, Rf3 and Riso
rect m6 1.15 109.65 2.85 113.5
stack 2.0 110.5 1 6
wire m1 0.3 2.0 110.5 2.0 [py riso/R1] [px riso/R1] [py riso/R1]
wire m1 0.3 2.0 [py rbias/R2_6] $xl [py rbias/R2_6]

# gate end of Riso on the Cdc bottom plate
stack [px riso/R2] [py riso/R2] 2 5
rect m5 9.5 58.6 11.0 62.6

# vcas_f: Rfc4, Cfc and the Ccas plate
rect m6 106.0 109.4 107.7 113.5
stack 106.85 110.25 1 6
wire m1 0.3 106.85 110.25 $x4 110.25 $x4 [py rbias/R1_0]
rect m6 39.15 82.0 40.85 110.35
rect m6 39.15 108.65 66.0 110.35
rect m6 64.3 108.65 66.0 113.5

# vdd: RL and Rcas
wire m1 0.3 [px rl/R1] [py rl/R1] [px rl/R1] 89.5
stack [px rl/R1] 89.5 1 6
wire m2 0.3 [px rl/R1] [py rl/R1] 63.5 [py rl/R1] 63.5 [py rcas1/R2] [px rcas1/R2] [py rcas1/R2]
rect m6 60.45 88.65 62.15 98.7

# ---------------------------------------------------------------- detector

# quad straps, from the top: gate_s, tail, det_n, det_p, tail, gate_r
set ygs [expr {$yq + 4.22}]
set ygr [expr {$yq - 4.22}]
set ydn [expr {$yq + 1.0}]
set ydp [expr {$yq - 1.0}]
wire m3 0.3 [expr {$xq - 10.6}] $ygs [expr {$xq + 4.65}] $ygs
wire m3 0.3 [expr {$xq - 4.65}] $ygr [expr {$xq + 10.6}] $ygr
wire m3 0.3 [expr {$xq - 8.2}] $ydn [expr {$xq + 4.65}] $ydn
wire m3 0.3 [expr {$xq - 4.65}] $ydp [expr {$xq + 8.2}] $ydp
foreach dy {3.0 -3.0} {
    wire m3 0.3 [expr {$xq - 3.4}] [expr {$yq + $dy}] [expr {$xq + 3.4}] [expr {$yq + $dy}]
    foreach d {ms1 mr1 mr2 ms2} { tap2 $d/S $dy }
    stack $xq [expr {$yq + $dy}] 3 4
}
foreach d {ms1 ms2} { tap2 $d/D 1.0 }
foreach d {mr1 mr2} { tap2 $d/D -1.0 }
foreach d {ms1 ms2} { v2 [px $d/G] $ygs }
foreach d {mr1 mr2} { v2 [px $d/G] $ygr }

# dummies tied to the ring
foreach {x1 x2 xr} [list [expr {$xq - 5.14}] [expr {$xq - 3.86}] [expr {$xq - 5.94}] \
                         [expr {$xq + 3.86}] [expr {$xq + 5.14}] [expr {$xq + 5.94}]] {
    rect m1 $x1 [expr {$yq - 4.325}] $x2 [expr {$yq + 4.325}]
    rect m1 [expr {min($x1, $xr)}] [expr {$yq - 0.15}] [expr {max($x2, $xr)}] [expr {$yq + 0.15}]
}

# gate_s: Ccs bottom plate and Rbs; gate_r: Ccr bottom plate and Rbr
stack [expr {$xq - 10.6}] $ygs 3 5
stack [expr {$xq + 10.6}] $ygr 3 5
stack [px rbs/R2] [py rbs/R2] 2 5
stack [px rbr/R1] [py rbr/R1] 2 5
rect m5 [expr {[px rbs/R2] - 0.31}] [expr {[py rbs/R2] - 0.31}] [expr {[px rbs/R2] + 0.31}] [expr {$yq - 7.2}]
rect m5 [expr {[px rbr/R1] - 0.31}] [expr {$yq + 7.2}] [expr {[px rbr/R1] + 0.31}] [expr {[py rbr/R1] + 0.31}]

# lna_out and vdd onto the coupling pair's top plates, both from above
rect m6 147.35 68.0 149.05 80.0
rect m6 [expr {$xq + 16.75}] 68.0 [expr {$xq + 18.45}] 84.0

# det_n left and det_p right, down to RD and to Cfn and Cfp
set yj 31.0
foreach side {-1 1} {
    set x [expr {$xq + $side * 8.2}]
    set y [expr {$side < 0 ? $ydn : $ydp}]
    stack $x $y 3 4
    wire m4 0.3 $x [expr {$yq + 4.5}] $x $yj [expr {$xq + $side * 29.2}] $yj
    stack [expr {$xq + $side * 29.2}] $yj 4 6
    rect m6 [expr {$xq + $side * 29.2 - 0.85}] 26.0 [expr {$xq + $side * 29.2 + 0.85}] [expr {$yj + 0.85}]
}

# tail: quad straps down the axis to the Cs top plate and the MT drains
wire m4 0.3 $xq [expr {$yq + 4.8}] $xq $yj
stack $xq $yj 3 6
rect m6 [expr {$xq - 0.85}] 26.0 [expr {$xq + 0.85}] [expr {$yj + 0.85}]
wire m3 0.3 $xq $yj $xq 13.0 252.37 13.0

# RD: vdd on RDn1 left and RDp1 right, ndp joined on the left, ndn on the right,
# det_n on RDn2 left, det_p on RDp2 right
foreach p {R2_0 R1_1} {
    stack [px rd/$p] [py rd/$p] 2 5
    wire m5 0.4 [px rd/$p] [py rd/$p] [px rd/$p] 26.5
}
foreach p {R2_3 R1_2} {
    stack [px rd/$p] [py rd/$p] 2 4
    wire m4 0.3 [px rd/$p] [py rd/$p] [px rd/$p] $yj
}
wire m1 0.2 [px rd/R2_1] [py rd/R2_1] [px rd/R2_2] [py rd/R2_2]
set x [expr {[px rd/R1_0] + 0.9}]
wire m1 0.2 [px rd/R1_0] [py rd/R1_0] $x [py rd/R1_0] $x [py rd/R1_3] [px rd/R1_3] [py rd/R1_3]

# vdet_f: Rfd2 to Cfd, then down to Rbr, along the axis and up to Rbs, a half turn apart
set xl [px rdet/R1_0]
set xr [px rdet/R2_0]
set xv [px rbr/R2]
wire m1 0.3 $xl [py rdet/R1_11] $xl 96.0
stack $xl 96.0 1 5
stack 121.6 96.0 5 6
rect m6 120.75 95.15 122.45 113.5
stack $xv [py rbr/R2] 2 5
stack [px rbs/R1] [py rbs/R1] 2 5
wire m5 0.4 $xl 96.0 $xv 96.0 $xv [py rbr/R2]
wire m5 0.4 $xv [expr {$yq + 13.5}] $xq [expr {$yq + 13.5}] $xq [expr {$yq - 13.5}] \
    [px rbs/R1] [expr {$yq - 13.5}] [px rbs/R1] [py rbs/R1]

# Rtf and Rfd bar jumpers: Rtf on the left from 9-8, Rtf on the right from 8-7, Rfd on the right
foreach {a b} {9 8 7 6 5 4 3 2 1 0} { wire m1 0.2 $xl [py rdet/R1_$a] $xl [py rdet/R1_$b] }
foreach {a b} {8 7 6 5 4 3 2 1 11 10} { wire m1 0.2 $xr [py rdet/R2_$a] $xr [py rdet/R2_$b] }

# nvdet: Rfd1, R2 and the MSr diode; nsh to R3
rect m1 111.52 90.25 111.8 90.695
wire m2 0.3 $xl [py rdet/R1_10] 114.8 [py rdet/R1_10] 114.8 92.6 [px msr/G] 92.6 [px msr/G] [py msr/G]
wire m2 0.3 114.8 [py r2/R2] [px r2/R2] [py r2/R2]
wire m2 0.3 [px msr/S] [py msr/S] 113.5 [py msr/S] 113.5 [py r3/R2] [px r3/R2] [py r3/R2]

# ntref_f: Rtf10 to the Ctf top plate and the MT gate strap
wire m1 0.3 $xr [py rdet/R2_0] $xr 110.2 217.15 110.2
stack 217.15 110.2 1 6
rect m6 216.3 109.35 218.0 113.5
wire m4 0.3 217.15 110.2 246.15 110.2
stack 246.15 110.2 2 4

# ntref: Rtf1 and Rref2 to the MTr gate strap, joined to the drains on Metal4
wire m2 0.3 $xr [py rdet/R2_9] 223.15 [py rdet/R2_9]
wire m2 0.3 [px rref/R2_1] [py rref/R2_1] 223.15 [py rref/R2_1]
stack 223.15 104.0 2 4
stack 237.37 104.0 3 4
wire m4 0.3 223.15 104.0 237.37 104.0

# Rref: vdd on bar 0, nref jumper on the left
wire m1 0.2 [px rref/R1_0] [py rref/R1_0] [px rref/R1_1] [py rref/R1_1]
stack [px rref/R2_0] [py rref/R2_0] 2 6
rect m6 [expr {[px rref/R2_0] - 0.85}] 84.5 [expr {[px rref/R2_0] + 0.85}] [expr {[py rref/R2_0] + 0.85}]

# MTr and MT: sources on the left strap of MTr and the right strap of MT
set pitch 24.38
wire m3 0.3 229.37 73.29 229.37 122.05
wire m3 0.3 237.37 48.91 237.37 146.43
for {set k 0} {$k <= 4} {incr k} {
    v2 [expr {$k % 2 ? 229.37 : 237.37}] [expr {48.91 + $k * $pitch}]
}
wire m3 0.3 252.37 0.0 252.37 195.19
wire m3 0.3 260.37 -2.5 260.37 170.81
for {set k 0} {$k <= 8} {incr k} {
    v2 [expr {$k % 2 ? 260.37 : 252.37}] [expr {0.15 + $k * $pitch}]
}

# ---------------------------------------------------------------- supplies

# vss: Metal5 from the bottom plates of Csrc, Ccas, Cf and Cfc; the tail pair's sources,
# taps, R3 and Ctf reach Csrc under the bottom row
rect m5 51.2 63.0 67.3 64.0
rect m5 66.3 59.0 67.3 64.0
rect m5 30.0 83.0 32.0 112.2
rect m5 61.0 113.0 63.4 115.0
wire m3 0.3 260.37 -2.5 118.0 -2.5
stack 118.0 -2.5 3 5
rect m5 117.6 -2.9 118.4 0.8
ring 221.6 48.76 221.9 146.58
ring 244.72 0 245.02 195.34
ring 267.6 0 267.9 195.34
wire m4 0.3 221.75 80.0 267.75 80.0
foreach x {229.37 260.37} { stack $x 80.0 3 4 }
foreach x {221.75 244.87 267.75} { stack $x 80.0 1 4 }
v2 [px r3/R1] [py r3/R1]
wire m3 0.3 [px r3/R1] [py r3/R1] 229.37 [py r3/R1]
rect m5 218.0 149.6 260.6 150.4
stack 260.37 150.0 3 5

# vdd: TopMetal1 from RL along two rails, Metal5 spine to the detector filter plates
rect m6 60.45 97.0 116.35 98.7
rect m6 98.0 83.65 100.0 98.7
rect m6 98.0 83.65 219.85 85.35
rect m5 150.0 2.0 152.4 25.0
rect m5 179.2 2.0 181.6 25.0
rect m5 207.0 10.0 212.0 12.0
rect m5 210.0 10.0 212.0 85.35
stack 211.0 84.5 5 6
stack 115.5 97.85 5 6
rect m5 115.1 97.5 115.9 112.6
rect m5 115.1 111.8 117.2 112.6
stack [px r2/R1] [py r2/R1] 2 6
rect m6 [expr {[px r2/R1] - 0.85}] 84.5 [expr {[px r2/R1] + 0.85}] [expr {[py r2/R1] + 0.85}]

# substrate tap beside MSr
ring 110.6 88.0 110.9 90.74

# Metal2 landing area on the small generator pads
foreach r {riso rtop1 rtop2 r2 r3 rbs rbr} {
    foreach e {R1 R2} { pad2 [px $r/$e] [py $r/$e] }
}
foreach {r n} {rbias 7 rdet 12 rref 2} {
    for {set i 0} {$i < $n} {incr i} {
        foreach e {R1 R2} { pad2 [px $r/${e}_$i] [py $r/${e}_$i] }
    }
}
foreach d {dm1l mr dm1r} {
    set x [expr {[px $d/D] + 0.255}]
    rect m2 [expr {$x - 0.2}] 75.145 [expr {$x + 0.2}] 75.545
    rect m2 [expr {$x - 0.2}] 72.345 [expr {$x + 0.2}] 72.745
}
foreach k {0 1 2 3 4 5} {
    set x [expr {$xq + ($k - 2.5) * 1.8}]
    rect m2 [expr {$x - 0.2}] [expr {$yq + 4.075}] [expr {$x + 0.2}] [expr {$yq + 4.475}]
    rect m2 [expr {$x - 0.2}] [expr {$yq - 4.475}] [expr {$x + 0.2}] [expr {$yq - 4.075}]
}
foreach y {87.895 90.445} {
    rect m2 [expr {[px msr/G] - 0.2}] $y [expr {[px msr/G] + 0.2}] [expr {$y + 0.4}]
}

# ---------------------------------------------------------------- labels

tag rf_in m6 2.0 30.0 1
tag vbias_f m1 2.0 105.0 1
tag det_p m4 [expr {$xq + 8.2}] 45.0 1
tag det_n m4 [expr {$xq - 8.2}] 45.0 1
tag vdd m6 150.0 84.5 1
tag vss m5 60.0 63.5 1
tag xlna/gate m4 57.9 65.0
tag xlna/src m3 58.0 [expr {$yc - 0.47}]
tag lna_out m3 60.6 [expr {$yc2 + 0.48}]
tag xbias/nmr m3 62.5 [expr {$yc + 0.48}]
tag xdet/gate_s m3 [expr {$xq - 7.0}] $ygs
tag xdet/gate_r m3 [expr {$xq + 7.0}] $ygr
tag xdet/tail m4 $xq 40.0
tag xdet/vdet_f m5 $xq [expr {$yq + 10.0}]
tag xdet/ntref_f m4 230.0 110.2

gds write build/layout/rfcore.gds
quit -noprompt
