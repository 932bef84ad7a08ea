# ==============================================================================
# lib.tcl    Drawing helpers shared by the qcore layout scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Units and rectangles
# ------------------------------------------------------------------------------
# Every coordinate is in um; Magic's internal grid is 5 nm.
proc um {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------
# Levels: 0 li, 1 m1, 2 m2, 3 m3, 4 m4, 5 m5. The metal of each level is grown
# past the cut area by its enclosure rule.
set ::metal   {li m1 m2 m3 m4 m5}
set ::cut     {mcon via1 via2 via3 via4}
set ::grow    {0 0.06 0.05 0.05 0.01 0.12}

proc vstack {from to x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $::cut $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 0} continue
        set g [lindex $::grow $level]
        set gx $g; set gy $g
        # metal5 must be 1.6 um wide and 4 um2 in area
        if {$level == 5} {
            set gx [expr {max($g, (2.0 - ($x2 - $x1)) / 2.0)}]
            set gy [expr {max($g, (2.0 - ($y2 - $y1)) / 2.0)}]
        }
        rect [lindex $::metal $level] [expr {$x1 - $gx}] [expr {$y1 - $gy}] \
            [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
}

# a via stack centred on a point, square, at least as large as its cuts need
proc vpoint {from to x y {size 0}} {
    set s 0
    foreach level {0 1 2 3 4} need {0.17 0.26 0.5 0.5 1.18} {
        if {$level >= $from && $level < $to && $need > $s} {set s $need}
    }
    if {$size > $s} {set s $size}
    set h [expr {$s / 2.0}]
    vstack $from $to [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------
# dev NAME GENERATOR X Y ORIENT PARAMS: a kit device whose own origin (its
# centre) lands on X Y. ORIENT is a getcell orientation (0, v, h, 180, 90 ...).
proc dev {name generator x y orient params} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    place $name $def $x $y $orient
    return $def
}

# a kit device drawn without the generator's size check (resistors shorter
# than the check allows)
proc devraw {name generator x y orient params} {
    set def [magic::gencell_makecell sky130::$generator {*}$params]
    place $name $def $x $y $orient
    return $def
}

proc place {name def x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2 {class inout}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    port class $class
    select clear
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
# ring p|n X1 Y1 X2 Y2: a tap ring 0.17 um wide whose centre line is the given
# box, with local interconnect and metal1 all round. An n ring sits in nwell
# that covers the whole box.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    set h 0.085
    # tap and local interconnect
    foreach {a b c d} [list \
        $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect li    [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    }
    # contacts, with metal1 over them, stopped short of the corners
    set e 0.5
    foreach {a b c d} [list \
        [expr {$x1 + $e}] $y1 [expr {$x2 - $e}] $y1 \
        [expr {$x1 + $e}] $y2 [expr {$x2 - $e}] $y2 \
        $x1 [expr {$y1 + $e}] $x1 [expr {$y2 - $e}] \
        $x2 [expr {$y1 + $e}] $x2 [expr {$y2 - $e}]] {
        rect $cont [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect mcon  [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    }
    set m 0.145
    foreach {a b c d} [list \
        $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - $m}] [expr {$b - $m}] [expr {$c + $m}] [expr {$d + $m}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.27}] [expr {$y1 - 0.27}] [expr {$x2 + 0.27}] [expr {$y2 + 0.27}]
    }
}

# ------------------------------------------------------------------------------
# Multi-finger MOS
# ------------------------------------------------------------------------------
# Finger pitch and gate contact offset of the kit generator.
proc mos_pitch {l} {
    set p [expr {$l + 0.29}]
    if {$p < 0.48} {set p 0.48}
    return $p
}

proc mos_gate_offset {generator} {
    if {[string match *pfet* $generator]} {return 0.32}
    return 0.275
}

# mos NAME GENERATOR X Y W L NF: a device centred on X Y with both gate
# contact rows strapped in metal1 and metal2. Returns a dict of its geometry:
# stripes (x of each source/drain stripe), top, bottom (y of the stripes'
# ends), gtop, gbot (y of the gate strap centres), x1, x2 (gate strap ends).
proc mos {name generator x y w l nf {guard 0}} {
    dev $name $generator $x $y 0 [list w $w l $l nf $nf guard $guard]
    set p [mos_pitch $l]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $p}]
    }
    set off [mos_gate_offset $generator]
    set gtop [expr {$y + $w / 2.0 + $off}]
    set gbot [expr {$y - $w / 2.0 - $off}]
    set gx1 [expr {[lindex $stripes 0] + $p / 2.0 - 0.15}]
    set gx2 [expr {[lindex $stripes end] - $p / 2.0 + 0.15}]
    if {$gx2 - $gx1 < 0.3} {set gx1 [expr {$x - 0.15}]; set gx2 [expr {$x + 0.15}]}
    foreach gy [list $gtop $gbot] {
        rect m1 $gx1 [expr {$gy - 0.13}] $gx2 [expr {$gy + 0.13}]
    }
    return [dict create stripes $stripes top [expr {$y + $w / 2.0}] \
        bottom [expr {$y - $w / 2.0}] gtop $gtop gbot $gbot x1 $gx1 x2 $gx2 \
        pitch $p x $x y $y w $w l $l nf $nf]
}

