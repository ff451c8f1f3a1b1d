# latch: StrongARM comparator, clock buffer and SR latch drawn from the kit generators

drc off
snap internal
random seed 1
load latch -force
source layout/draw.tcl

proc v2 {x y} {
    sq via2 $x $y 0.2
    sq m3 $x $y 0.3
}

# Narrow devices take their gate contact without the generator's via, whose Metal2 would sit
# 0.12 um from the drain's (M2.b); Metal1 goes up to a stack at height y instead.
proc up {name y} {
    set x [px $name]
    rect m1 [expr {$x - 0.15}] [py $name] [expr {$x + 0.15}] $y
    stack $x $y 1 3
}

# Metal2 landing area on a small gate pad (M2.d), grown by dy away from the device
proc gpad {name dy} {
    set x [px $name]
    set y [py $name]
    set a [expr {$y + ($dy > 0 ? -0.145 : 0.145)}]
    rect m2 [expr {$x - 0.1}] $a [expr {$x + 0.1}] [expr {$y + $dy}]
}

# ---------------------------------------------------------------- placement

# rows, from below: logic pmos tops, gate contacts in the gap, logic nmos bottoms,
# input pair, regenerative nmos, core pmos bottoms
set ypt 3.0
set yc 3.9
set ynb 5.4
set yi 10.2
set ycr 12.9
set ypb 15.2

# tap strips
set yvdd 0.45
set yvss 8.15
set yvddtop 17.05

# logic nmos: output buffers beside the tail, SR latch outside them, a clock buffer
# stage at each end, far from out_p and out_n
foreach {name x w flip} {
    mbn1 -8.0 0.5 0  mqn2 -6.4 0.5 1  mqn1 -4.8 0.5 1  mon4 -3.2 0.3 0  mon3 -1.6 0.3 0
    mon1 1.6 0.3 1  mon2 3.2 0.3 1  msn1 4.8 0.5 0  msn2 6.4 0.5 0  mbn2 8.0 1 1
} {
    set opts {}
    if {$name in {mon1 mon3}} { set opts {topc 1 viagate 0} }
    if {$name in {mqn2 msn2}} { lappend opts viadrn 0 }
    eval nmos $name $x [expr {$ynb + $w / 2.0}] $w 0.13 $flip $opts
}

# tail in two fingers, drain on the axis, gates joined below
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos mt nf 2 w 1 l 0.13 topc 0 botc 1 conn_gates 1 \
    viasrc 100 viadrn 0 viagate 0
select cell mt
move e [expr {-[px mt/S1]}]um
move n [expr {$ynb + 0.5 - [py mt/S1]}]um
select clear

# logic pmos below them; the tail has none
foreach {name x w flip} {
    mbp1 -8.0 1 0  mqp2 -6.4 0.5 0  mqp1 -4.8 0.5 1  mop4 -3.2 0.5 0  mop3 -1.6 0.3 0
    mop1 1.6 0.3 1  mop2 3.2 0.5 1  msp1 4.8 0.5 0  msp2 6.4 0.5 1  mbp2 8.0 2 1
} {
    pmos $name $x [expr {$ypt - $w / 2.0}] $w 0.13 $flip
}

# input pair ABBA between dummies, lat_p gates contacted above, lat_n gates below;
# the four drains sit in the middle so node_p and node_n see the same neighbours
nmos dl   -4.0 $yi 2 0.5 0 topc 1 viadrn 0 viagate 0
nmos mip1 -2.4 $yi 2 0.5 1 topc 1 viasrc 100
nmos min1 -0.8 $yi 2 0.5 0 botc 1 viasrc 100
nmos min2  0.8 $yi 2 0.5 1 botc 1 viasrc 100
nmos mip2  2.4 $yi 2 0.5 0 topc 1 viasrc 100
nmos dr    4.0 $yi 2 0.5 1 topc 1 viadrn 0 viagate 0

# regenerative pairs as two mirrored inverters, drains inside
nmos mcp -1.8 $ycr 1 0.26 1 viasrc 100
nmos mcn  1.8 $ycr 1 0.26 0 viasrc 100
pmos mpp -1.8 [expr {$ypb + 0.5}] 1 0.26 1
pmos mpn  1.8 [expr {$ypb + 0.5}] 1 0.26 0

# precharge: node devices outside, output devices inside
set yr [expr {$ypb + 0.25}]
pmos mrip -3.1 $yr 0.5 0.13 0 topc 1 viagate 0
pmos mrn  -0.6 $yr 0.5 0.13 0 topc 1 viagate 0
pmos mrp   0.6 $yr 0.5 0.13 1 topc 1 viagate 0
pmos mrin  3.1 $yr 0.5 0.13 1 topc 1 viagate 0

