# ==============================================================================
# amploop.tcl    Layout of the amplitude loop
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (build/amploop.spice)
# ------------------------------------------------------------------------------
# w is per finger. MOS entries: generator, w, l, nf, even, odd and gate net.
# Resistors: l, upper and lower end. Capacitors: w, l, top and bottom plate.
# The detector groups stand at both ends of the row, I on the left and Q on
# the right as its mirror image. The coupling capacitors' gate ears face the
# devices, so the gate tracks stay short.
set amploop_det_i {
    cg1  cap  10   10   ip    gi1
    cg2  cap  10   10   in    gi2
    rg1  res  45   gi1  tb0
    rg2  res  45   gi2  tb0
    mdi1 lvt  0.42 1    1     ts    vc    gi1
    mdi2 lvt  0.42 1    1     ts    vc    gi2
}
set amploop_det_q {
    mdq2 lvt  0.42 1    1     ts    vc    gq2
    mdq1 lvt  0.42 1    1     ts    vc    gq1
    rg4  res  45   gq2  tb0
    rg3  res  45   gq1  tb0
    cg4  cap  10   10   qn    gq2
    cg3  cap  10   10   qp    gq1
}
# Rbk (L = 90) is drawn as two halves in series to keep the row shallow.
# Ci, Ctr, Ctb and Cbk stand in one stack, top to bottom.
# Rz and one half of Rbk stand before Mh, and Mx between two PMOS, since the
# part of the row after Mh has the least room to the Q group.
set amploop_row {
    mdr  lvt  1.68 1    1     ts    dr    tr
    mtl  nfet 1.6  1    1     tl    ts    tb
    mtb  nfet 1.6  1    1     vss   tb    tb
    mbk  nfet 2    0.15 1     vss   tl    ed
    rt1  res  46   tr   vdd
    rt2  res  3.7  tr   tb0
    rt3  res  36   tb0  xs
    caps stack
    rz   res  17   vz   vdd
    rbkb res  45   en   bkm
    mpr  pfet 4    0.5  1     vdd   dr    dr
    mh   pfet 0.42 20   1     vdd   vc    en
    mpt  pfet 4    0.5  1     vdd   vc    dr
    mx   nfet 2    2    1     xs    vbias vc
    mpb  pfet 1    0.2  1     vdd   tb    vbias
    men  nfet 4    0.15 1     vss   xs    en
    mi0p pfet 1    0.15 1     vdd   enb   en
    mi0n nfet 0.5  0.15 1     vss   enb   en
    rbka res  45   bd   bkm
    mdis nfet 1    0.15 1     vss   bd    enb
    mi1p pfet 1    0.15 1     vdd   bdb   bd
    mi1n nfet 0.5  0.15 1     vss   bdb   bd
    mi2p pfet 1    0.15 1     vdd   ed    bdb
    mi2n nfet 0.5  0.15 1     vss   ed    bdb
}
set amploop_stack {
    ci   14   14   vc    vz
    ctr  10   10   tr    vss
    ctb  10   10   tb0   vss
    cbk  10   10   bd    vss
}

# Row width, and the span that the level above keeps free of metal4 for the
# footer leads. Mh's long gate is placed over that span, since its middle
# carries no metal4.
set amploop_width 284.0
set amploop_keepout {135.2 148.8}

# ------------------------------------------------------------------------------
# Capacitor in the row
# ------------------------------------------------------------------------------
# rowcap NAME XL TOP W L TOPNET BOTNET ?MIRROR? ?DROP?: a cap_mim_m3_1 whose
# plate stands just under TOP. The bottom plate rises on a metal3 ear on the
# west side, or the east side when MIRROR is set; the top plate rises on a
# metal4 tab, or with DROP > 0 falls DROP um below the plate to a metal5 pad
# instead. Returns x2, cols and pad.
proc rowcap {name xl top w l topnet botnet {mirror 0} {drop 0}} {
    set pw [expr {$w + 1.86}]
    set ph [expr {$l + 0.4}]
    set y  [expr {$top - 1.0 - $ph / 2.0}]
    if {$mirror} {
        set x [expr {$xl + $pw / 2.0}]
        set m [mim $name $x $y $w $l 1 1 h]
        set edge [expr {$x + $pw / 2.0}]
        set xe [expr {$edge + 0.7}]
        rect m3 $edge [expr {$y + $ph / 2.0 - 1.0}] [expr {$edge + 1.05}] [expr {$y + $ph / 2.0}]
        set x2 [expr {$edge + 1.3}]
    } else {
        set x [expr {$xl + 1.3 + $pw / 2.0}]
        set m [mim $name $x $y $w $l 1 1 0]
        set edge [expr {$x - $pw / 2.0}]
        set xe [expr {$edge - 0.7}]
        rect m3 [expr {$edge - 1.05}] [expr {$y + $ph / 2.0 - 1.0}] $edge [expr {$y + $ph / 2.0}]
        set x2 [expr {$x + $pw / 2.0}]
    }
    set ye [expr {$y + $ph / 2.0 - 0.5}]
    vpoint 3 4 $xe $ye 0.5
    set cols [list [list $botnet $xe $ye]]
    set pad {}
    if {$drop > 0} {
        lassign [mim_tab $m s $drop 0.6] tx ty
        vpoint 4 5 $tx $ty 1.2
        set pad [list $tx $ty]
    } else {
        lassign [mim_tab $m n [expr {$top - $y - [dict get $m hl]}] 0.6] tx ty
        lappend cols [list $topnet $tx $ty]
    }
    return [dict create x2 $x2 cols $cols pad $pad]
}

