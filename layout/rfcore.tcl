# rfcore: lna, tcbias and detector drawn from the kit generators

drc off
snap internal
random seed 1
load rfcore -force
source layout/draw.tcl

proc place {name x y rot dev args} {
    box $x $y $x $y
    eval magic::gencell sg13g2::$dev $name $args
    select cell $name
    if {$rot != 0} { rotate $rot }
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
cap cfp  123    0   26
cap cs   152.2  0   26
cap cfn  181.4  0   26

# top row: bias filters, away from the RF path
cap cf     0  112   60
cap cfc   63.2 112  50
cap ctf  116.4 112  58
cap cfd  177.6 112  40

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
res rcas1 64.0 73.2 0 rppd 1 1 1
res rtop1 66.0 72.7 0 rhigh 0.5 2 1
res rbot  67.5 73.2 0 rppd 1 1 1
res rtop2 69.5 72.7 0 rhigh 0.5 2 1
res rcas2 71.0 73.2 0 rppd 1 1 1
res riso  10.0 62.0 0 rhigh 0.5 37 1
# Rfc4..Rfc1 on bars 0..3, Rf1..Rf3 on bars 4..6
res rbias  4.0 101 90 rhigh 0.5 100 7
cap ccas  30 62 20

# detector quad MS1 MR1 MR2 MS2 between dummies, coupling pair above it
foreach {name x} {dql 85.36 ms1 86.86 mr1 88.36 mr2 89.86 ms2 91.36 dqr 92.86} {
    nmos $name $x 70.0 4 0.3 1
}
cap ccs   72 80 14
cap ccr   92 80 14
res rb    76.0 66.0 90 rppd 0.5 44 2

# vias pulled back from the gate straps of the long devices
place mtr 123 56 0 sg13_lv_nmos w 5 l 6 nf 4 conn_gates 1 viasrc 90 viadrn 90
place mt  152 56 0 sg13_lv_nmos w 5 l 6 nf 8 conn_gates 1 viasrc 90 viadrn 90
nmos msr 111.5 88 2 0.3 1
# RDn1 RDp1 RDp2 RDn2 from the top
res rd   150.0 40 90 rppd 0.5 26 4
res rref 116 86 90 rppd 0.5 54 2
res r3   116 91 90 rhigh 0.5 70 1
res r2   116 94.3 90 rhigh 0.5 80 1
# Rtf10..Rtf1 on bars 0..9, Rfd1 and Rfd2 on bars 10 and 11
res rdet 116 97 90 rhigh 0.5 100 12

# tap rings on vss
ring 54.2 71.95 62.77 76.19
ring 84.56 69.3 94.64 75.44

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
wire m3 0.3 61.3 [expr {$yc2 + 0.48}] 63.0 [expr {$yc2 + 0.48}] 63.0 82.0
stack 63.0 82.0 3 6
rect m6 62.15 81.15 73.5 82.85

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
wire m1 0.2 [px rtop1/R2] [py rtop1/R2] [px rbot/R2] [py rtop1/R2] [px rbot/R2] [py rbot/R2]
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

# vdd: RL and Rcas, TopMetal1 from Ccr
wire m1 0.3 [px rl/R1] [py rl/R1] [px rl/R1] 89.5
stack [px rl/R1] 89.5 1 6
wire m2 0.3 [px rl/R1] [py rl/R1] 63.5 [py rl/R1] 63.5 [py rcas1/R2] [px rcas1/R2] [py rcas1/R2]
rect m6 60.45 88.65 62.15 98.7
rect m6 60.45 97.0 100.0 98.7
rect m6 98.0 94.0 100.0 98.7

# ---------------------------------------------------------------- detector

# quad straps: det_n high, det_p middle, tail low; gate_s on top, gate_r below
set yq [py ms1/D]
wire m3 0.3 [px ms1/D] [expr {$yq + 1.08}] [px ms2/D] [expr {$yq + 1.08}]
wire m3 0.3 [px mr1/D] [expr {$yq + 0.28}] [px mr2/D] [expr {$yq + 0.28}]
wire m3 0.3 [px ms1/S] [expr {$yq - 1.22}] [px ms2/S] [expr {$yq - 1.22}]
foreach d {ms1 ms2} { tap2 $d/D 1.08 }
foreach d {mr1 mr2} { tap2 $d/D 0.28 }
foreach d {ms1 mr1 mr2 ms2} { tap2 $d/S -1.22 }
set ygs [expr {$yq + 2.22}]
set ygr [expr {$yq - 2.22}]
foreach d {ms1 ms2} { v2 [expr {[px $d/D] + 0.34}] $ygs }
foreach d {mr1 mr2} { v2 [expr {[px $d/D] + 0.34}] $ygr }
foreach {x1 x2 xr} {85.36 86.34 84.63 92.86 93.84 94.57} {
    rect m1 $x1 70.045 $x2 74.695
    rect m1 [expr {min($x1, $xr)}] 72.2 [expr {max($x2, $xr)}] 72.5
}

# gate_s: Ccs bottom plate and Rbs
set xs1 [expr {[px ms1/D] + 0.34}]
set xs2 [expr {[px ms2/D] + 0.34}]
wire m3 0.3 83.0 67.23 83.0 $ygs $xs2 $ygs
wire m3 0.3 83.0 [py rb/R2_0] [px rb/R2_0] [py rb/R2_0]
v2 [px rb/R2_0] [py rb/R2_0]
wire m3 0.3 $xs1 $ygs $xs1 76.8 85.8 76.8
stack 85.8 76.8 3 5
rect m5 85.0 76.0 86.6 80.6

# gate_r: Ccr bottom plate and Rbr
set xr1 [expr {[px mr1/D] + 0.34}]
set xr2 [expr {[px mr2/D] + 0.34}]
wire m3 0.3 84.0 [py rb/R2_1] 84.0 $ygr 95.3 $ygr 95.3 76.8 93.4 76.8
wire m3 0.3 84.0 [py rb/R2_1] [px rb/R2_1] [py rb/R2_1]
v2 [px rb/R2_1] [py rb/R2_1]
stack 93.4 76.8 3 5
rect m5 92.6 76.0 94.2 80.6

# det_n, det_p and tail leave on Metal4
stack [px ms2/D] [expr {$yq + 1.08}] 3 4
stack [px mr2/D] [expr {$yq + 0.28}] 3 4
stack [px ms2/S] [expr {$yq - 1.22}] 3 4
set ydn [expr {$yq + 1.08}]
set ydp [expr {$yq + 0.28}]
set ytl [expr {$yq - 1.22}]
wire m4 0.3 [px ms2/D] $ydn 186.0 $ydn
wire m4 0.3 [px mr2/D] $ydp 146.0 $ydp
wire m4 0.3 [px ms2/S] $ytl 165.0 $ytl

# MT and MTr: drains high, sources low
set yt0 [py mt/D0]
set ytop [expr {$yt0 + 1.18}]
set ybot [expr {$yt0 - 1.32}]
set pitch 6.38
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {[px mt/D0] + $k * $pitch}]
    v2 $x [expr {$k % 2 ? $ybot : $ytop}]
}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {[px mtr/D0] + $k * $pitch}]
    v2 $x [expr {$k % 2 ? $ybot : $ytop}]
}
wire m3 0.3 [px mt/D0] $ytop [expr {[px mt/D0] + 8 * $pitch}] $ytop
wire m3 0.3 [px mtr/S1] $ybot [px mt/S7] $ybot