# gate straps of a mos in metal2 over the metal1 ones, with via1 along them;
# the straps reach from X1 to X2 (default: the gate strap ends)
proc mos_gate_m2 {g {x1 {}} {x2 {}} {which {top bot}}} {
    set gx1 [dict get $g x1]; set gx2 [dict get $g x2]
    if {$x1 eq {}} {set x1 $gx1}
    if {$x2 eq {}} {set x2 $gx2}
    foreach side $which {
        set gy [dict get $g [expr {$side eq "top" ? "gtop" : "gbot"}]]
        set dir [expr {$side eq "top" ? 1 : -1}]
        rect m2 $x1 [expr {$gy - 0.13 * $dir}] $x2 [expr {$gy + 0.42 * $dir}]
        set span [expr {$gx2 - $gx1 - 0.36}]
        set n [expr {int($span / 0.5)}]
        if {$n < 1} {set n 1}
        set step [expr {$span / $n}]
        for {set i 0} {$i <= $n} {incr i} {
            set vx [expr {round(($gx1 + 0.05 + $i * $step) * 200.0) / 200.0}]
            rect via1 $vx [expr {$gy - 0.13}] [expr {$vx + 0.26}] [expr {$gy + 0.13}]
        }
    }
}

# via1 on a source/drain stripe between Y1 and Y2
proc stripe_via {sx y1 y2} {
    rect m1 [expr {$sx - 0.13}] [expr {$y1 - 0.03}] [expr {$sx + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
}

# source/drain straps in metal2 over the device: the stripes of each parity
# (0 even, 1 odd) get via1 to a strap between the given heights, which runs
# from X1 to X2
proc mos_sd_m2 {g parity y1 y2 x1 x2} {
    set x1 [expr {min($x1, [lindex [dict get $g stripes] 0] - 0.2)}]
    set x2 [expr {max($x2, [lindex [dict get $g stripes] end] + 0.2)}]
    set i 0
    foreach sx [dict get $g stripes] {
        if {$i % 2 == $parity} {
            stripe_via $sx $y1 $y2
        }
        incr i
    }
    rect m2 $x1 $y1 $x2 $y2
}

# dummy fingers at the ends of a mos: NDUM fingers on each side, gate, source
# and drain shorted in metal1 and carried out to X of the rail (the ring's
# side) at both gate strap heights
proc mos_dummies {name generator g ndum gap railx1 railx2} {
    set p [dict get $g pitch]
    set w [dict get $g w]
    set l [dict get $g l]
    set y [dict get $g y]
    set s0 [lindex [dict get $g stripes] 0]
    set s1 [lindex [dict get $g stripes] end]
    set span [expr {$ndum * $p}]
    set xl [expr {$s0 - $gap - $span / 2.0}]
    set xr [expr {$s1 + $gap + $span / 2.0}]
    mos ${name}_l $generator $xl $y $w $l $ndum
    mos ${name}_r $generator $xr $y $w $l $ndum
    set off [mos_gate_offset $generator]
    foreach {xc rail} [list $xl $railx1 $xr $railx2] {
        set a [expr {$xc - $span / 2.0 - 0.115}]
        set b [expr {$xc + $span / 2.0 + 0.115}]
        if {$rail < $a} {set a $rail} else {set b $rail}
        # stripes shorted over their whole length
        rect m1 [expr {$xc - $span / 2.0 - 0.115}] [expr {$y - $w / 2.0}] \
            [expr {$xc + $span / 2.0 + 0.115}] [expr {$y + $w / 2.0}]
        foreach gy [list [expr {$y + $w / 2.0 + $off}] [expr {$y - $w / 2.0 - $off}]] {
            rect m1 $a [expr {$gy - 0.13}] $b [expr {$gy + 0.13}]
        }
        rect m1 [expr {$xc - $span / 2.0 - 0.115}] [expr {$y - $w / 2.0 - $off}] \
            [expr {$xc + $span / 2.0 + 0.115}] [expr {$y + $w / 2.0 + $off}]
    }
    return [list $xl $xr]
}

# ------------------------------------------------------------------------------
# Wires and MIM capacitors
# ------------------------------------------------------------------------------
# a straight wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# mim NAME X Y W L NX NY: a cap_mim_m3_1 array whose metal3 plates are centred
# on X Y. Returns the centres of the units' top plates (a list of x y) and the
# plate outline. NX > 1 units in a row get their bottom plates joined in
# metal3.
proc mim {name x y w l {nx 1} {ny 1} {orient 0}} {
    dev $name sky130_fd_pr__cap_mim_m3_1 $x $y $orient [list w $w l $l nx $nx ny $ny]
    set sign [expr {$orient eq "h" ? -1 : 1}]
    set px [expr {$w + 3.06}]
    set py [expr {$l + 1.6}]
    set tops {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$x + ($i - ($nx - 1) / 2.0) * $px}]
            set cy [expr {$y + ($j - ($ny - 1) / 2.0) * $py}]
            lappend tops [list [expr {$cx - 0.73 * $sign}] $cy]
        }
    }
    set x1 [expr {$x - ($nx - 1) / 2.0 * $px - ($w + 1.86) / 2.0}]
    set x2 [expr {$x + ($nx - 1) / 2.0 * $px + ($w + 1.86) / 2.0}]
    set y1 [expr {$y - ($ny - 1) / 2.0 * $py - ($l + 0.4) / 2.0}]
    set y2 [expr {$y + ($ny - 1) / 2.0 * $py + ($l + 0.4) / 2.0}]
    # joined bottom plates
    if {$nx > 1 || $ny > 1} {
        rect m3 $x1 $y1 $x2 $y2
    }
    return [dict create tops $tops x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        strip [expr {($w / 2.0 + 0.67) * $sign}] hw [expr {$w / 2.0 - 0.2}] \
        hl [expr {$l / 2.0 - 0.2}]]
}

