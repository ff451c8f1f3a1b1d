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