# tail to MT and the Cs top plate
wire m4 0.3 165.0 $ytl 165.0 $ytop
stack 165.0 $ytop 3 4
rect m6 159.15 26.0 160.85 [expr {$ytop + 0.85}]
stack 160.0 $ytop 3 6

# ntref: MTr drains and gate, Rref2, Rtf1
set ygt [expr {$yt0 + 2.72}]
set xg [expr {[px mtr/D0] + 2 * $pitch}]
wire m3 0.3 $xg $ytop $xg $ygt
v2 $xg $ygt
wire m3 0.3 [px rdet/R2_9] [py rdet/R2_9] 113.6 [py rdet/R2_9] 113.6 $ytop [expr {[px mtr/D0] + 4 * $pitch}] $ytop
v2 [px rdet/R2_9] [py rdet/R2_9]
wire m3 0.3 113.6 [py rref/R2_1] [px rref/R2_1] [py rref/R2_1]
v2 [px rref/R2_1] [py rref/R2_1]

# ntref_f: Rtf10, Ctf and the MT gate
wire m1 0.3 [px rdet/R2_0] [py rdet/R2_0] [px rdet/R2_0] 110.5 118.85 110.5
stack 118.85 110.5 1 6
rect m6 118.0 109.65 119.7 113.5
wire m3 0.3 118.85 110.5 118.85 62.5 153.0 62.5 153.0 $ygt
v2 153.0 $ygt

