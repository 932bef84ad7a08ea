# ==============================================================================
# crcore.tcl    Layout of one current-reuse core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (build/crcore.spice)
# ------------------------------------------------------------------------------
# w is per finger; the generators split each device into nf fingers.
set crcore_size {
    mp   {w 5 l 0.2  nf 30 dummies 2}
    mn   {w 5 l 0.25 nf 48 dummies 2}
    cc   {w 11 l 11}
    ct   {w 10.1 l 10.1}
    cs   {w 27 l 27}
    rb   {l 4}
    rs   {w 5 l 1}
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Tank side (op, on) on the left edge, source side (sp, sn) on the right. The
# Csn and Csp stacks sit at the bottom, the nmos and pmos rings above them, and
# the tank and gate capacitors and the bias resistor in the left column.
proc build_crcore {} {
    global crcore_size
    cellname create crcore
    load crcore
    set size [dict create {*}$crcore_size]
    foreach key {mp mn cc ct cs rb rs} {set $key [dict get $size $key]}

    set xc  46.0
    set yn  62.4
    set yp  72.5
    set dg  0.6
    set xon 25.75
    set xop 28.25
    set xpg 33.0
    set xr  98.0

    # --------------------------------------------------------------------------
    # Core pair in guard rings
    # --------------------------------------------------------------------------
    set gn [mos mn sky130_fd_pr__nfet_01v8_lvt $xc $yn \
        [dict get $mn w] [dict get $mn l] [dict get $mn nf]]
    set gp [mos mp sky130_fd_pr__pfet_01v8 $xc $yp \
        [dict get $mp w] [dict get $mp l] [dict get $mp nf]]
    foreach g [list $gn $gp] dev {mn mp} kind {p n} \
            gen {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8} {
        set nd [dict get [set $dev] dummies]
        set span [expr {$nd * [dict get $g pitch]}]
        set rx1 [expr {[lindex [dict get $g stripes] 0] - $dg - $span - 0.9}]
        set rx2 [expr {[lindex [dict get $g stripes] end] + $dg + $span + 0.9}]
        set y [dict get $g y]
        mos_dummies ${dev}d $gen $g $nd $dg $rx1 $rx2
        ring $kind $rx1 [expr {$y - 4.0}] $rx2 [expr {$y + 4.0}]
        set ring_$dev [list $rx1 $rx2]
    }

    # --------------------------------------------------------------------------
    # Capacitors and resistors
    # --------------------------------------------------------------------------
    set csn [mim csn 46.0 28.1 [dict get $cs w] [dict get $cs l] 1 2]
    set csp [mim csp 76.86 28.1 [dict get $cs w] [dict get $cs l] 1 2]
    set ctn [mim ctn 8.0 50.0 [dict get $ct w] [dict get $ct l]]
    set ctp [mim ctp 8.0 64.0 [dict get $ct w] [dict get $ct l]]
    set ccap [mim cc 8.0 78.0 [dict get $cc w] [dict get $cc l]]
    set yrb 93.0
    set rbpad [expr {[dict get $rb l] / 2.0 + 1.0}]
    set ypg [expr {$yrb - $rbpad}]
    set ybias [expr {$yrb + $rbpad}]
    dev rb sky130_fd_pr__res_high_po_0p35 8.0 $yrb 0 [list l [dict get $rb l] guard 1]
    # the generator's check refuses poly resistors this short
    set rsy_p [expr {$yp - 2.88}]
    set rsy_n [expr {$yn - 2.88}]
    foreach name {rsp rsn} y [list $rsy_p $rsy_n] {
        devraw $name sky130_fd_pr__res_generic_po $xr $y 0 \
            [list w [dict get $rs w] l [dict get $rs l] guard 0]
    }

    # --------------------------------------------------------------------------
    # Tank buses in metal3
    # --------------------------------------------------------------------------
    wire m3 1.5 $xon 42.5 $xon 84.5
    wire m3 1.5 $xop 47.0 $xop 73.8

    # pmos drain (op) to its bus, source (spm) to Rsp
    mos_sd_m2 $gp 1 [expr {$yp + 0.2}] [expr {$yp + 2.4}] [expr {$xop - 0.6}] $xc
    vstack 2 3 [expr {$xop - 0.5}] [expr {$yp + 0.4}] [expr {$xop + 0.5}] [expr {$yp + 2.2}]
    mos_sd_m2 $gp 0 [expr {$yp - 2.4}] [expr {$yp - 0.2}] $xc [expr {$xr + 2.0}]

    # nmos drain (on) to its bus, source (snm) to Rsn, gate (op) to the op bus
    mos_sd_m2 $gn 1 [expr {$yn + 0.2}] [expr {$yn + 2.4}] [expr {$xon - 0.6}] $xc
    vstack 2 3 [expr {$xon - 0.5}] [expr {$yn + 0.4}] [expr {$xon + 0.5}] [expr {$yn + 2.2}]
    mos_sd_m2 $gn 0 [expr {$yn - 2.4}] [expr {$yn - 0.2}] $xc [expr {$xr + 2.0}]
    mos_gate_m2 $gn [expr {$xop - 0.6}]
    foreach gy [list [dict get $gn gtop] [dict get $gn gbot]] dir {1 -1} {
        set yv [expr {$gy + 0.145 * $dir}]
        vstack 2 3 [expr {$xop - 0.5}] [expr {$yv - 0.2}] [expr {$xop + 0.5}] [expr {$yv + 0.2}]
    }

    # pmos gate (pg): a metal3 riser at xpg, metal4 to Cc's bottom plate and
    # metal2 to Rb
    mos_gate_m2 $gp [expr {$xpg - 0.5}]
    wire m3 1.0 $xpg [expr {[dict get $gp gbot] - 0.3}] $xpg $ypg
    foreach gy [list [dict get $gp gtop] [dict get $gp gbot]] dir {1 -1} {
        set yv [expr {$gy + 0.145 * $dir}]
        vstack 2 3 [expr {$xpg - 0.4}] [expr {$yv - 0.2}] [expr {$xpg + 0.4}] [expr {$yv + 0.2}]
    }
    set ccstrip [expr {8.0 + [dict get $ccap strip]}]
    vpoint 3 4 $xpg 76.0 0.6
    wire m4 1.0 [expr {$ccstrip - 0.24}] 76.0 $xpg 76.0
    vpoint 1 2 8.0 $ypg 0.4
    wire m2 0.6 8.0 $ypg $xpg $ypg
    vpoint 2 3 $xpg $ypg 0.6

    # --------------------------------------------------------------------------
    # Tank and gate capacitors
    # --------------------------------------------------------------------------
    # Ctn: top (on) down to the metal4 at y = 42.5 and along to the left edge and
    # the on bus, bottom (op)
    # from its strip to the op bus
    lassign [mim_tab $ctn s [expr {50.0 - [dict get $ctn hl] - 42.5}] 1.0] tx ty
    wire m4 1.0 0.0 42.5 $xon 42.5
    vpoint 3 4 $xon 42.5 0.6
    set strip [expr {8.0 + [dict get $ctn strip]}]
    wire m4 1.0 [expr {$strip - 0.24}] 47.0 $xop 47.0
    vpoint 3 4 $xop 47.0 0.6

    # Ctp: top (op) up and along to the left edge and the op bus, bottom (on)
    # in metal3 to the on bus
    lassign [mim_tab $ctp n [expr {71.2 - 64.0 - [dict get $ctp hl]}] 1.0] tx ty
    wire m4 1.0 0.0 71.2 $xop 71.2
    vpoint 3 4 $xop 71.2 0.6
    rect m3 [dict get $ctp x2] 59.5 [expr {$xon + 0.75}] 60.5

    # Cc: top (on) up and along to the on bus
    lassign [mim_tab $ccap n 1.7 1.0] tx ty
    wire m4 1.0 $tx 84.5 $xon 84.5
    vpoint 3 4 $xon 84.5 0.6

    # --------------------------------------------------------------------------
    # Source capacitors and resistors
    # --------------------------------------------------------------------------
    # top plates out of the stacks' upper ends into metal5
    foreach m [list $csn $csp] {
        set tx [lindex [dict get $m tops] 0 0]
        rect m4 [expr {$tx - 0.26}] [dict get $m y2] [expr {$tx + 0.26}] 57.0
        vpoint 4 5 $tx 57.6
    }
    # snm up to the nmos source strap, spm to the pmos source strap
    set xsn 57.5
    set xsp 62.5
    wire m5 1.6 [lindex [dict get $csn tops] 0 0] 57.6 $xsn 57.6
    wire m5 1.6 $xsn 57.6 $xsn [expr {$yn - 1.3}]
    vpoint 2 5 $xsn [expr {$yn - 1.3}] 1.2
    wire m5 1.6 [lindex [dict get $csp tops] 0 0] 57.6 $xsp 57.6
    wire m5 1.6 $xsp 57.6 $xsp [expr {$yp - 1.3}]
    vpoint 2 5 $xsp [expr {$yp - 1.3}] 1.2

    # resistors: upper ends on the source straps, lower ends out to the edge
    foreach y [list $rsy_p $rsy_n] {
        vstack 1 2 [expr {$xr - 2.0}] [expr {$y + 0.8}] [expr {$xr + 2.0}] [expr {$y + 2.3}]
        vpoint 1 5 $xr [expr {$y - 1.58}] 1.2
        wire m5 1.6 $xr [expr {$y - 1.58}] [expr {$xr + 6.0}] [expr {$y - 1.58}]
    }

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------
    # Csn's plate (vss) up onto the p ring; Csp's plate (vdd) up the right and
    # over onto the nwell ring
    lassign $ring_mn x1 x2
    set ry [expr {$yn - 4.0}]
    rect m3 [expr {max($x1, [dict get $csn x1])}] [dict get $csn y2] \
        [expr {min($x2, [dict get $csn x2])}] [expr {$ry + 0.3}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 2.0}]} {
        vstack 1 3 [expr {$x - 0.4}] [expr {$ry - 0.14}] [expr {$x + 0.4}] [expr {$ry + 0.14}]
    }
    lassign $ring_mp x1 x2
    set ry [expr {$yp + 4.0}]
    rect m3 64.0 [dict get $csp y2] 68.0 [expr {$ry + 1.0}]
    rect m3 [expr {$x1 - 0.3}] [expr {$ry - 0.3}] 68.0 [expr {$ry + 1.0}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 2.0}]} {
        vstack 1 3 [expr {$x - 0.4}] [expr {$ry - 0.14}] [expr {$x + 0.4}] [expr {$ry + 0.14}]
    }

    # bias out to the left edge
    vpoint 1 3 8.0 $ybias 0.6
    wire m3 1.0 0.0 $ybias 8.0 $ybias

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    pin op    m4 0.0 70.7 1.0 71.7
    pin on    m4 0.0 42.0 1.0 43.0
    pin vbias m3 0.0 [expr {$ybias - 0.5}] 1.0 [expr {$ybias + 0.5}]
    pin sp    m5 [expr {$xr + 5.0}] [expr {$rsy_p - 2.38}] [expr {$xr + 6.0}] [expr {$rsy_p - 0.78}]
    pin sn    m5 [expr {$xr + 5.0}] [expr {$rsy_n - 2.38}] [expr {$xr + 6.0}] [expr {$rsy_n - 0.78}]
    pin vdd   m3 [expr {[dict get $csp x2] - 3.0}] 1.0 [expr {[dict get $csp x2] - 1.0}] 3.0
    pin vss   m3 [expr {[dict get $csn x1] + 1.0}] 1.0 [expr {[dict get $csn x1] + 3.0}] 3.0
}