# tab NAME DICT SIDE LENGTH WIDTH: metal4 from the top plate of a single MIM
# outward on one side (n, s, w), starting inside the plate's own metal4 rim.
# Returns the x y of the tab's far end.
proc mim_tab {m side length width} {
    lassign [lindex [dict get $m tops] 0] cx cy
    set hw [dict get $m hw]
    set hl [dict get $m hl]
    set h [expr {$width / 2.0}]
    switch $side {
        n {set e [expr {$cy + $hl + $length}]
           rect m4 [expr {$cx - $h}] [expr {$cy + $hl}] [expr {$cx + $h}] $e
           return [list $cx $e]}
        s {set e [expr {$cy - $hl - $length}]
           rect m4 [expr {$cx - $h}] $e [expr {$cx + $h}] [expr {$cy - $hl}]
           return [list $cx $e]}
        w {set e [expr {$cx - $hw - $length}]
           rect m4 $e [expr {$cy - $h}] [expr {$cx - $hw}] [expr {$cy + $h}]
           return [list $e $cy]}
        e {set e [expr {$cx + $hw + $length}]
           rect m4 [expr {$cx + $hw}] [expr {$cy - $h}] $e [expr {$cy + $h}]
           return [list $e $cy]}
    }
}

# ------------------------------------------------------------------------------
# Small devices in their own guard rings
# ------------------------------------------------------------------------------
# gmos NAME GENERATOR X Y W L SIDE ?NF?: a device with the generator's guard
# ring, metal1 on the ring's SIDE (t or b), gate contacts strapped in metal1.
# W is per finger. Returns its geometry: stripes, s, d (x of the first two
# stripes), gt, gb (y of the gate pads), ring (x1 y1 x2 y2 of the ring's
# centre line).
proc gmos {name generator x y w l side {nf 1}} {
    set via [expr {$side eq "t" ? "viagt" : "viagb"}]
    set def [dev $name $generator $x $y 0 [list w $w l $l nf $nf guard 1 $via 100]]
    lassign [cellname list property $def FIXED_BBOX] a b c d
    set p [mos_pitch $l]
    set off [mos_gate_offset $generator]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $p}]
    }
    set gt [expr {$y + $w / 2.0 + $off}]
    set gb [expr {$y - $w / 2.0 - $off}]
    if {$nf > 1} {
        set gx1 [expr {[lindex $stripes 0] + $p / 2.0 - 0.15}]
        set gx2 [expr {[lindex $stripes end] - $p / 2.0 + 0.15}]
        foreach gy [list $gt $gb] {
            rect m1 $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]
        }
    }
    return [dict create stripes $stripes s [lindex $stripes 0] d [lindex $stripes 1] \
        x $x y $y w $w nf $nf pitch $p gt $gt gb $gb \
        ring [list [expr {$x + $a / 200.0}] [expr {$y + $b / 200.0}] \
                   [expr {$x + $c / 200.0}] [expr {$y + $d / 200.0}]]]
}