# ---------------------------------------------------------------- wells and taps

rect nwell -9.3 0.0 9.3 3.5
strip nsd nsc -9.0 9.0 $yvdd
rect nwell -4.3 14.6 4.3 17.5
strip nsd nsc -4.0 4.0 $yvddtop
strip psd psc -9.0 9.0 $yvss

# vdd: both ntap strips joined on Metal2 at the sides
foreach x {-9.4 9.4} {
    wire m1 0.26 0 $yvdd $x $yvdd
    wire m1 0.26 0 $yvddtop $x $yvddtop
    stack $x $yvdd 1 2
    stack $x $yvddtop 1 2
    wire m2 0.4 $x $yvdd $x $yvddtop
}

# ---------------------------------------------------------------- logic rows

# gate bridges across the gap, contacted there except on the two output buffer inputs
foreach x {-8.0 -6.4 -4.8 -3.2 -1.6 1.6 3.2 4.8 6.4 8.0} {
    rect poly [expr {$x - 0.065}] $ypt [expr {$x + 0.065}] $ynb
}
foreach x {-8.0 -6.4 -4.8 -3.2 3.2 4.8 6.4 8.0} { gate $x $yc }

# drains of each inverter column
foreach d {mbn1 mqn1 mon4 mon3 mon1 mon2 msn1 mbn2} {
    set x [px $d/D]
    rect m2 [expr {$x - 0.1}] [expr {$ypt - 0.2}] [expr {$x + 0.1}] [expr {$ynb + 0.2}]
}

# pmos sources down to the ntap strip
foreach d {mbp1 mqp2 mqp1 mop4 mop3 mop1 mop2 msp1 msp2 mbp2} {
    set x [px $d/S]
    rect m1 [expr {$x - 0.13}] $yvdd [expr {$x + 0.13}] [py $d/S]
}

# nmos sources up to the ptap strip; mon3 and mon1 have their gate contact on top,
# so their sources join the outer fingers of the tail
set xt [expr {[px mt/S1] - [px mt/D0]}]
foreach d {mbn1 mqn2 mon4 mon2 msn2 mbn2} {
    set x [px $d/S]
    rect m1 [expr {$x - 0.13}] [py $d/S] [expr {$x + 0.13}] $yvss
}
foreach x [list -$xt $xt] {
    rect m1 [expr {$x - 0.13}] [py mt/S1] [expr {$x + 0.13}] $yvss
}
rect m1 [px mon3/S] [expr {$ynb + 0.07}] -$xt [expr {$ynb + 0.23}]
rect m1 $xt [expr {$ynb + 0.07}] [px mon1/S] [expr {$ynb + 0.23}]

# Metal1 area on the 0.3 um drains, grown into the gap
foreach d {mon4 mon3 mon1 mon2} {
    rect m1 [expr {[px $d/D] - 0.15}] [expr {$ynb - 0.05}] [expr {[px $d/D] + 0.15}] [py $d/D]
}
foreach d {mop3 mop1} {
    rect m1 [expr {[px $d/D] - 0.15}] [py $d/D] [expr {[px $d/D] + 0.15}] [expr {$ypt + 0.05}]
}

# set_mid and reset_mid
set ym [expr {$ynb + 0.25}]
wire m1 0.3 [px msn1/S] $ym [px msn2/D] $ym
wire m1 0.3 [px mqn1/S] $ym [px mqn2/D] $ym

# reset_x, reset_b, set_x, set_b: drain to the next gate contact
foreach {d x2 g} {mon3 -2.4 -3.2 mon4 -4.0 -4.8 mon1 2.4 3.2 mon2 4.0 4.8} {
    wire m2 0.2 [px $d/D] $yc $x2 $yc
    v1 $x2 $yc
    wire m1 0.3 $x2 $yc $g $yc
}

# data and data_b: SR latch outputs, each crossing to the far gate on Metal3
wire m2 0.2 [px msn1/D] $yc [px msp2/D] $yc [px msp2/D] [py msp2/D]
wire m2 0.2 [px mqn1/D] $yc [px mqp2/D] $yc [px mqp2/D] [py mqp2/D]
set yd [expr {$yc + 1.05}]
set ydb [expr {$yc + 0.55}]
v2 [px msn1/D] $yd
wire m3 0.2 [px msn1/D] $yd -6.4 $yd
stack -6.4 $yd 1 3
wire m1 0.3 -6.4 $yd -6.4 $yc
v2 [px mqn1/D] $ydb
wire m3 0.2 [px mqn1/D] $ydb 6.4 $ydb
stack 6.4 $ydb 1 3
wire m1 0.3 6.4 $ydb 6.4 $yc

