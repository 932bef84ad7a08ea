# ==============================================================================
# capbank.tcl    Layout of the 2-bit switched capacitor array
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (build/capbank.spice)
# ------------------------------------------------------------------------------
# One slice per bit: the switch (w per finger), the two array capacitors, the
# two bias resistors and the two inverters driving the switch gate.
set capbank_size {
    0 {sw {w 8 l 0.15 nf 13}     c {w 13.35 l 13.35} r {l 5}
       inv1 {wp 4 lp 0.5 nfp 2 wn 2 ln 0.5} inv2 {wp 4 lp 0.5 nfp 1 wn 2 ln 0.5}
       clamp {w 4 l 0.15 nf 4}}
    1 {sw {w 7.705 l 0.15 nf 27} c {w 18.95 l 18.95} r {l 2.5}
       inv1 {wp 4 lp 0.5 nfp 2 wn 2 ln 0.5} inv2 {wp 4 lp 0.5 nfp 1 wn 2 ln 0.5}
       clamp {w 4 l 0.15 nf 4}}
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Each slice is symmetric about its own centre: the p-side capacitor (op) on
# the left, the n side (on) mirrored on the right, the switch and its two
# clamps between their bottom plates, and the inverters and resistors below.
# The op and on ports are metal5 pads above the capacitors.
proc build_capbank {} {
    global capbank_size
    cellname create capbank
    load capbank
    set vddy 2.0
    set vssy -12.0
    set x0 0.0
    set tops {}
    foreach bit {0 1} {
        set sz [dict get $capbank_size $bit]
        set sw [dict get $sz sw]
        set c  [dict get $sz c]
        set r  [dict get $sz r]
        set i1 [dict get $sz inv1]
        set i2 [dict get $sz inv2]
        set plate [expr {[dict get $c w] + 1.86}]
        set dx [expr {$plate / 2.0 + 3.2}]
        set x0 [expr {$x0 + $dx + $plate / 2.0 + 2.0}]

        # ----------------------------------------------------------------------
        # Switch in a p ring
        # ----------------------------------------------------------------------
        set w [dict get $sw w]
        set ysw [expr {$vddy + 3.0 + $w / 2.0 + 1.2}]
        set g [mos sw$bit sky130_fd_pr__nfet_01v8 $x0 $ysw $w [dict get $sw l] [dict get $sw nf]]
        set clamp [dict get $sz clamp]
        set clampspan [expr {[dict get $clamp nf] * [mos_pitch [dict get $clamp l]]}]
        set xclamp [expr {[dict get $sw nf] * [dict get $g pitch] / 2.0 + 1.0 + $clampspan / 2.0}]
        set half [expr {$xclamp + $clampspan / 2.0 + 1.0}]
        set ry [expr {$w / 2.0 + 1.2}]
        ring p [expr {$x0 - $half}] [expr {$ysw - $ry}] [expr {$x0 + $half}] [expr {$ysw + $ry}]
        # ring to vss: its lower left corner down in metal4 past the inverters
        set xv [expr {$x0 - $half}]
        vpoint 1 4 $xv [expr {$ysw - $ry}] 0.5
        wire m4 0.8 $xv [expr {$ysw - $ry}] $xv $vssy
        vpoint 2 4 $xv $vssy 0.5

        # switch node p (even stripes) left, n (odd stripes) right
        # straps under 3 um, so the wide-metal spacing stays out
        set sh [expr {min(2.9, $w / 2.0 - 0.55)}]
        mos_sd_m2 $g 0 [expr {$ysw - 0.45 - $sh}] [expr {$ysw - 0.45}] [expr {$x0 - $dx}] $x0
        mos_sd_m2 $g 1 [expr {$ysw + 0.45}] [expr {$ysw + 0.45 + $sh}] $x0 [expr {$x0 + $dx}]
        set ysp [expr {$ysw - 0.45 - $sh / 2.0}]
        set ysn [expr {$ysw + 0.45 + $sh / 2.0}]

        # gate rows to a metal3 riser on the right of the ring
        set xg [expr {$x0 + $half + 1.2}]
        mos_gate_m2 $g {} [expr {$xg + 0.4}]
        foreach gy [list [dict get $g gtop] [dict get $g gbot]] dir {1 -1} {
            set yv [expr {$gy + 0.145 * $dir}]
            vstack 2 3 [expr {$xg - 0.4}] [expr {$yv - 0.2}] [expr {$xg + 0.4}] [expr {$yv + 0.2}]
        }

        # clamps beside the switch in its ring: drains under the switch node
        # straps, sources to the ring, gates down to a metal3 b line
        set yline [expr {$vddy + 1.5}]
        # The MSB switch centre is off the 5 nm grid, so the clamps take a
        # rounded centre to keep their vias on grid.
        set yclamp [expr {round($ysw * 100.0) / 100.0}]
        foreach side {p n} sign {-1 1} row {gtop gbot} {
            set xc [expr {$x0 + $sign * $xclamp}]
            set gclamp [mos cl${bit}$side sky130_fd_pr__nfet_01v8 $xc $yclamp \
                [dict get $clamp w] [dict get $clamp l] [dict get $clamp nf]]
            set ylo [expr {$yclamp + $sign * 0.45}]
            set yhi [expr {$yclamp + $sign * 1.6}]
            set i 0
            foreach sx [dict get $gclamp stripes] {
                if {$i % 2 == 1} {stripe_via $sx [expr {min($ylo, $yhi)}] [expr {max($ylo, $yhi)}]}
                incr i
            }
            set xring [expr {$x0 + $sign * $half}]
            if {$sign < 0} {
                mos_sd_m2 $gclamp 0 [expr {$yclamp + 0.45}] [expr {$yclamp + 1.6}] $xring $xc
                vpoint 1 2 $xring [expr {$yclamp + 1.0}] 0.3
            } else {
                mos_sd_m2 $gclamp 0 [expr {$yclamp - 1.6}] [expr {$yclamp - 0.45}] $xc $xring
                vpoint 1 2 $xring [expr {$yclamp - 1.0}] 0.3
            }
            # both gate rows joined by a metal1 column on the ring side
            set xcol [expr {$sign < 0 ? [lindex [dict get $gclamp stripes] 0] - 0.45 : [lindex [dict get $gclamp stripes] end] + 0.45}]
            rect m1 [expr {$xcol - 0.13}] [expr {[dict get $gclamp gbot] - 0.13}] [expr {$xcol + 0.13}] [expr {[dict get $gclamp gtop] + 0.13}]
            foreach rowname {gtop gbot} {
                set ex [expr {$sign < 0 ? [dict get $gclamp x1] : [dict get $gclamp x2]}]
                rect m1 $xcol [expr {[dict get $gclamp $rowname] - 0.13}] $ex [expr {[dict get $gclamp $rowname] + 0.13}]
            }
            # the via sits off the gate row, clear of the stripes' metal1
            set gy [expr {[dict get $gclamp $row] - $sign * 0.3}]
            vpoint 1 3 $xc $gy 0.5
            wire m3 0.5 $xc $gy $xc $yline
        }

        # ----------------------------------------------------------------------
        # Capacitors: bottom plates on ears down to the switch nodes, top
        # plates up to metal5
        # ----------------------------------------------------------------------
        set yc [expr {$ysw + $ry + 2.5 + ([dict get $c l] + 0.4) / 2.0}]
        set cp [mim c${bit}p [expr {$x0 - $dx}] $yc [dict get $c w] [dict get $c l] 1 1 0]
        set cn [mim c${bit}n [expr {$x0 + $dx}] $yc [dict get $c w] [dict get $c l] 1 1 h]
        foreach cap [list $cp $cn] xe [list [expr {$x0 - $dx}] [expr {$x0 + $dx}]] ye [list $ysp $ysn] {
            rect m3 [expr {$xe - 0.8}] [expr {$ye - 0.5}] [expr {$xe + 0.8}] [dict get $cap y1]
            vpoint 2 3 $xe $ye 0.6
            lassign [mim_tab $cap n 2.0 1.0] tx ty
            lappend tops [list $tx $ty]
        }
        set ytop [expr {[dict get $cp y2] + 2.0}]

        # ----------------------------------------------------------------------
        # Inverters below the switch, resistors beside them
        # ----------------------------------------------------------------------
        set yp -1.5
        set yn -8.0
        set v1 [inv i${bit}a [expr {$x0 - 1.8}] $yp $yn [dict get $i1 wp] [dict get $i1 lp] \
            [dict get $i1 wn] [dict get $i1 ln] $vddy $vssy [dict get $i1 nfp]]
        set v2 [inv i${bit}b [expr {$x0 + 2.9}] $yp $yn [dict get $i2 wp] [dict get $i2 lp] \
            [dict get $i2 wn] [dict get $i2 ln] $vddy $vssy [dict get $i2 nfp]]
        # bb: first inverter's output to the second's input and the resistors
        lassign [dict get $v1 out] ax ay
        lassign [dict get $v2 in] bx by
        wire m3 0.5 $ax $ay $bx $ay
        # g: second inverter's output up the riser
        lassign [dict get $v2 out] gx gy
        wire m3 0.5 $gx $gy $xg $gy
        wire m3 0.8 $xg $gy $xg [expr {[dict get $g gtop] + 0.3}]
        # input pin pad, with the clamp gate line
        lassign [dict get $v1 in] ix iy
        wire m3 0.5 [expr {$x0 - $xclamp}] $yline [expr {$x0 + $xclamp}] $yline
        wire m3 0.5 $ix $iy $ix $yline
        set in_$bit [list $ix $iy]

        # resistors: upper ends (switch nodes) on the ears, lower ends (bb)
        set rl [dict get $r l]
        set pad [expr {$rl / 2.0 + 1.0}]
        set yr [expr {$vddy - 1.5 + $pad}]
        foreach side {p n} xe [list [expr {$x0 - $dx}] [expr {$x0 + $dx}]] ye [list $ysp $ysn] {
            set xr [expr {$xe + ($side eq "p" ? -1.5 : 1.5)}]
            dev r${bit}$side sky130_fd_pr__res_high_po_0p35 $xr $yr 0 [list l $rl guard 0]
            vpoint 1 3 $xr [expr {$yr + $pad}] 0.5
            wire m3 0.8 $xr [expr {$yr + $pad}] $xr $ye
            wire m3 0.8 $xr $ye $xe $ye
            vpoint 1 3 $xr [expr {$yr - $pad}] 0.5
            wire m3 0.6 $xr [expr {$yr - $pad}] $xr [expr {$vssy - 1.5}]
        }
        set yb [expr {$vssy - 1.5}]
        wire m3 0.6 [expr {$x0 - $dx - 1.5}] $yb [expr {$x0 + $dx + 1.5}] $yb
        wire m3 0.5 $ax $ay $ax $yb

        set x0 [expr {$x0 + $dx + $plate / 2.0 + 2.0}]
    }

    # --------------------------------------------------------------------------
    # Tank lines: op above on, reached by metal4 risers from the top plates
    # --------------------------------------------------------------------------
    set ymax 0
    foreach t $tops {set ymax [expr {max($ymax, [lindex $t 1])}]}
    set yon [expr {$ymax + 2.0}]
    set yop [expr {$ymax + 6.0}]
    foreach t $tops y [list $yop $yon $yop $yon] {
        lassign $t tx ty
        wire m4 1.0 $tx $ty $tx $y
        vpoint 4 5 $tx $y
    }
    wire m5 1.6 [lindex $tops 0 0] $yop [lindex $tops 2 0] $yop
    wire m5 1.6 [lindex $tops 1 0] $yon [lindex $tops 3 0] $yon
    pin op m5 [expr {[lindex $tops 0 0] - 0.5}] [expr {$yop - 0.5}] [expr {[lindex $tops 0 0] + 0.5}] [expr {$yop + 0.5}]
    pin on m5 [expr {[lindex $tops 1 0] - 0.5}] [expr {$yon - 0.5}] [expr {[lindex $tops 1 0] + 0.5}] [expr {$yon + 0.5}]
    foreach bit {0 1} {
        lassign [set in_$bit] x y
        pin b$bit m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }

    # --------------------------------------------------------------------------
    # Rails and ports
    # --------------------------------------------------------------------------
    wire m2 0.6 0.0 $vddy $x0 $vddy
    wire m2 0.6 0.0 $vssy $x0 $vssy
    vpoint 2 5 1.0 $vddy 1.2
    vpoint 2 5 1.0 $vssy 1.2
    pin vdd m5 0.5 [expr {$vddy - 0.5}] 1.5 [expr {$vddy + 0.5}]
    pin vss m5 0.5 [expr {$vssy - 0.5}] 1.5 [expr {$vssy + 0.5}]
}