# Rtf and Rfd bar jumpers
set xl [px rdet/R2_0]
set xr [px rdet/R1_0]
foreach {a b} {9 8 7 6 5 4 3 2 1 0 11 10} { wire m1 0.2 $xr [py rdet/R1_$a] $xr [py rdet/R1_$b] }
foreach {a b} {8 7 6 5 4 3 2 1} { wire m1 0.2 $xl [py rdet/R2_$a] $xl [py rdet/R2_$b] }

# vdet_f: Rfd2, Rbs and Rbr, Cfd
wire m1 0.3 $xl [py rdet/R2_11] $xl 96.0
stack $xl 96.0 1 5
rect m1 [expr {[px rb/R1_0] - 0.185}] [expr {[py rb/R1_1] - 0.23}] 121.8 [expr {[py rb/R1_0] + 0.23}]
stack 121.6 66.74 1 5
wire m5 0.4 $xl 96.0 121.6 96.0 121.6 66.74
wire m5 0.4 121.6 96.0 200.0 96.0 200.0 110.0
stack 200.0 110.0 5 6
rect m6 199.15 109.15 200.85 113.5

# nvdet: Rfd1, R2 and the MSr diode; nsh to R3
rect m1 111.52 90.25 111.8 90.695
wire m2 0.3 $xl [py rdet/R2_10] 114.8 [py rdet/R2_10] 114.8 92.6 [px msr/G] 92.6 [px msr/G] [py msr/G]
wire m2 0.3 114.8 [py r2/R2] [px r2/R2] [py r2/R2]
wire m2 0.3 [px msr/S] [py msr/S] 113.5 [py msr/S] 113.5 [py r3/R2] [px r3/R2] [py r3/R2]

# Rref: vdd on bar 0, nref jumper on the right
wire m1 0.2 [px rref/R1_0] [py rref/R1_0] [px rref/R1_1] [py rref/R1_1]
wire m1 0.3 [px rref/R2_0] [py rref/R2_0] 115.2 [py rref/R2_0] 115.2 84.5
stack 115.2 84.5 1 6

# RD: vdd on bars 0 and 1, det_p on bar 2, det_n on bar 3, halves joined on the right
set xdl [px rd/R2_0]
set xdr [px rd/R1_0]
rect m1 148.3 [expr {[py rd/R2_1] - 0.23}] [expr {$xdl + 0.14}] [expr {[py rd/R2_0] + 0.23}]
stack 148.5 [expr {([py rd/R2_0] + [py rd/R2_1]) / 2.0}] 1 5
wire m5 0.4 148.5 [expr {([py rd/R2_0] + [py rd/R2_1]) / 2.0}] 148.5 27.0
wire m1 0.2 $xdr [py rd/R1_1] $xdr [py rd/R1_2]
v2 $xdr [py rd/R1_0]
v2 $xdr [py rd/R1_3]
wire m3 0.3 $xdr [py rd/R1_0] $xdr [py rd/R1_3]

# det_p: quad, Cfp and RDp2
stack 146.0 $ydp 4 5
wire m5 0.4 146.0 $ydp 146.0 30.0
stack 146.0 30.0 5 6
rect m6 145.15 26.0 146.85 30.85
stack 146.0 [py rd/R2_2] 2 5
wire m2 0.3 146.0 [py rd/R2_2] $xdl [py rd/R2_2]

# det_n: quad, Cfn and RDn2
stack 186.0 $ydn 4 5
wire m5 0.4 186.0 $ydn 186.0 30.0
stack 186.0 30.0 5 6
rect m6 185.15 26.0 186.85 30.85
stack 186.0 [py rd/R2_3] 4 5
wire m4 0.3 186.0 [py rd/R2_3] $xdl [py rd/R2_3]
stack $xdl [py rd/R2_3] 2 4

