# bbamp: two-stage baseband amplifier drawn from the kit generators, p side left of x = 0

drc off
snap internal
random seed 1
load bbamp -force
source layout/draw.tcl

# generated cell, turned by the given steps, with its bounding box centred on x y
proc put {name x y steps dev args} {
    box 0 0 0 0
    eval magic::gencell sg13g2::$dev $name $args
    select cell $name
    foreach step $steps { eval $step }
    set b [box values]
    move e [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um
    move n [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
    select clear
}

# one-finger nmos with the midpoint of its D and S strips on x y
proc fet {name x y steps w l args} {
    box 0 0 0 0
    eval magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 $args
    select cell $name
    foreach step $steps { eval $step }
    set d [pin $name/D]
    set s [pin $name/S]
    select cell $name
    move e [expr {$x - ([lindex $d 0] + [lindex $s 0]) / 2.0}]um
    move n [expr {$y - ([lindex $d 1] + [lindex $s 1]) / 2.0}]um
    select clear
}

proc cmim {name x y w} { put $name $x $y {} cap_cmim w $w l $w wmax 80 lmax 80 }

# horizontal resistor bars, bar 0 at the bottom
proc bars {name x y dev w l n} {
    put $name $x $y {{rotate 90} upsidedown} $dev w $w l $l nx $n guard 0 bar 0
}

# left (l) or right (r) end of bar b; a single bar has no index
proc tip {name b side} {
    set n [expr {$b eq "" ? "" : "_$b"}]
    set a [pin $name/R1$n]
    set c [pin $name/R2$n]
    if {([lindex $a 0] < [lindex $c 0]) == ($side eq "l")} { return $a }
    return $c
}

# via stack from metal lo up to metal hi, with landing pads
proc drop {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        switch $m {
            5 { sq m5 $x $y 0.62 }
            6 { sq m6 $x $y 1.7 }
            default { sq m$m $x $y 0.4 }
        }
    }
    for {set m $lo} {$m < $hi} {incr m} {
        sq via$m $x $y [expr {$m == 5 ? 0.62 : 0.2}]
    }
}

# Metal1 from a bar end out to x, up to Metal2 there
proc stub {end x} {
    lassign $end xe ye
    wire m1 0.2 $xe $ye $x $ye
    sq m1 $x $ye 0.3
    sq via1 $x $ye 0.2
    sq m2 $x $ye 0.3
}

# Interleaved bars: the jumper from bar a to bar b runs on a Metal2 column, the inner
# one (depth 0) or the outer one (depth 1), so the two chains can overlap.
proc skip {name a b side depth} {
    set ea [tip $name $a $side]
    set eb [tip $name $b $side]
    set x [expr {[lindex $ea 0] + ($side eq "l" ? -1 : 1) * (0.75 + 0.7 * $depth)}]
    stub $ea $x
    stub $eb $x
    wire m2 0.3 $x [lindex $ea 1] $x [lindex $eb 1]
}

# neighbouring bar ends joined on Metal1
proc link {name a b side} {
    set ea [tip $name $a $side]
    set eb [tip $name $b $side]
    wire m1 0.2 [lindex $ea 0] [lindex $ea 1] [lindex $eb 0] [lindex $eb 1]
}

# via2 on a transistor strip at x
proc via2 {x y} {
    sq via2 $x $y 0.2
    sq m3 $x $y 0.3
}

# ---------------------------------------------------------------- placement

# input couplings, two units a side, bars of Rin above them
set rin_bars 30
foreach {name x y} {cin_p1 -24.45 5.07 cin_n1 24.45 5.07 cin_p2 -24.45 -41.83 cin_n2 24.45 -41.83} {
    cmim $name $x $y 44.7
}
bars rin 0 44.45 rppd 0.5 90 $rin_bars

# stage 1: dummy, M1p1, M1n1, M1n2, M1p2, dummy from below; noise-bandwidth caps beside
foreach {name k steps} {
    d1l 0 {{rotate 90}}  m1p1 1 {{rotate 90}}  m1n1 2 {{rotate 90} upsidedown}
    m1n2 3 {{rotate 90}}  m1p2 4 {{rotate 90} upsidedown}  d1h 5 {{rotate 90}}
} {
    fet $name 0 [expr {64.6 + 3.1 * $k}] $steps 24 2
}
cmim cbw_a -30.45 76.55 23.1
cmim cbw_b  30.45 76.55 23.1

# tail row: tail1 and tail2 units interleaved about Mref, drains outwards
set yd 96.5
foreach {name k} {mt1a -4 mt2a -3 mt1b -2 mt2b -1 mt2c 1 mt1c 2 mt2d 3 mt1d 4} {
    fet $name [expr {3.0 * $k}] $yd [expr {$k > 0 ? "sideways" : ""}] 4 2 topc 0 botc 1
}
fet mref 0 $yd {} 4 2 topc 1 botc 0

# stage 2, same order as stage 1
foreach {name k steps} {
    d2l 0 {{rotate 90}}  m2p1 1 {{rotate 90}}  m2n1 2 {{rotate 90} upsidedown}
    m2n2 3 {{rotate 90}}  m2p2 4 {{rotate 90} upsidedown}  d2h 5 {{rotate 90}}
} {
    fet $name 0 [expr {100.8 + 2.1 * $k}] $steps 64 1
}

# loads, halves ABBA from below: p1 n1 n2 p2
bars rl2 0 116.72 rppd 1 58 4
bars rl1 0 123.22 rppd 1 75 4

# latch-input couplings, Rlat above them
cmim clat_p -20.35 146.35 36.5
cmim clat_n  20.35 146.35 36.5
bars rlat 0 175.83 rhigh 0.5 91.1 18

# bias: common-mode divider, tail filter, reference line, then the bias caps
bars rcm 0 189.46 rppd 0.5 78 5
bars rnb 0 197.91 rhigh 0.5 100 10
put rref_tap -2.05 204.5 {{rotate 90}} rhigh w 0.5 l 6.0 nx 1 guard 0 bar 0
put rref_top 22.8 204.5 {{rotate 90}} rhigh w 0.5 l 37.9 nx 1 guard 0 bar 0
cmim cvb -27.55 225.35 36.5
cmim ccm -27.55 265.05 36.5
cmim cnb 22.9 236.1 58

# ---------------------------------------------------------------- taps and rails

# substrate taps below and above each pair, the row between stage 2 and the tails shared
strip psd psc -12.5 12.5 62.6
strip psd psc -12.5 12.5 82.1
strip psd psc -33.0 33.0 99.4
strip psd psc -33.0 33.0 112.7
foreach y {62.6 82.1 99.4 112.7} {
    wire m1 0.3 -54 $y 54 $y
    foreach x {-54 54} { drop $x $y 1 4 }
}

# vss and vdd rails on Metal4, the vdd pair joined on TopMetal1
wire m4 1.0 -54 62.0 -54 270.5
wire m4 1.0 54 62.0 54 236.5
foreach x {-52 52} {
    wire m4 1.0 $x 114.0 $x 205.0
    drop $x 186.5 4 6
}
rect m6 -52.85 185.65 52.85 187.35

# ---------------------------------------------------------------- inputs

# in_p and in_n: Cin bottom plate, a riser to the gate strap, and the outer bar at
# either end of Rin. The n chain runs down from the top, so that turning Rin half a
# turn about its centre maps one chain onto the other, ends and neighbours included.
foreach {s b side} [list -1 0 l 1 [expr {$rin_bars - 1}] r] {
    set x [expr {$s * 48.9}]
    rect m5 [expr {$s * 47.4}] 26.72 [expr {$s * 49.3}] 28.02
    drop $x 27.12 3 5
    set e [tip rin $b $side]
    wire m1 0.2 [lindex $e 0] [lindex $e 1] $x [lindex $e 1]
    drop $x [lindex $e 1] 1 3
    wire m3 0.3 $x 27.12 $x 61.2 [expr {$s * 13.4}] 61.2 [expr {$s * 13.4}] 77.0
}

# the two Cin units of a side: bottom plates joined across the gap, top plates by a strap
foreach s {-1 1} {
    rect m5 [expr {$s * 3.0}] -18.98 [expr {$s * 45.9}] -17.78
    rect m6 [expr {$s * 23.45}] -41.83 [expr {$s * 25.45}] 5.07
}

# Rin jumpers: the p chain on the even bars from the bottom, the n chain on the odd bars
# from the top. On the right the p chain takes the outer column, on the left the n chain.
for {set j 0} {$j < $rin_bars / 2 - 1} {incr j} {
    set top [expr {$rin_bars - 1 - 2 * $j}]
    if {$j % 2 == 0} {
        skip rin [expr {2 * $j}] [expr {2 * $j + 2}] r 1
        skip rin [expr {$top - 2}] $top l 1
    } else {
        skip rin [expr {2 * $j}] [expr {2 * $j + 2}] l 0
        skip rin [expr {$top - 2}] $top r 0
    }
}

# vb_in: along the last bar of each chain to the centre, then up the axis on Metal5. Each
# bar turns the chain round, so the side of its last end follows the bar count.
set far [expr {($rin_bars / 2) % 2 == 0 ? "l" : "r"}]
set a [tip rin [expr {$rin_bars - 2}] $far]
set b [tip rin 1 [expr {$far eq "l" ? "r" : "l"}]]
foreach e [list $a $b] { drop [lindex $e 0] [lindex $e 1] 2 3 }
wire m3 0.3 [lindex $a 0] [lindex $a 1] 0 [lindex $a 1] 0 [lindex $b 1] [lindex $b 0] [lindex $b 1]
drop 0 53.39 3 5
wire m5 0.4 0 53.39 0 203.5

# vss shields above and below Rin: vb_in's path is point-symmetric, and without them
# its upper half lay nearer the in_p line and its lower half nearer the Cin_n plate
foreach y {28.82 60.2} { wire m3 0.3 -48.3 $y 48.3 $y }
wire m3 0.3 0 60.2 0 62.6
drop 0 62.6 1 3
foreach x {-20 20} {
    drop $x 28.82 3 4
    drop $x 60.2 3 4
    wire m4 0.3 $x 28.82 $x 60.2
}

# ---------------------------------------------------------------- stage 1

# gates: M1p from the in_p strap on the left, M1n from the in_n strap on the right
foreach {d s} {m1p1 -1 m1p2 -1 m1n1 1 m1n2 1} {
    set y [expr {([py $d/D] + [py $d/S]) / 2.0}]
    wire m2 0.3 [expr {$s * 12.22}] $y [expr {$s * 13.4}] $y
    via2 [expr {$s * 13.4}] $y
}

# tail1 straps on the sources, bb1_p on the M1n drains, bb1_n on the M1p drains
foreach d {m1p1 m1p2 m1n1 m1n2} {
    foreach x {-3 3} { via2 $x [py $d/S] }
}
foreach d {m1n1 m1n2} { via2 -6 [py $d/D] }
foreach d {m1p1 m1p2} { via2 6 [py $d/D] }

# Both drain straps start below M1p1, so each crosses two M1p and two M1n gates: bb1
# carries the supply's ripple, and unequal crossings made it a difference at the gates.
foreach x {-3 3} { wire m3 0.3 $x [py m1p1/S] $x 93.0 }
wire m3 0.3 -6 [py m1p1/S] -6 91.0
wire m3 0.3 6 [py m1p1/S] 6 92.0

# dummies tied to the tap lines
rect m1 -12.4 62.6 12.4 [expr {64.6 + 1.34}]
rect m1 -12.4 [expr {80.1 - 1.34}] 12.4 82.1

# bb1 lines above the caps: each side's drains, riser and the far cap's bottom plate
wire m4 0.3 -45 91.0 20 91.0
wire m4 0.3 -20 92.0 45 92.0
drop -6 91.0 3 4
drop 6 92.0 3 4
foreach {x y} {-45 91.0 45 92.0} { drop $x $y 3 4 }
foreach {x y} {20 91.0 -20 92.0} {
    rect m5 [expr {$x - 0.31}] 88.5 [expr {$x + 0.31}] [expr {$y + 0.31}]
    drop $x $y 4 5
}

# top plates of the bandwidth caps to their own side's riser
foreach s {-1 1} {
    rect m6 [expr {$s * 46.0}] 79.15 [expr {$s * 41.5}] 80.85
    drop [expr {$s * 45}] 80.0 3 6
}

# ---------------------------------------------------------------- tail row

# gates on nbias_f below the row
foreach d {mt1a mt2a mt1b mt2b mt2c mt1c mt2d mt1d} {
    set x [px $d/G]
    rect m2 [expr {$x - 0.3}] [expr {$yd - 2.85}] [expr {$x + 0.3}] [expr {$yd - 2.1}]
}
wire m2 0.2 -12.3 [expr {$yd - 2.75}] 12.3 [expr {$yd - 2.75}]

# sources up to the tap line; Mref's through its neighbour
foreach d {mt1a mt2a mt1b mt2b mt2c mt1c mt2d mt1d} {
    set x [px $d/S]
    rect m1 [expr {$x - 0.15}] [expr {$yd + 1.5}] [expr {$x + 0.15}] 99.4
}
rect m1 [expr {[px mref/S] - 0.15}] [expr {$yd - 1.5}] [expr {[px mt2c/S] + 0.15}] [expr {$yd + 1.5}]

# tail1 drains down to their line, tail2 drains up to theirs
foreach d {mt1a mt1b mt1c mt1d} {
    set x [px $d/D]
    via2 $x [expr {$yd - 1.0}]
    wire m3 0.3 $x [expr {$yd - 1.0}] $x 93.0
}
wire m3 0.3 [px mt1a/D] 93.0 [px mt1d/D] 93.0
foreach d {mt2a mt2b mt2c mt2d} {
    set x [px $d/D]
    via2 $x [expr {$yd + 1.0}]
    wire m3 0.3 $x [expr {$yd + 1.0}] $x 100.0
}
wire m3 0.3 [px mt2a/D] 100.0 [px mt2d/D] 100.0

# nbias: Mref drain to its gate, then up the axis on Metal4
rect m2 [expr {[px mref/D] - 0.1}] [expr {$yd + 1.8}] -0.6 [expr {$yd + 2.365}]
drop 0 [expr {$yd + 2.22}] 2 4
wire m4 0.3 0 [expr {$yd + 2.22}] -1 [expr {$yd + 2.22}] -1 204.5

# nbias_f up the axis beside it
sq m2 1 [expr {$yd - 2.75}] 0.4
drop 1 [expr {$yd - 2.75}] 2 4
wire m4 0.3 1 [expr {$yd - 2.75}] 1 205.5

# ---------------------------------------------------------------- stage 2

# gates: M2p from bb1_p on the left, M2n from bb1_n on the right
foreach {d s} {m2p1 -1 m2p2 -1 m2n1 1 m2n2 1} {
    set y [expr {([py $d/D] + [py $d/S]) / 2.0}]
    wire m2 0.3 [expr {$s * 32.22}] $y [expr {$s * 33.6}] $y
    via2 [expr {$s * 33.6}] $y
}
foreach s {-1 1} {
    wire m3 0.3 [expr {$s * 33.6}] 102.9 [expr {$s * 33.6}] 109.2
    wire m3 0.3 [expr {$s * 33.6}] 106.05 [expr {$s * 45}] 106.05
}

# tail2 on the sources, bb_p on the M2n drains, bb_n on the M2p drains
foreach d {m2p1 m2p2 m2n1 m2n2} {
    foreach x {-3 3} { via2 $x [py $d/S] }
}
foreach d {m2n1 m2n2} { via2 -10 [py $d/D] }
foreach d {m2p1 m2p2} { via2 10 [py $d/D] }

# drain straps from below M2p1, as in stage 1
foreach x {-3 3} { wire m3 0.3 $x 100.0 $x [py m2p2/S] }
wire m3 0.3 -10 [py m2p1/S] -10 126.5
wire m3 0.3 10 [py m2p1/S] 10 126.5

# dummies tied to the tap lines
rect m1 -32.4 99.4 32.4 [expr {100.8 + 0.84}]
rect m1 -32.4 [expr {111.3 - 0.84}] 32.4 112.7

# ---------------------------------------------------------------- loads

# vdd on the left end of p1 and the right end of n1. The outputs of RL2 run back along
# their own bar to the drain straps, those of RL1 out to the bb1 risers.
foreach {r xb} {rl2 10 rl1 45} {
    foreach {s b side} {-1 0 l 1 1 r} {
        set e [tip $r $b $side]
        wire m1 0.2 [lindex $e 0] [lindex $e 1] [expr {$s * 52}] [lindex $e 1]
        drop [expr {$s * 52}] [lindex $e 1] 1 4
    }
    skip $r 0 3 r 0
    link $r 1 2 l
    foreach {s b side} {-1 3 l 1 2 r} {
        set e [tip $r $b $side]
        wire m1 0.2 [lindex $e 0] [lindex $e 1] [expr {$s * $xb}] [lindex $e 1]
        drop [expr {$s * $xb}] [lindex $e 1] 1 3
    }
}

# bb1 risers from the cap tabs up to RL1
foreach {s b side} {-1 3 l 1 2 r} {
    wire m3 0.3 [expr {$s * 45}] 80.0 [expr {$s * 45}] [lindex [tip rl1 $b $side] 1]
}

# ---------------------------------------------------------------- latch inputs

# bb_p and bb_n onto the top plates of Clat
foreach s {-1 1} {
    drop [expr {$s * 10}] 126.5 3 6
    rect m6 [expr {$s * 10 - 0.85}] 125.65 [expr {$s * 10 + 0.85}] 129.0
}

# lat_p and lat_n: Clat bottom plate to the first bar of its chain
foreach {s b side} {-1 0 l 1 1 r} {
    set x [expr {$s * 48.9}]
    set e [tip rlat $b $side]
    wire m1 0.2 [lindex $e 0] [lindex $e 1] $x [lindex $e 1]
    drop $x [lindex $e 1] 1 5
    wire m5 0.6 $x [lindex $e 1] $x 164.7 [expr {$s * 39.0}] 164.7
}

# Rlat jumpers, columns as in Rin
foreach {a b side depth} {
    0 2 r 1  4 6 r 1  8 10 r 1  12 14 r 1  3 5 r 0  7 9 r 0  11 13 r 0  15 17 r 0
    2 4 l 0  6 8 l 0  10 12 l 0  14 16 l 0  1 3 l 1  5 7 l 1  9 11 l 1  13 15 l 1
} {
    skip rlat $a $b $side $depth
}

# vcm_lat: last bars of Rlat, the divider tap, up the left side to Ccm
foreach {s b side} {1 16 r -1 17 l} {
    set e [tip rlat $b $side]
    stub $e [expr {$s * 48.1}]
    wire m2 0.3 [expr {$s * 48.1}] [lindex $e 1] [expr {$s * 48.1}] 185.5
}
wire m2 0.3 -48.1 185.5 48.1 185.5
wire m2 0.3 -48.1 185.5 -48.1 255.0
drop -48.1 255.0 2 6
rect m6 -48.95 254.15 -45.3 255.85

# ---------------------------------------------------------------- bias

# divider: vdd on bar 0, vcm_lat between bars 1 and 2, vss on bar 4
link rcm 0 1 r
link rcm 1 2 l
link rcm 2 3 r
link rcm 3 4 l
set e [tip rcm 0 l]
wire m1 0.2 [lindex $e 0] [lindex $e 1] -52 [lindex $e 1]
drop -52 [lindex $e 1] 1 4
set y [expr {([lindex [tip rcm 1 l] 1] + [lindex [tip rcm 2 l] 1]) / 2.0}]
wire m1 0.52 [lindex [tip rcm 1 l] 0] $y -48.1 $y
sq via1 -48.1 $y 0.2
sq m2 -48.1 $y 0.3
set e [tip rcm 4 r]
wire m1 0.2 [lindex $e 0] [lindex $e 1] 54 [lindex $e 1]
drop 54 [lindex $e 1] 1 4

# Rnb: nbias into bar 0 and nbias_f out of bar 9, both on the left
foreach {a b side} {0 1 r 2 3 r 4 5 r 6 7 r 8 9 r 1 2 l 3 4 l 5 6 l 7 8 l} {
    link rnb $a $b $side
}
set e [tip rnb 0 l]
drop [lindex $e 0] [lindex $e 1] 2 4
wire m4 0.3 -1 [lindex $e 1] [lindex $e 0] [lindex $e 1]
set e [tip rnb 9 l]
drop [lindex $e 0] [lindex $e 1] 2 3
wire m3 0.3 [lindex $e 0] [lindex $e 1] 1 [lindex $e 1]
drop 1 [lindex $e 1] 3 4

# reference: nbias on Rref_tap, vb_in between the two, vdd on Rref_top
set e [tip rref_tap {} l]
wire m1 0.2 [lindex $e 0] [lindex $e 1] -1 [lindex $e 1]
drop -1 [lindex $e 1] 1 4
set a [tip rref_tap {} r]
set b [tip rref_top {} l]
wire m1 0.2 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
wire m1 0.3 2.4 203.5 2.4 [lindex $a 1]
wire m5 0.4 -12 203.5 2.4 203.5
drop 2.4 203.5 1 5
drop -12 203.5 5 6
rect m6 -12.85 202.65 -11.15 208.0
set e [tip rref_top {} r]
wire m1 0.2 [lindex $e 0] [lindex $e 1] 52 [lindex $e 1]
drop 52 [lindex $e 1] 1 4

# nbias_f onto Cnb
drop 1 205.5 4 6
rect m6 0.15 204.65 1.85 208.0

# bias caps' bottom plates to the vss rails
foreach {x1 x2 y} {-54.2 -46.4 225.0 -54.2 -46.4 270.0 52.5 54.2 236.0} {
    rect m5 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    drop [expr {$x1 < 0 ? -54 : 54}] $y 4 5
}

# Metal2 landing area on the small bar-end pads (M2.d)
foreach {r n} [list rin $rin_bars rlat 18 rcm 5 rnb 10] {
    for {set b 0} {$b < $n} {incr b} {
        foreach side {l r} { eval sq m2 [tip $r $b $side] 0.44 }
    }
}
foreach r {rref_tap rref_top} {
    foreach side {l r} { eval sq m2 [tip $r {} $side] 0.44 }
}

# ---------------------------------------------------------------- labels

tag det_p m6 -24.45 5.07 1
tag det_n m6 24.45 5.07 1
tag bb_p m3 -10 120.2 1
tag bb_n m3 10 120.2 1
tag lat_p m5 -48.9 166.0 1
tag lat_n m5 48.9 166.0 1
tag vdd m4 -52 150.0 1
tag vss m4 -54 150.0 1
tag in_p m3 -48.9 53.0
tag in_n m3 48.9 53.0
tag vb_in m5 0 70.0
tag bb1_p m3 -45 100.0
tag bb1_n m3 45 100.0
tag tail1 m3 3 85.0
tag tail2 m3 3 104.0
tag nbias m4 -1 150.0
tag nbias_f m4 1 150.0
tag vcm_lat m2 20 185.5

gds write build/layout/bbamp.gds
quit -noprompt
