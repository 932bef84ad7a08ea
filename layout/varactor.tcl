# ==============================================================================
# varactor.tcl    Layout of the tank varactor pair
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (build/varactor.spice)
# ------------------------------------------------------------------------------
set varactor_size {
    m    {w 5 l 0.5 nf 72 dummies 2}
    c    {w 28 l 28}
    r    {l 2}
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# The p side (op, gp) is drawn on the left and mirrored about x0 for the n side
# (on, gn). Both nfets share one source/drain strap (vctrl) and sit in p rings
# tied to vss; the coupling capacitors stand above them.
proc build_varactor {} {
    global varactor_size
    cellname create varactor
    load varactor
    set size [dict create {*}$varactor_size]
    foreach key {m c r} {set $key [dict get $size $key]}

    set w  [dict get $m w]
    set l  [dict get $m l]
    set nf [dict get $m nf]
    set nd [dict get $m dummies]
    set p  [mos_pitch $l]
    set dg 0.6
    set half [expr {$nf * $p / 2.0 + $dg + $nd * $p + 0.9}]
    set ym 5.0
    set xa [expr {4.0 + $half}]
    set x0 [expr {$xa + $half + 0.75}]
    set cw [dict get $c w]
    set cl [dict get $c l]
    set yc [expr {$ym + 4.0 + 2.0 + ($cl + 0.4) / 2.0}]
    set yr 30.0
    set rl [dict get $r l]
    set ytop [expr {$yc + ($cl + 0.4) / 2.0 + 1.2}]

    foreach side {p n} {
        # mirror about x0 on the n side
        set s [expr {$side eq "p" ? 1 : -1}]
        set X [list apply {{x0 s x} {expr {$x0 + $s * ($x - $x0)}}} $x0 $s]
        set xd [{*}$X $xa]

        # devices and ring
        set g [mos m$side sky130_fd_pr__nfet_01v8 $xd $ym $w $l $nf]
        set rx1 [expr {$xd - $half}]
        set rx2 [expr {$xd + $half}]
        mos_dummies md$side sky130_fd_pr__nfet_01v8 $g $nd $dg $rx1 $rx2
        ring p $rx1 [expr {$ym - 4.0}] $rx2 [expr {$ym + 4.0}]

        # source/drain (vctrl) strap over both devices
        mos_sd_m2 $g 0 [expr {$ym - 2.2}] [expr {$ym + 2.2}] $rx1 $x0
        mos_sd_m2 $g 1 [expr {$ym - 2.2}] [expr {$ym + 2.2}] $x0 $rx2

        # gate (g) rows to a metal3 riser at the outer end
        set xg [{*}$X 2.5]
        if {$s > 0} {mos_gate_m2 $g [expr {$xg - 0.5}]} else {mos_gate_m2 $g {} [expr {$xg + 0.5}]}
        wire m3 1.0 $xg [expr {[dict get $g gbot] - 0.3}] $xg [expr {$yr - 4.0}]
        foreach gy [list [dict get $g gtop] [dict get $g gbot]] dir {1 -1} {
            set yv [expr {$gy + 0.145 * $dir}]
            vstack 2 3 [expr {$xg - 0.4}] [expr {$yv - 0.2}] [expr {$xg + 0.4}] [expr {$yv + 0.2}]
        }

        # coupling capacitor: top plate (g) to the riser in metal4, bottom
        # plate (op or on) out on an ear to metal5
        set orient [expr {$s > 0 ? "0" : "h"}]
        set cap [mim c$side $xd $yc $cw $cl 1 1 $orient]
        set tab [expr {$s > 0 ? "w" : "e"}]
        lassign [mim_tab $cap $tab [expr {abs([lindex [dict get $cap tops] 0 0] - $xg) - $cw / 2.0 + 0.2}] 1.0] tx ty
        vpoint 3 4 $xg $yc 0.6
        set ex [expr {$s > 0 ? [dict get $cap x1] : [dict get $cap x2]}]
        rect m3 $ex [expr {$yc + 6.0}] [{*}$X 8.0] [expr {$yc + 10.0}]
        vpoint 3 5 [{*}$X 10.0] [expr {$yc + 8.0}] 1.2

        # bias resistor: lower end (g) to the riser, upper end (vdd) to the
        # supply line above the capacitors
        set xres [{*}$X 6.0]
        dev r$side sky130_fd_pr__res_high_po_0p35 $xres $yr 0 [list l $rl guard 0]
        set pad [expr {$rl / 2.0 + 1.0}]
        vpoint 1 3 $xres [expr {$yr - $pad}] 0.6
        wire m3 1.0 $xg [expr {$yr - $pad}] $xres [expr {$yr - $pad}]
        wire m3 1.0 $xg [expr {$yr - 4.0}] $xg [expr {$yr - $pad}]
        vpoint 1 5 $xres [expr {$yr + $pad}] 1.2
        wire m5 1.6 $xres [expr {$yr + $pad}] $xres $ytop

        set ear_$side [list [{*}$X 10.0] [expr {$yc + 8.0}]]
        set ring_$side [list $rx1 $rx2]
    }
    wire m5 1.6 6.0 $ytop [expr {2 * $x0 - 6.0}] $ytop

    # rings joined in metal1 at the centre, vss below them
    rect m1 [expr {$x0 - 0.9}] [expr {$ym - 4.145}] [expr {$x0 + 0.9}] [expr {$ym - 3.855}]
    rect m1 [expr {$x0 - 0.5}] -2.0 [expr {$x0 + 0.5}] [expr {$ym - 4.0}]
    vpoint 1 5 $x0 -1.5 1.2
    # vctrl up from the shared strap
    vpoint 2 5 $x0 $ym 1.2

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    lassign $ear_p x y
    pin op    m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    lassign $ear_n x y
    pin on    m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pin vctrl m5 [expr {$x0 - 0.5}] [expr {$ym - 0.5}] [expr {$x0 + 0.5}] [expr {$ym + 0.5}]
    pin vdd   m5 [expr {$x0 - 0.5}] [expr {$ytop - 0.5}] [expr {$x0 + 0.5}] [expr {$ytop + 0.5}]
    pin vss   m5 [expr {$x0 - 0.5}] -2.0 [expr {$x0 + 0.5}] -1.0
}