# capstack XL TOP STACK: capacitors centred in one column, top to bottom,
# 1.6 um apart. Each top plate leaves west on a tab to its own metal4 riser,
# each bottom plate east from its contact strip, the lower capacitors' risers
# outside the upper ones'. Returns x2 and cols.
# Risers stand 0.9 um apart, not 0.8, because the via3 pads where they meet
# their tracks are wider than the risers themselves.
proc capstack {xl top stack} {
    set n [expr {[llength $stack] / 5}]
    set wmax 0.0
    foreach {name w l topnet botnet} $stack {set wmax [expr {max($wmax, $w)}]}
    set half [expr {($wmax + 1.86) / 2.0}]
    set x [expr {$xl + 0.7 + 0.9 * $n + $half}]
    set y [expr {$top - 1.0}]
    set cols {}
    set i 0
    foreach {name w l topnet botnet} $stack {
        set ph [expr {$l + 0.4}]
        set yc [expr {$y - $ph / 2.0}]
        set m [mim $name $x $yc $w $l 1 1 0]
        set xw [expr {$x - $half - 0.7 - 0.9 * $i}]
        set xe [expr {$x + $half + 0.7 + 0.9 * $i}]
        lassign [lindex [dict get $m tops] 0] cx cy
        rect m4 [expr {$xw - 0.25}] [expr {$yc - 0.3}] [expr {$cx - [dict get $m hw]}] [expr {$yc + 0.3}]
        rect m4 [expr {$x + $w / 2.0 + 0.6}] [expr {$yc - 0.3}] [expr {$xe + 0.25}] [expr {$yc + 0.3}]
        lappend cols [list $topnet $xw $yc] [list $botnet $xe $yc]
        set y [expr {$yc - $ph / 2.0 - 1.6}]
        incr i
    }
    return [dict create x2 [expr {$x + $half + 0.95 + 0.9 * $n}] cols $cols]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# One row of devices, each MOS in its own ring, under a channel of metal3
# tracks. The detector gates keep short risers on the lowest tracks, gi and
# gq sharing a height since they never overlap. The two gates of a pair are
# kept apart by tb0, which Ctb holds at AC ground, so that they do not couple
# in antiphase, and vss runs above the upper one. The bias and supply ports
# take the top tracks, from which the level above rises to its rails.
proc amploop_item {entry x top mirror pads} {
    upvar $pads padd
    lassign $entry name kind
    if {$kind eq "stack"} {
        return [capstack $x $top $::amploop_stack]
    } elseif {$kind eq "cap"} {
        lassign $entry name kind w l topnet botnet
        set drop 0
        if {$topnet in {ip in qp qn}} {
            # pads of one pair sit 4 um apart in height, so the level
            # above can pass the nearer pad in metal5
            set drop [expr {$topnet in {ip qp} ? 2.0 : 6.0}]
        }
        set r [rowcap $name $x $top $w $l $topnet $botnet $mirror $drop]
        if {$drop > 0} {dict set padd $topnet [dict get $r pad]}
        return $r
    } elseif {$kind eq "res"} {
        lassign $entry name kind l upper lower
        return [rowres $name $x $top $l $upper $lower]
    }
    lassign $entry name kind w l nf even odd gate
    set generator [expr {$kind eq "lvt" ? "nfet_01v8_lvt" : "${kind}_01v8"}]
    return [rowdev $name sky130_fd_pr__$generator $x $top $w $l $nf $even $odd $gate]
}

# width of an entry in the row, for placing the mirrored group
proc amploop_span {entry} {
    lassign $entry name kind
    switch $kind {
        cap {lassign $entry name kind w; return [expr {$w + 1.86 + 1.3}]}
        res {return 2.0}
    }
    lassign $entry name kind w l nf
    return [expr {4.7 + $nf * [mos_pitch $l]}]
}

proc amploop_gap {kind last} {
    if {$last eq ""} {return 0.0}
    if {$kind eq "pfet" && $last eq "pfet"} {return 2.0}
    if {$kind in {cap stack} || $last in {cap stack}} {return 1.5}
    return 1.0
}

proc amploop_entries {list} {
    set out {}
    foreach line [split [string trim $list] "\n"] {
        lappend out [string trim $line]
    }
    return $out
}

proc build_amploop {} {
    global amploop_det_i amploop_det_q amploop_row amploop_width amploop_keepout
    cellname create amploop
    load amploop
    set top 0.0
    set y0 [expr {$top + 1.5}]
    set pitch 1.4
    set pads [dict create]

    # --------------------------------------------------------------------------
    # Detector groups
    # --------------------------------------------------------------------------
    set x 0.0
    set last ""
    set cols_i {}
    foreach entry [amploop_entries $amploop_det_i] {
        set kind [lindex $entry 1]
        set x [expr {$x + [amploop_gap $kind $last]}]
        set r [amploop_item $entry $x $top 1 pads]
        lappend cols_i {*}[dict get $r cols]
        set x [dict get $r x2]
        set last $kind
    }
    set x_left $x

    # the Q group, placed from the right edge inwards
    set entries [amploop_entries $amploop_det_q]
    set x $amploop_width
    set last ""
    set starts {}
    foreach entry [lreverse $entries] {
        set kind [lindex $entry 1]
        set x [expr {$x - [amploop_gap $kind $last] - [amploop_span $entry]}]
        set starts [linsert $starts 0 $x]
        set last $kind
    }
    set x_right [lindex $starts 0]
    set cols_q {}
    foreach entry $entries xs $starts {
        set r [amploop_item $entry $xs $top 0 pads]
        lappend cols_q {*}[dict get $r cols]
    }

    # --------------------------------------------------------------------------
    # Middle row
    # --------------------------------------------------------------------------
    lassign $amploop_keepout k1 k2
    set x [expr {$x_left + 1.5}]
    set last ""
    set cols {}
    foreach entry [amploop_entries $amploop_row] {
        lassign $entry name kind
        set x [expr {$x + [amploop_gap $kind $last]}]
        if {$name eq "mh"} {
            # Mh's gate spans the keepout, its metal4 risers stand outside
            set xh [expr {$k1 - 2.5}]
            if {$x > $xh} {error "amploop: row reaches the keepout before Mh at $x"}
            set x $xh
        }
        set r [amploop_item $entry $x $top 0 pads]
        lappend cols {*}[dict get $r cols]
        if {$kind eq "stack"} {set xci [expr {$x + 5.0}]}
        if {$name eq "mh" && [dict get $r x2] - 2.0 < $k2} {
            error "amploop: Mh does not cover the keepout"
        }
        set x [dict get $r x2]
        set last $kind
    }
    if {$x + 1.5 > $x_right} {error "amploop: middle row ends at $x, past $x_right"}

    # --------------------------------------------------------------------------
    # Channel
    # --------------------------------------------------------------------------
    set gates {}
    foreach c [concat $cols_i $cols_q] {
        if {[lindex $c 0] in {gi1 gi2 gq1 gq2}} {lappend gates $c} else {lappend cols $c}
    }
    channel [lsearch -all -inline -regexp $gates {^gi}] $y0 $pitch {gi1 - gi2}
    channel [lsearch -all -inline -regexp $gates {^gq}] $y0 $pitch {gq1 - gq2}
    set nets {- tb0 - vss ts vc dr tr tl tb xs vz ed enb bd bdb bkm en vdd vbias}
    # supply and bias pickups over the capacitor stack, where no riser stands
    set pick [dict create vss [expr {$xci + 3.0}] vdd [expr {$xci + 5.0}] vbias [expr {$xci + 7.0}] en 0.0]
    set reach [dict create]
    dict for {net px} $pick {dict set reach $net [list $px]}
    set ys [channel $cols $y0 $pitch $nets $reach]
    set ::amploop_io [dict create]
    dict for {net px} $pick {
        dict set ::amploop_io $net [list $px [dict get $ys $net]]
    }
    dict set ::amploop_io ip [dict get $pads ip]
    dict set ::amploop_io in [dict get $pads in]
    dict set ::amploop_io qp [dict get $pads qp]
    dict set ::amploop_io qn [dict get $pads qn]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    foreach net {ip in qp qn} {
        lassign [dict get $pads $net] px py
        pin $net m5 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
    }
    dict for {net xy} $pick {
        set px $xy
        set py [dict get $ys $net]
        set x1 [expr {$net eq "en" ? $px : $px - 0.3}]
        pin $net m3 $x1 [expr {$py - 0.3}] [expr {$x1 + 0.6}] [expr {$py + 0.3}]
    }
}
