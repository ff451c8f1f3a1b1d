# drawing procs shared by the block scripts

# position of an instance pin label, in the top cell
proc pin {name} {
    findlabel $name
    lrange [box values] 0 1
}
proc px {name} { lindex [pin $name] 0 }
proc py {name} { lindex [pin $name] 1 }

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# orthogonal path through the given points
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# square pad
proc sq {layer x y a} {
    set h [expr {$a / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# label on metal of the top cell
proc tag {name layer x y {port 0}} {
    sq $layer $x $y 0.2
    label $name c $layer
    if {$port} { port make }
}

# one-finger device with its channel centred on x y; flip puts the drain on the right
proc place {name x y flip dev args} {
    box $x $y $x $y
    eval magic::gencell sg13g2::$dev $name nf 1 $args
    select cell $name
    if {$flip} { sideways }
    set d [pin $name/D]
    set s [pin $name/S]
    select cell $name
    move e [expr {$x - ([lindex $d 0] + [lindex $s 0]) / 2.0}]um
    move n [expr {$y - ([lindex $d 1] + [lindex $s 1]) / 2.0}]um
    select clear
}
proc nmos {name x y w l flip args} {
    eval place $name $x $y $flip sg13_lv_nmos w $w l $l topc 0 botc 0 viasrc 0 $args
}
proc pmos {name x y w l flip args} {
    eval place $name $x $y $flip sg13_lv_pmos w $w l $l topc 0 botc 0 viasrc 0 $args
}

# via stack between metal levels; 0.38 um pads meet the minimum metal area alone
proc stack {x y from to {pad 0.38}} {
    for {set m $from} {$m <= $to} {incr m} { sq m$m $x $y $pad }
    for {set m $from} {$m < $to} {incr m} { sq via$m $x $y 0.2 }
}
proc v1 {x y} { stack $x $y 1 2 0.3 }

# poly contact on a gate bridge
proc gate {x y} {
    sq poly $x $y 0.3
    sq pc $x $y 0.16
    sq m1 $x $y 0.3
}

# horizontal tap strip: diffusion, one contact row, Metal1
proc strip {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
}
