# testmux: bias and baseband transmission gates beside the test pad strap, select inverters to their left

drc off
snap internal
random seed 1
load testmux -force
source layout/draw.tcl

# ---------------------------------------------------------------- placement

# The bias half sits above the shared vss strip and the baseband half below it, each
# with its gap between the nmos and pmos rows on the side away from the strip. The
# switch gates are contacted on the far side of their rows, so the gaps next to
# vbias_f and bb_p carry no select line.
set yvss 0.0
set ysb 0.55
set yn 1.3
set yc 2.05
set yp 2.95
set ysl 3.65
set yvdd 4.3

set ysbb -0.55
set ynb -2.75
set ycb -3.5
set ypb -4.4
set yslb -8.65
set yvddb -9.25

set xpad 6.6

# select inverters, drains on the right
foreach {n p x y1 y2} [list mn1 mp1 0.0 $yn $yp  mn2 mp2 1.6 $yn $yp  mn3 mp3 0.0 $ynb $ypb  mn4 mp4 1.6 $ynb $ypb] {
    nmos $n $x $y1 0.3 0.13 1
    pmos $p $x $y2 0.6 0.13 1
}

# bias gate: three minimum nmos in a row from vbias_f, the long pmos above them with
# its drain over the first one's
set xn5 3.6
nmos mn5 $xn5 $yn 0.15 0.13 0 viadrn 0
nmos mn8 [expr {$xn5 + 1.1}] $yn 0.15 0.13 0 viadrn 0
nmos mn6 [expr {$xn5 + 2.2}] $yn 0.15 0.13 0 viadrn 0
set xp5 [expr {$xn5 + 0.435}]
pmos mp5 $xp5 [expr {$yp - 0.15}] 0.15 1 0 viadrn 0

# Baseband gate, gates contacted away from the gap. Each device stays one finger as in
# the schematic: two fingers of half the width read 30% more on-resistance at mid-rail
# at ss_cold, from the narrow-width shift of the threshold.
set x7 5.0
nmos mn7 $x7 [expr {$ynb + 0.85}] 2 0.13 0 topc 1 viadrn 0 viagate 0
pmos mp7 $x7 [expr {$ypb - 1.7}] 4 0.13 0 botc 1 viadrn 0 viagate 0

# ---------------------------------------------------------------- wells and taps

rect nwell -1.7 2.3 6.0 4.75
strip nsd nsc -1.4 5.7 $yvdd
rect nwell -1.7 -9.7 6.3 -3.75
strip nsd nsc -1.4 6.0 $yvddb
strip psd psc -1.4 6.0 $yvss

# vdd: both ntap strips joined on Metal2 at the left edge
set xvdd -1.2
foreach y [list $yvdd $yvddb] { stack $xvdd $y 1 2 }
wire m2 0.4 $xvdd $yvdd $xvdd $yvddb

# ---------------------------------------------------------------- select inverters

foreach x {0.0 1.6} {
    rect poly [expr {$x - 0.065}] [expr {$yn + 0.15}] [expr {$x + 0.065}] [expr {$yp - 0.3}]
    rect poly [expr {$x - 0.065}] [expr {$ypb + 0.3}] [expr {$x + 0.065}] [expr {$ynb - 0.15}]
}
foreach x {0.0 1.6} {
    gate $x $yc
    gate $x $ycb
}

# sources to the strips
foreach {d ystrip} [list mn1 $yvss mn2 $yvss mn3 $yvss mn4 $yvss mp1 $yvdd mp2 $yvdd mp3 $yvddb mp4 $yvddb] {
    set x [px $d/S]
    rect m1 [expr {$x - 0.13}] [py $d/S] [expr {$x + 0.13}] $ystrip
}

# Metal1 area on the 0.3 um drains, grown into the gap
foreach {d y} [list mn1 [expr {$yn + 0.25}] mn2 [expr {$yn + 0.25}] mn3 [expr {$ynb - 0.25}] mn4 [expr {$ynb - 0.25}]] {
    rect m1 [expr {[px $d/D] - 0.15}] [py $d/D] [expr {[px $d/D] + 0.15}] $y
}

