# ==============================================================================
# pbias.tcl    Layout of the core bias generator with its starter
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (build/pbias.spice)
# ------------------------------------------------------------------------------
# w is per finger. Each row entry: generator, w, l, nf, even, odd and gate net.
set pbias_row {
    rk   res  10   {}   {}  en    kd    {}
    mki2 nfet 0.5  0.15 1   vss   kb    kd
    mki1 pfet 1    0.15 1   vdd   kb    kd
    mk2  nfet 4    0.15 1   vss   kx    kb
    mk1  nfet 4    0.15 1   kx    vbias en
    mkh  nfet 2    0.15 1   vss   kd    sg
    mpu  pfet 0.42 5    1   en    sg    vss
    mdet nfet 1.5  1    1   vss   sg    nb
    mst  nfet 0.42 4    1   ns    vbias en
    men  nfet 4    0.15 2   vss   ns    en
    md   nfet 4    1    2   ns    nb    nb
    mc   nfet 4    1    2   ns    vbias nb
    rs   res   7   {}   {}  vdd   xs    {}
    mb   pfet 3    0.2  8   xs    nb    vbias
    ma   pfet 2.5  0.2  2   vdd   vbias vbias
}
set pbias_cap {
    ck {w 12 l 12 top kd   bottom vss}
    cd {w 22 l 22 top vss  bottom vbias}
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# One row of devices, each in its own ring, under a channel of metal3 tracks.
# Ck stands at the left end of the channel and Cd at the right end, each with
# its bottom plate on the end of a track and its top plate on a metal4 tab.
# vbias is the top track, so it can leave upwards in metal3.
proc build_pbias {} {
    global pbias_row pbias_cap
    cellname create pbias
    load pbias
    set top  0.0
    set gap  2.0
    set gap_near 1.0
    set nets {vss kd sg kb kx en ns nb xs vdd vbias}
    set y0   [expr {$top + 1.5}]
    set pitch 1.4
    set ck [dict get $pbias_cap ck]
    set cd [dict get $pbias_cap cd]

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    # the footer columns of the level above leave no room for a wider row, so
    # neighbours stand 1 um apart, and 2 um where two n-wells would face
    set x [expr {[dict get $ck w] + 16.0}]
    set x_first $x
    set cols {}
    set last {}
    foreach {name kind w l nf even odd gate} $pbias_row {
        if {$last ne ""} {
            set x [expr {$x + ($kind eq "pfet" && $last eq "pfet" ? $gap : $gap_near)}]
        }
        if {$kind eq "res"} {
            set r [rowres $name $x $top $w $even $odd]
        } else {
            set r [rowdev $name sky130_fd_pr__${kind}_01v8 $x $top $w $l $nf $even $odd $gate]
        }
        lappend cols {*}[dict get $r cols]
        set x [dict get $r x2]
        set last $kind
    }

    # --------------------------------------------------------------------------
    # Channel and capacitors
    # --------------------------------------------------------------------------
    set ytrack [dict create]
    set i 0
    foreach net $nets {dict set ytrack $net [expr {$y0 + $i * $pitch}]; incr i}
    # Ck: top plate (kd) east on a tab, bottom plate (vss) met by its track
    set ckx [expr {$x_first - 13.0 - ([dict get $ck w] + 1.86) / 2.0}]
    set cky [dict get $ytrack kd]
    set capk [mim ck $ckx $cky [dict get $ck w] [dict get $ck l] 1 1 h]
    lassign [mim_tab $capk e 3.0 0.6] kx ky
    # Cd: top plate (vss) west on a tab, bottom plate (vbias) met by its track
    set cdx [expr {$x + 3.0 + ([dict get $cd w] + 1.86) / 2.0}]
    set cdy [dict get $ytrack vdd]
    set capd [mim cd $cdx $cdy [dict get $cd w] [dict get $cd l] 1 1 0]
    lassign [mim_tab $capd w 3.0 0.6] dx dy
    lappend cols [list kd $kx $ky] [list vss $dx $dy]
    # the ports also reach a free strip left of the devices, where the level
    # above picks them up
    set xp [expr {$x_first + 0.5}]
    set io [dict create vss [expr {$x_first - 8.0}] vdd [expr {$x_first - 6.5}] \
        vbias [expr {$x_first - 5.0}] en [expr {$x_first - 3.5}]]
    set reach [dict create vss [list [expr {[dict get $capk x2] - 1.0}] $xp [dict get $io vss]] \
        vbias [list [expr {[dict get $capd x1] + 1.0}] $xp [dict get $io vbias]] \
        en [list $xp [dict get $io en]] vdd [list $xp [dict get $io vdd]]]
    set ::pbias_io [dict create]
    dict for {net x} $io {
        dict set ::pbias_io $net [list $x [dict get $ytrack $net]]
    }
    channel $cols $y0 $pitch $nets $reach

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    foreach net {vbias en vdd vss} {
        set y [dict get $ytrack $net]
        pin $net m3 $xp [expr {$y - 0.3}] [expr {$xp + 0.6}] [expr {$y + 0.3}]
    }
}