# a stripe of a small device tied in metal2 to a rail at height RY
proc tie {g which ry} {
    set sx [dict get $g $which]
    set y [dict get $g y]
    set h [expr {min(0.2, [dict get $g w] / 2.0 - 0.08)}]
    stripe_via $sx [expr {$y - $h}] [expr {$y + $h}]
    set e [expr {$ry > $y ? -($h + 0.05) : ($h + 0.05)}]
    rect m2 [expr {$sx - 0.13}] [expr {$y + $e}] [expr {$sx + 0.13}] $ry
    vpoint 1 2 $sx $ry 0.3
}

# a ring's metal1 side (top or bottom) down or up to a rail at height RY
proc ring_tie {g side ry} {
    lassign [dict get $g ring] x1 y1 x2 y2
    set y [expr {$side eq "t" ? $y2 : $y1}]
    set x [dict get $g x]
    vpoint 1 2 $x $y 0.3
    # merged with the source tie, which runs beside it on the same rail
    rect m2 [expr {$x - 0.525}] [expr {min($y, $ry) - 0.3}] [expr {$x + 0.25}] [expr {max($y, $ry) + 0.3}]
}

# inv NAME X YP YN WP LP WN LN VDDY VSSY ?NFP? ?NFN?: an inverter, pfet
# centred at X YP above an nfet at X YN (W per finger), sources (even stripes)
# and rings on metal2 rails at VDDY and VSSY. Returns in (x y of a metal3 pad
# on the gates) and out (x y of a metal3 pad on the drains).
proc inv {name x yp yn wp lp wn ln vddy vssy {nfp 1} {nfn 1}} {
    set gp [gmos ${name}p sky130_fd_pr__pfet_01v8 $x $yp $wp $lp t $nfp]
    set gn [gmos ${name}n sky130_fd_pr__nfet_01v8 $x $yn $wn $ln b $nfn]
    set ym [expr {([lindex [dict get $gp ring] 1] + [lindex [dict get $gn ring] 3]) / 2.0}]
    set xo [expr {max([lindex [dict get $gp stripes] end], [lindex [dict get $gn stripes] end]) + 0.8}]
    foreach g [list $gp $gn] ry [list $vddy $vssy] side {t b} dir {-1 1} {
        ring_tie $g $side $ry
        # several fingers: the first source tie and the ring tie merged, to
        # avoid a metal2 notch between them
        if {[dict get $g nf] > 1} {
            lassign [dict get $g ring] rx1 ry1 rx2 ry2
            set yr [expr {$side eq "t" ? $ry2 : $ry1}]
            rect m2 [expr {[lindex [dict get $g stripes] 0] - 0.13}] [expr {min($yr, $ry) - 0.3}] \
                [expr {[dict get $g x] - 0.5}] [expr {max($yr, $ry) + 0.3}]
        }
        set i 0
        foreach sx [dict get $g stripes] {
            if {$i % 2 == 0} {
                dict set g s $sx
                tie $g s $ry
            } else {
                # drains: metal2 out of the ring towards the other device
                set h [expr {min(0.2, [dict get $g w] / 2.0 - 0.08)}]
                set yd [expr {[dict get $g y]}]
                stripe_via $sx [expr {$yd - $h}] [expr {$yd + $h}]
                rect m2 [expr {$sx - 0.13}] [expr {$yd - $dir * ($h + 0.05)}] [expr {$sx + 0.13}] [expr {$ym + $dir * 0.6}]
                rect m2 [expr {$sx - 0.13}] [expr {$ym + $dir * 0.6 - 0.13}] $xo [expr {$ym + $dir * 0.6 + 0.13}]
            }
            incr i
        }
    }
    rect m2 [expr {$xo - 0.13}] [expr {$ym - 0.73}] [expr {$xo + 0.13}] [expr {$ym + 0.73}]
    # drains of unequal finger counts sit off line: one block of metal2
    # between the rings avoids notches
    set xd [expr {min([lindex [dict get $gp stripes] 1], [lindex [dict get $gn stripes] 1]) - 0.13}]
    rect m2 $xd [expr {$ym - 0.73}] $xo [expr {$ym + 0.73}]
    vpoint 2 3 [expr {$xo + 0.2}] $ym 0.5
    # gates joined in metal1 between the rings
    rect m1 [expr {$x - 0.115}] [expr {[dict get $gn gt] - 0.1}] [expr {$x + 0.115}] [expr {[dict get $gp gb] + 0.1}]
    set xi [expr {[lindex [dict get $gp stripes] 0] - 0.9}]
    rect m1 [expr {$xi - 0.2}] [expr {$ym - 0.13}] [expr {$x + 0.115}] [expr {$ym + 0.13}]
    vpoint 1 3 $xi $ym 0.5
    return [dict create in [list $xi $ym] out [list [expr {$xo + 0.2}] $ym] \
        pring [dict get $gp ring] nring [dict get $gn ring]]
}