# drain columns on Metal2, run on to the switch gate lines
foreach {n p yend} [list mn1 mp1 $ysb mn2 mp2 $ysl mn3 mp3 $ysbb mn4 mp4 $yslb] {
    set x [px $n/D]
    wire m2 0.2 $x [py $p/D] $x [py $n/D] $x $yend
}

# sel_bias and sel_bb: first drain to the second inverter's gate
foreach y [list $yc $ycb] {
    wire m2 0.2 [px mn1/D] $y 0.85 $y
    v1 0.85 $y
    wire m1 0.3 0.85 $y 1.6 $y
}

# select inputs from the left edge
wire m1 0.3 0.0 $yc -0.75 $yc
wire m1 0.3 0.0 $ycb -0.75 $ycb

# ---------------------------------------------------------------- bias gate

# nmos gates joined on a poly strap below the row, contacted left of MN5
set yg [expr {$yn - 0.45}]
set xg [expr {$xn5 - 1.1}]
foreach x [list $xn5 [expr {$xn5 + 1.1}] [expr {$xn5 + 2.2}]] {
    rect poly [expr {$x - 0.065}] [expr {$yg + 0.1}] [expr {$x + 0.065}] $yn
}
rect poly [expr {$xg - 0.15}] [expr {$yg - 0.1}] [expr {$xn5 + 2.265}] [expr {$yg + 0.1}]
gate $xg $yg
rect m1 [expr {$xg - 0.15}] $ysb [expr {$xg + 0.15}] $yg
v1 $xg $ysb
wire m2 0.2 [px mn1/D] $ysb $xg $ysb

# pmos gate contacted above the row
set ygp [expr {$yp + 0.4}]
rect poly [expr {$xp5 - 0.5}] [py mp5/D] [expr {$xp5 + 0.5}] $ygp
gate $xp5 $ygp
rect m1 [expr {$xp5 - 0.15}] $ygp [expr {$xp5 + 0.15}] $ysl
v1 $xp5 $ysl
wire m2 0.2 [px mn2/D] $ysl $xp5 $ysl

# series nodes
wire m1 0.16 [px mn5/S] $yn [px mn8/D] $yn
wire m1 0.16 [px mn8/S] $yn [px mn6/D] $yn

# vbias_f: one short Metal1 riser between the two drains
wire m1 0.26 [px mn5/D] $yn [px mp5/D] [py mp5/D]

# test_pad side to the strap
wire m1 0.2 [px mn6/S] $yn $xpad $yn
wire m1 0.2 [px mp5/S] [py mp5/S] $xpad [py mp5/S]
v1 $xpad $yn
v1 $xpad [py mp5/S]

# ---------------------------------------------------------------- baseband gate

# gates: Metal1 up or down from the generator's strap to the select line
foreach {d y} [list mn7 $ysbb mp7 $yslb] {
    rect m1 [expr {$x7 - 0.15}] [py $d/G] [expr {$x7 + 0.15}] $y
    v1 $x7 $y
}
wire m2 0.2 [px mn3/D] $ysbb $x7 $ysbb
wire m2 0.2 [px mn4/D] $yslb $x7 $yslb

# drains and sources across the gap, test_pad on to the strap
foreach t {D S} {
    wire m1 0.26 [px mn7/$t] [py mn7/$t] [px mp7/$t] [py mp7/$t]
}
wire m1 0.2 [px mn7/S] $ycb $xpad $ycb
v1 $xpad $ycb

# test_pad strap at the right edge
wire m2 0.3 $xpad [py mp5/S] $xpad $ycb

# ---------------------------------------------------------------- labels

tag vbias_f m1 [px mn5/D] $yc 1
tag bb_p m1 [px mn7/D] $ycb 1
tag sel_bias_b m1 -0.65 $yc 1
tag sel_bb_b m1 -0.65 $ycb 1
tag test_pad m2 $xpad 0.6 1
tag vdd m1 -0.8 $yvdd 1
tag vss m1 -0.8 $yvss 1

gds write build/layout/testmux.gds
quit -noprompt
