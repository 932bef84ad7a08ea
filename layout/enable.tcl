# ==============================================================================
# enable.tcl    Layout of the enable buffer, footers and supply decoupling
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (build/enable.spice)
# ------------------------------------------------------------------------------
# w is per finger. Each row entry: generator, w, l, nf, even, odd and gate net.
set enable_row {
    mfq  nfet 5    0.15 32  vss   footq ena
    mp1  pfet 2    0.15 1   vdd   enb   en
    mn1  nfet 1    0.15 1   vss   enb   en
    mp2  pfet 3    0.15 4   vdd   ena   enb
    mn2  nfet 3    0.15 2   vss   ena   enb
    mfi  nfet 5    0.15 32  vss   footi ena
}
# Cdec is one device of m = 80 in the netlist, drawn as a 10 x 8 array
set enable_dec {w 25 l 25 nx 10 ny 8}
# left end of the port tracks, set by the level above
set enable_left 0.5

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# The row of devices and its channel sit centred over the decoupling array.
# The array's joined bottom plates (vss) rise on a metal3 ear at the left end
# onto the lowest track; its top plates (vdd) rise in metal5 at the right.
proc build_enable {} {
    global enable_row enable_dec
    cellname create enable
    load enable
    set top  0.0
    set gap  2.0
    set nets {vss en enb ena footi footq vdd}
    set y0   [expr {$top + 1.5}]
    set pitch 1.4

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    set x 0.0
    set cols {}
    set bottom 0.0
    set ::enable_io [dict create]
    foreach {name kind w l nf even odd gate} $enable_row {
        set r [rowdev $name sky130_fd_pr__${kind}_01v8 $x $top $w $l $nf $even $odd $gate]
        lappend cols {*}[dict get $r cols]
        if {$odd in {footi footq}} {
            dict set ::enable_io $odd [lrange [lindex [dict get $r cols] 1] 1 2]
        }
        set x [expr {[dict get $r x2] + $gap}]
        set bottom [expr {min($bottom, $top - $w - 2.0 * (0.32 + 0.95))}]
    }
    set xrow [expr {($x - $gap) / 2.0}]

    # --------------------------------------------------------------------------
    # Decoupling array
    # --------------------------------------------------------------------------
    foreach key {w l nx ny} {set $key [dict get $enable_dec $key]}
    set py [expr {$l + 1.6}]
    set ya [expr {$bottom - 3.0 - ($ny - 1) / 2.0 * $py - ($l + 0.4) / 2.0}]
    set dec [mim cdec $xrow $ya $w $l $nx $ny]
    set x1 [dict get $dec x1]
    set y2 [dict get $dec y2]
    set yvss $y0
    set yvdd [expr {$y0 + ([llength $nets] - 1) * $pitch}]
    # vss ear
    set xe [expr {$x1 + 1.0}]
    rect m3 [expr {$xe - 1.0}] [expr {$y2 - 1.0}] [expr {$xe + 1.0}] [expr {$yvss + 0.3}]
    # The generator joins the top plates of a column only: each column's top
    # unit gets a metal4 tab north to a metal5 bus, which rises at the right
    # end to the vdd track.
    set hl [dict get $dec hl]
    set yb [expr {$y2 + 2.0}]
    set tops [lrange [dict get $dec tops] [expr {($ny - 1) * $nx}] end]
    foreach t $tops {
        lassign $t tx ty
        rect m4 [expr {$tx - 0.5}] [expr {$ty + $hl}] [expr {$tx + 0.5}] $yb
        vpoint 4 5 $tx $yb 1.2
    }
    set xv [lindex $tops end 0]
    wire m5 1.6 [lindex $tops 0 0] $yb $xv $yb
    wire m5 1.6 $xv $yb $xv $yvdd
    vpoint 3 5 $xv $yvdd 1.2

    # --------------------------------------------------------------------------
    # Channel and ports
    # --------------------------------------------------------------------------
    # en, ena and the supplies also run out to the left end, where the level
    # above picks them up
    set xp 0.5
    set xl [expr {min($xp, $::enable_left)}]
    set reach [dict create vss [list $xe $xp $xl] en [list $xp $xl] ena [list $xp $xl] \
        footi $xp footq $xp vdd [list $xp $xv $xl]]
    set ytrack [channel $cols $y0 $pitch $nets $reach]
    foreach net {en ena vdd vss} {
        dict set ::enable_io $net [list $xl [dict get $ytrack $net]]
    }
    dict for {net xy} $::enable_io {
        if {$net in {footi footq}} {
            dict set ::enable_io $net [list [lindex $xy 0] [dict get $ytrack $net]]
        }
    }
    foreach net {en ena footi footq vdd vss} {
        set y [dict get $ytrack $net]
        pin $net m3 $xp [expr {$y - 0.3}] [expr {$xp + 0.6}] [expr {$y + 0.3}]
    }
}