# ------------------------------------------------------------------------------
# Device rows with a routing channel above
# ------------------------------------------------------------------------------
# Every device sits in its own ring whose top edge is at height TOP. Each
# terminal comes up in metal4 from a pad inside the ring: even stripes (a)
# left of the device, odd stripes (b) and the gate (g) right of it, the ring
# (r) from its upper left corner. The channel above carries one metal3 track
# per net. Returns the ring's right end and the columns (net x y).
proc rowdev {name generator xl top w l nf even odd gate} {
    set pmos [string match *pfet* $generator]
    set off  [mos_gate_offset $generator]
    set p    [mos_pitch $l]
    set hh   [expr {$w / 2.0 + $off + 0.95}]
    set yd   [expr {$top - $hh}]
    set xa   [expr {$xl + 1.0}]
    set x    [expr {$xa + 0.9 + $nf * $p / 2.0}]
    set g    [mos $name $generator $x $yd $w $l $nf]
    set stripes [dict get $g stripes]
    set xb   [expr {[lindex $stripes end] + 0.9}]
    set xg   [expr {$xb + 0.9}]
    set xr   [expr {$xg + 1.0}]
    ring [expr {$pmos ? "n" : "p"}] $xl [expr {$yd - $hh}] $xr $top

    # source and drain straps: halves of the device, or one band for a
    # single finger
    if {$nf == 1} {
        set h [expr {min(0.3, $w / 2.0 - 0.05)}]
        set band0 [list [expr {$yd - $h}] [expr {$yd + $h}]]
        set band1 $band0
    } else {
        set band0 [list [expr {$yd + 0.15}] [expr {$yd + $w / 2.0 - 0.1}]]
        set band1 [list [expr {$yd - $w / 2.0 + 0.1}] [expr {$yd - 0.15}]]
    }
    set i 0
    foreach sx $stripes {
        stripe_via $sx {*}[lindex [list $band0 $band1] [expr {$i % 2}]]
        incr i
    }
    set last0 [lindex $stripes [expr {$nf % 2 == 0 ? $nf : $nf - 1}]]
    set first1 [lindex $stripes 1]
    lassign $band0 a b
    rect m2 [expr {$xa - 0.3}] [expr {$a - 0.06}] [expr {($nf == 1 ? [lindex $stripes 0] : $last0) + 0.13}] [expr {$b + 0.06}]
    set ya [expr {($a + $b) / 2.0}]
    lassign $band1 a b
    rect m2 [expr {($nf == 1 ? [lindex $stripes 1] : $first1) - 0.13}] [expr {$a - 0.06}] [expr {$xb + 0.3}] [expr {$b + 0.06}]
    set yb [expr {($a + $b) / 2.0}]
    vpoint 2 4 $xa $ya 0.5
    vpoint 2 4 $xb $yb 0.5

    # both gate rows out to a metal1 column
    foreach row {gtop gbot} {
        set gy [dict get $g $row]
        rect m1 [dict get $g x1] [expr {$gy - 0.13}] [expr {$xg + 0.13}] [expr {$gy + 0.13}]
    }
    rect m1 [expr {$xg - 0.13}] [expr {[dict get $g gbot] - 0.13}] \
        [expr {$xg + 0.13}] [expr {[dict get $g gtop] + 0.13}]
    set yg [expr {[dict get $g gtop] + 0.25}]
    vpoint 1 4 $xg $yg 0.5
    vpoint 1 4 $xl $top 0.5

    set rail [expr {$pmos ? "vdd" : "vss"}]
    return [dict create x2 $xr cols [list [list $even $xa $ya] [list $odd $xb $yb] \
        [list $gate $xg $yg] [list $rail $xl $top]]]
}

