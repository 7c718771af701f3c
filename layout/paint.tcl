# Paint helpers shared by the leaf scripts: rectangles, vias, wires, device placement, labels and tap rings.
# Coordinates are in um; every value is snapped to the 5 nm grid.

proc um {v} { return "[format %.3f [expr {round($v * 200.0) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc sq {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# via1 on a vertical metal1 wire and a horizontal metal2 wire
proc v1 {x y} { sq metal1 $x $y 0.26 0.32; sq metal2 $x $y 0.32 0.26; sq via1 $x $y 0.26 }

# via2 on a horizontal metal2 wire and a vertical metal3 wire
proc v2 {x y} { sq metal2 $x $y 0.40 0.28; sq metal3 $x $y 0.34 0.40; sq via2 $x $y 0.28 }

# metal1 to metal3
proc v13 {x y} { sq metal1 $x $y 0.32; sq via1 $x $y 0.26; sq metal2 $x $y 0.40 0.40; sq via2 $x $y 0.28; sq metal3 $x $y 0.40 }

# via3 between metal3 and metal4
proc v3 {x y} { sq metal3 $x $y 0.40; sq via3 $x $y 0.32; sq metal4 $x $y 0.40 }

# li to metal1
proc vl {x y} { sq locali $x $y 0.33; sq viali $x $y 0.17; sq metal1 $x $y 0.29 0.33 }

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# a kit device from its generator, lower left corner at (x, y)
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    eval [list magic::gencell sky130::$device $name] $args
}

proc text {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# a port pin: a labelled square of metal, w on a side
proc pin {name layer x y {w 0.4}} {
    sq $layer $x $y $w
    box [um [expr {$x - $w/2.0}]] [um [expr {$y - $w/2.0}]] [um [expr {$x + $w/2.0}]] [um [expr {$y + $w/2.0}]]
    label $name c $layer
    port make
}

# A single-finger device placed by the centre of its diffusion. The gate contact sits on top (bottom with
# botc 1) and is li only unless viagate is given, so that drain and source stripes can run on through it.
proc fet {name device w l cx cy args} {
    array set opt {topc 1 botc 0 viagate 0}
    array set opt $args
    set p [string match *pfet* $device]
    set xo [expr {$l / 2.0 + 0.29 + ($p ? 0.18 : 0.0)}]
    if {$opt(botc)} {
        set yo [expr {$w / 2.0 + ($p ? 0.50 : 0.44)}]
    } else {
        set yo [expr {$w / 2.0 + ($p ? 0.31 : 0.13)}]
    }
    place $name $device [expr {$cx - $xo}] [expr {$cy - $yo}] w $w l $l nf 1 guard 0 {*}[array get opt]
}

# a tap strip, 0.4 um across: diffusion with a row of contacts under li
proc tap {diff cont x1 y1 x2 y2} {
    set along [expr {($x2 - $x1) > ($y2 - $y1)}]
    set ix [expr {$along ? 0.13 : 0.115}]
    set iy [expr {$along ? 0.115 : 0.13}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    rect locali $x1 $y1 $x2 $y2
}

# a stripe (m1, 0.23 wide) run from y1 to y2, with a via to metal2 at each y in vias
proc run {x y1 y2 args} {
    vwire metal1 $x [expr {min($y1, $y2) - 0.045}] [expr {max($y1, $y2) + 0.045}] 0.23
    foreach y $args { v1 $x $y }
}

proc track {x1 x2 y} { hwire metal2 [expr {min($x1, $x2) - 0.16}] [expr {max($x1, $x2) + 0.16}] $y 0.3 }

# A tap ring: outer box, width w, diffusion type and contact type; li and metal1 over it with contacts.
proc ring {diff cont x1 y1 x2 y2 w} {
    set c [expr {$w / 2.0}]
    foreach {a b cc d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                             $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $cc $d
    }
    set xa [expr {$x1 + $c}]; set xb [expr {$x2 - $c}]; set ya [expr {$y1 + $c}]; set yb [expr {$y2 - $c}]
    foreach {layer half} [list locali 0.185 metal1 0.185 $cont 0.085 viali 0.085] {
        foreach {a b cc d} [list $xa $ya $xb $ya  $xa $yb $xb $yb  $xa $ya $xa $yb  $xb $ya $xb $yb] {
            rect $layer [expr {$a - $half}] [expr {$b - $half}] [expr {$cc + $half}] [expr {$d + $half}]
        }
    }
}

# the GDS that make layout asks for, and the cell's bounding box for the log
proc write_gds {cell} {
    set out [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/$cell.gds"}]
    select top cell
    puts "LAYOUT_BBOX [box values]"
    file mkdir [file dirname $out]
    gds write $out
    puts "wrote $out"
}