# clk from the left edge
wire m1 0.3 -8.0 $yc -9.0 $yc

# clk_b along the bottom to the second stage, drawn over the full width
set yb 1.1
set xb 7.4
stack [px mbp1/D] [py mbp1/D] 2 3
wire m3 0.2 [px mbp1/D] [py mbp1/D] [px mbp1/D] $yb [px mbp2/D] $yb
stack $xb $yc 1 3
wire m3 0.2 $xb $yc $xb $yb
wire m1 0.3 $xb $yc 8.0 $yc

# clk_i back to the axis, where it takes the tail gate and climbs on Metal5 to the
# precharge gates. The left half of the line is a dummy, so that the output buffers
# see the same clk_i on both sides.
set yk [py mbp2/D]
stack [px mbp2/D] $yk 2 4
wire m4 0.2 [px mbp2/D] $yk [px mbp1/D] $yk
stack 0.0 $yk 4 5
stack 0.0 $yc 1 5
rect m1 -0.15 $yc 0.15 [py mt/G]
wire m5 0.2 0.0 $yk 0.0 [expr {[py mrn/G] + 0.55}]

# ---------------------------------------------------------------- input pair

# dummies tied to the ptap strip on Metal1
foreach x {-4.0 4.0} {
    rect m1 [expr {$x - 0.59}] $yvss [expr {$x + 0.59}] [expr {$yi + 1.3}]
}

# vss shields outside the gate straps. The lower one sits 60 nm closer to its strap,
# which makes up the vss load that the fins below add to lat_p.
set ysl [expr {$yi - 1.78}]
set ysu [expr {$yi + 1.84}]
foreach y [list $ysl $ysu] {
    wire m3 0.3 -4.0 $y 4.0 $y
    foreach x {-4.0 4.0} { stack $x $y 1 3 }
}
foreach x {-4.0 4.0} { rect m1 [expr {$x - 0.19}] $yi [expr {$x + 0.19}] $ysu }

# straps from below: lat_n, node_n, tail, node_p, lat_p, so each gate strap
# lies next to its own drain strap
set ynn [expr {$yi - 0.6}]
set ynp [expr {$yi + 0.6}]

# tail: MT drain up the axis on Metal4, running on past lat_p and the upper shield so
# that both gate straps cross it
stack 0.0 [py mt/S1] 2 4
stack 0.0 $yi 3 4
wire m4 0.2 0.0 [py mt/S1] 0.0 12.3
rect m2 [px min1/S] [expr {$yi - 0.97}] [px min2/S] [expr {$yi + 0.97}]
wire m3 0.3 [px mip1/S] $yi [px mip2/S] $yi
foreach d {mip1 min1 min2 mip2} { v2 [px $d/S] $yi }

# node_p and node_n straps, mirror images, each leaving at its own side
set xr 3.355
wire m3 0.3 -$xr $ynp [px mip2/D] $ynp
wire m3 0.3 [px mip1/D] $ynn $xr $ynn
foreach d {mip1 mip2} { v2 [px $d/D] $ynp }
foreach d {min1 min2} { v2 [px $d/D] $ynn }
v2 -$xr $ynp
v2 $xr $ynn

# vss fins between the lat_p gate pads and the node risers, which the lat_n pads do
# not have beside them
foreach x {-2.88 2.88} {
    rect m2 [expr {$x - 0.1}] 11.45 [expr {$x + 0.1}] $ysu
    sq m2 $x $ysu 0.3
    sq via2 $x $ysu 0.2
}

# lat_p and lat_n straps of equal length; each gate lands on the strap its contact faces
set ylp [py mip1/G]
set yln [py min1/G]
wire m3 0.3 -2.7 $ylp 2.7 $ylp
wire m3 0.3 -2.7 $yln 2.7 $yln
foreach d {mip1 min1 min2 mip2} {
    v2 [px $d/G] [py $d/G]
    gpad $d/G [expr {[py $d/G] > $yi ? 0.6 : -0.6}]
}

# ---------------------------------------------------------------- regenerative core

# node_p and node_n: risers to the precharge drains, taps to the regenerative sources
foreach {d x} {mcp -3.355 mcn 3.355} {
    wire m2 0.2 $x $ysl $x $yr
    wire m2 0.2 [px $d/S] [py $d/S] [px $d/S] 13.75 $x 13.75
}