# a high-resistance poly resistor standing in the row, upper end at TOP
proc rowres {name xl top l upper lower} {
    set pad [expr {$l / 2.0 + 1.0}]
    set x [expr {$xl + 0.5}]
    set y [expr {$top - $pad}]
    dev $name sky130_fd_pr__res_high_po_0p35 $x $y 0 [list l $l guard 0]
    set ybot [expr {$y - $pad}]
    vpoint 1 4 $x $top 0.5
    rect m1 [expr {$x - 0.15}] [expr {$ybot - 0.15}] [expr {$x + 1.0}] [expr {$ybot + 0.15}]
    vpoint 1 4 [expr {$x + 1.0}] $ybot 0.5
    return [dict create x2 [expr {$x + 1.5}] cols [list [list $upper $x $top] \
        [list $lower [expr {$x + 1.0}] $ybot]]]
}

# channel COLS Y0 PITCH NETS ?REACH?: metal4 columns up to one metal3 track
# per net (NETS bottom to top); REACH gives a net's track an x it must reach.
# Returns the height of each net's track.
proc channel {cols y0 pitch nets {reach {}}} {
    set ys [dict create]
    set i 0
    foreach net $nets {
        dict set ys $net [expr {$y0 + $i * $pitch}]
        incr i
    }
    set span [dict create]
    foreach c $cols {
        lassign $c net x y
        set yt [dict get $ys $net]
        wire m4 0.5 $x $y $x $yt
        vpoint 3 4 $x $yt 0.5
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net xs} $reach {
        lassign [dict get $span $net] a b
        foreach x $xs {
            set a [expr {min($a, $x)}]
            set b [expr {max($b, $x)}]
        }
        dict set span $net [list $a $b]
    }
    dict for {net ab} $span {
        lassign $ab a b
        set yt [dict get $ys $net]
        wire m3 0.6 $a $yt $b $yt
    }
    return $ys
}