# ---------------------------------------------------------------- supplies

# vss: Metal5 from the bottom plates of Csrc, Ccas, Cf, Cfc and Ctf
rect m5 51.2 63.0 67.3 64.0
rect m5 66.3 59.0 67.3 64.0
rect m5 30.0 83.0 32.0 112.2
rect m5 61.0 113.0 63.4 115.0
rect m5 114.2 113.0 116.6 115.0
stack 89.6 69.45 1 5
wire m5 0.4 89.6 69.45 89.6 59.0
stack 131.0 $ybot 3 5
wire m5 0.4 131.0 $ybot 119.0 $ybot
wire m1 0.3 [px r3/R1] [py r3/R1] 188.0 [py r3/R1]
stack 188.0 [py r3/R1] 1 5
wire m5 0.4 188.0 [py r3/R1] 188.0 $ybot
stack 188.0 $ybot 3 5

# vdd: Metal5 spine from the detector filter plates to Cfd, TopMetal1 to Ccr
rect m5 150.0 2.0 152.4 25.0
rect m5 179.2 2.0 181.6 25.0
rect m5 208.4 10.0 214.0 12.0
rect m5 212.0 10.0 214.0 112.5
wire m1 0.3 [px r2/R1] [py r2/R1] 198.5 [py r2/R1]
stack 198.5 [py r2/R1] 1 5
wire m5 0.4 198.5 [py r2/R1] 213.0 [py r2/R1]
stack 213.0 84.5 5 6
rect m6 106.0 83.65 213.85 85.35

# substrate taps beside MSr and under MT and MTr
ring 110.6 88.0 110.9 90.74
ring 122.8 54.8 203.6 55.1
stack 131.0 54.95 1 3
wire m3 0.3 131.0 54.95 131.0 $ybot

# Metal2 landing area on the small generator pads
foreach r {riso rtop1 rtop2 r2 r3} {
    foreach e {R1 R2} { pad2 [px $r/$e] [py $r/$e] }
}
foreach {r n} {rbias 7 rdet 12 rb 2 rref 2 rd 4} {
    for {set i 0} {$i < $n} {incr i} {
        foreach e {R1 R2} { pad2 [px $r/${e}_$i] [py $r/${e}_$i] }
    }
}
foreach d {dm1l mr dm1r} {
    set x [expr {[px $d/D] + 0.255}]
    rect m2 [expr {$x - 0.2}] 75.145 [expr {$x + 0.2}] 75.545
    rect m2 [expr {$x - 0.2}] 72.345 [expr {$x + 0.2}] 72.745
}
foreach d {dql ms1 mr1 mr2 ms2 dqr} {
    set x [expr {[px $d/D] + 0.34}]
    rect m2 [expr {$x - 0.2}] 74.445 [expr {$x + 0.2}] 74.845
    rect m2 [expr {$x - 0.2}] 69.895 [expr {$x + 0.2}] 70.295
}
foreach y {87.895 90.445} {
    rect m2 [expr {[px msr/G] - 0.2}] $y [expr {[px msr/G] + 0.2}] [expr {$y + 0.4}]
}

# ---------------------------------------------------------------- labels

tag rf_in m6 2.0 30.0 1
tag vbias_f m1 2.0 105.0 1
tag det_p m4 120.0 $ydp 1
tag det_n m4 120.0 $ydn 1
tag vdd m6 150.0 84.5 1
tag vss m5 60.0 63.5 1
tag xlna/gate m4 57.9 65.0
tag xlna/src m3 58.0 [expr {$yc - 0.47}]
tag lna_out m3 60.6 [expr {$yc2 + 0.48}]
tag xbias/nmr m3 62.5 [expr {$yc + 0.48}]
tag xdet/gate_s m3 83.0 70.0
tag xdet/gate_r m3 84.0 68.0
tag xdet/tail m4 100.0 $ytl
tag xdet/vdet_f m5 121.6 80.0
tag xdet/ntref_f m3 118.85 80.0

gds write build/layout/rfcore.gds
quit -noprompt