# output drains and gate bridges
foreach {s d p} {-1 mcp mpp 1 mcn mpn} {
    set x [px $d/D]
    rect m2 [expr {$x - 0.1}] [expr {[py $d/D] + 0.2}] [expr {$x + 0.1}] [expr {[py $p/D] - 0.2}]
    rect poly [expr {$s * 1.8 - 0.13}] [expr {$ycr + 0.5}] [expr {$s * 1.8 + 0.13}] $ypb
}

# Cross-coupling, twisted on the axis so that each half mirrors the other: the drains
# leave at yup, gates and risers take ydn, out_p crosses on Metal2 and out_n on Metal1.
set ydn 13.7
set yx 14.1
set yup 14.6
gate -1.8 $ydn
gate 1.8 $ydn
wire m2 0.2 [px mcn/D] $yup 0.5 $yup 0.5 $yx -0.5 $yx -0.5 $ydn -1.0 $ydn
wire m2 0.2 [px mcp/D] $yup -0.5 $yup
v1 -0.5 $yup
wire m1 0.3 -0.5 $yup -0.5 $yx 0.5 $yx 0.5 $ydn 1.0 $ydn
foreach x {-1.0 1.0} {
    v1 $x $ydn
    rect m2 [expr {$x - 0.15}] [expr {$ydn - 0.24}] [expr {$x + 0.15}] [expr {$ydn + 0.24}]
    wire m1 0.3 $x $ydn [expr {$x * 1.8}] $ydn
}

# The Metal1 crossing brings out_n nearer the clk_i gates of the precharge devices,
# so out_p gets a Metal1 strip of its own under its drain run to match.
v1 1.0 $yup
wire m1 0.3 0.75 $yup 1.8 $yup

# precharge drains beside the output drains
rect m2 [px mpp/D] [expr {$yr - 0.1}] [px mrn/D] [expr {$yr + 0.1}]
rect m2 [px mrp/D] [expr {$yr - 0.1}] [px mpn/D] [expr {$yr + 0.1}]

# vdd: sources up to the ntap strip
rect m1 [px mrn/S] [expr {$yr - 0.18}] [px mrp/S] [expr {$yr + 0.18}]
foreach {a b s} {mrip mpp -1 mrin mpn 1} {
    rect m1 [px $a/S] [expr {$yr - 0.18}] [px $b/S] [expr {$yr + 0.18}]
    rect m1 [expr {[px $b/S] - $s * 0.13}] [expr {$yr - 0.18}] [expr {[px $b/S] + $s * 0.48}] $yvddtop
}

# shields over the crossing: vdd on Metal1 below the precharge gates, and a vss plate
# on Metal3 fed from the upper strap shield along the axis
rect m1 -0.15 14.95 0.15 $yvddtop
rect m1 -0.55 14.95 0.55 15.15
rect m1 -0.475 15.15 0.475 [expr {$yr - 0.18}]
rect m3 -0.6 13.5 0.6 15.3
wire m3 0.3 0.0 $ysu 0.0 13.5

# clk_i strap over the precharge gates
set yg [expr {[py mrn/G] + 0.55}]
wire m3 0.3 -3.1 $yg 3.1 $yg
foreach d {mrip mrn mrp mrin} { up $d/G $yg }
stack 0.0 $yg 3 5

# out_p and out_n down Metal4 to the output buffer gates, stepping out to the gaps
# between the input pair drains
set yo 7.0
set yj 12.2
foreach {s g} {-1 mon3 1 mon1} {
    set x [expr {$s * 1.0}]
    set xg [px $g/G]
    v2 $x $ydn
    stack $x $ydn 3 4
    wire m4 0.2 $x $ydn $x $yj $xg $yj $xg $yo
    stack $xg $yo 3 4
    up $g/G $yo
}

# Metal1 stub on out_p towards the ptap strip: it matches the substrate load that
# out_n's Metal1 crossing carries
rect m1 [expr {[px mon3/G] - 0.15}] $yo [expr {[px mon3/G] + 0.15}] 7.4

# ---------------------------------------------------------------- labels

tag lat_p m3 -2.6 $ylp 1
tag lat_n m3 2.6 $yln 1
tag clk m1 -8.9 $yc 1
tag data m3 -5.6 $yd 1
tag vdd m1 -8.5 $yvdd 1
tag vss m1 -8.5 $yvss 1
tag out_p m4 -1.6 10.0
tag out_n m4 1.6 10.0
tag node_p m2 -3.355 12.0
tag node_n m2 3.355 12.0

gds write build/layout/latch.gds
quit -noprompt
