# ==============================================================================
# qcore.tcl    Layout of the quadrature core, top level
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qcore.tcl

set here [file dirname [file normalize [info script]]]
foreach part {lib crcore varactor capbank pbias enable amploop} {
    source [file join $here $part.tcl]
}

drc off
snap internal
box values 0 0 0 0
file mkdir build/layout

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Tank I on the left, tank Q its mirror image about xmid. The decoupling array
# of the enable cell lies along the bottom edge, the bias generator above its
# left half, the amplitude loop above that and centred on xmid, then the
# cores, varactors and capacitor banks. Every lead to the coils leaves on the
# top edge. Top-level wiring runs horizontally in metal5 and vertically in
# metal4, apart from short metal3 stubs.
set xmid   180.0
set xl     22.0
set xvss   2.0
set xvdd   5.0
set xbias  9.5
set xp     13.0
set xn     17.0
set ye     223.0
set yp     250.2
set ycr    378.0
set yv     481.0
set yc     [expr {$yv + 71.7}]
set yj     [expr {$ye + 16.0}]
set xe     [expr {$xmid - 36.4}]
set xpb    10.9
set enable_left [expr {12.0 - $xe}]
# the amplitude loop's lowest plate stands 1.5 um above pbias, and its
# channel ends 1.2 um under the bias rail at ycr - 13.2
set xam    [expr {$xmid - $amploop_width / 2.0}]
set yam    334.4

# leads at the top edge, as offsets from xmid (coil A left, coil B right)
set lead {spq -18 vdd -14 snq -10 footq -6 footi 6 sni 10 spi 18}

# ------------------------------------------------------------------------------
# Leaf cells and their port positions
# ------------------------------------------------------------------------------
set ports [dict create]
foreach {cell names} {
    crcore   {op on vbias sp sn vdd vss}
    varactor {op on vctrl vdd vss}
    capbank  {op on b0 b1 vdd vss}
    pbias    {}
    enable   {}
    amploop  {}
} {
    build_$cell
    foreach name $names {
        findlabel $name
        lassign [box values] a b c d
        dict set ports $cell $name [list [expr {($a + $c) / 400.0}] [expr {($b + $d) / 400.0}]]
    }
}

proc leafpin {cell name} {
    return [dict get $::ports $cell $name]
}

# a point of the I half, or its mirror image in the Q half
proc mx {side x} {
    return [expr {$side eq "i" ? $x : 2.0 * $::xmid - $x}]
}

# horizontal metal5 and vertical metal4 in one half
proc h5 {side y x1 x2 {width 1.6}} {
    wire m5 $width [mx $side $x1] $y [mx $side $x2] $y
}
proc v4 {side x y1 y2 {width 1.0}} {
    wire m4 $width [mx $side $x] $y1 [mx $side $x] $y2
}
proc via {side from to x y {size 1.2}} {
    vpoint $from $to [mx $side $x] $y $size
}

cellname create qcore
load qcore

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
foreach side {i q} {
    set orient [expr {$side eq "i" ? "0" : "h"}]
    place xcore$side crcore   [mx $side $xl] $ycr $orient
    place xvar$side  varactor [mx $side $xl] $yv  $orient
    place xbank$side capbank  [mx $side $xl] $yc  $orient
}
place xbias   pbias  $xpb $yp
place xenable enable $xe  $ye
place xamp    amploop $xam $yam

# top edge
set ytop [expr {$yc + [lindex [leafpin capbank op] 1] + 4.0}]

# ------------------------------------------------------------------------------
# Each half
# ------------------------------------------------------------------------------
foreach side {i q} {
    # --------------------------------------------------------------------------
    # Tank buses: p and n trunks on the outer side, fed in metal5
    # --------------------------------------------------------------------------
    foreach name {op on} xt [list $xp $xn] {
        lassign [leafpin crcore $name] x y
        set y [expr {$ycr + $y}]
        via $side 4 5 [expr {$xl + $x + 0.1}] $y
        h5 $side $y [expr {$xl + $x + 0.1}] $xt
        via $side 4 5 $xt $y
        v4 $side $xt $y $ytop 1.5
    }

    # detector taps of the amplitude loop, equal on both halves
    foreach name {ip in} xt [list $xp $xn] {
        set net [expr {$side eq "i" ? $name : [string map {i q} $name]}]
        lassign [dict get $amploop_io $net] x y
        set x [expr {$xam + $x}]
        set y [expr {$yam + $y}]
        set port [expr {$ycr + [lindex [leafpin crcore [string map {i o} $name]] 1]}]
        v4 $side $xt $y $port 1.5
        via $side 4 5 $xt $y
        wire m5 1.6 [mx $side $xt] $y $x $y
    }

    # varactor ears, reached from above
    foreach name {op on} xt [list $xp $xn] yf [list [expr {$yv + 44.4}] [expr {$yv + 48.0}]] {
        lassign [leafpin varactor $name] x y
        set x [expr {$xl + $x}]
        via $side 4 5 $xt $yf
        h5 $side $yf $xt $x
        via $side 4 5 $x $yf
        v4 $side $x $yf [expr {$yv + $y}]
    }

    # capacitor bank lines
    foreach name {op on} xt [list $xp $xn] {
        lassign [leafpin capbank $name] x y
        set y [expr {$yc + $y}]
        via $side 4 5 $xt $y
        h5 $side $y $xt [expr {$xl + $x}]
    }

    # --------------------------------------------------------------------------
    # Bias: from the core's corner down the outer side to the bias bus
    # --------------------------------------------------------------------------
    lassign [leafpin crcore vbias] x y
    set y [expr {$ycr + $y}]
    via $side 3 5 [expr {$xl + $x + 0.1}] $y
    h5 $side $y [expr {$xl + $x + 0.1}] $xbias
    via $side 4 5 $xbias $y
    v4 $side $xbias $y [expr {$ycr - 13.2}]
    via $side 4 5 $xbias [expr {$ycr - 13.2}]
    h5 $side [expr {$ycr - 13.2}] $xbias $xmid

    # --------------------------------------------------------------------------
    # Supplies: spines on the outer edge, rails under the core
    # --------------------------------------------------------------------------
    h5 $side [expr {$ycr - 6.0}] $xvdd $xmid
    h5 $side [expr {$ycr - 9.6}] $xvss $xmid
    via $side 4 5 $xvdd [expr {$ycr - 6.0}]
    via $side 4 5 $xvss [expr {$ycr - 9.6}]
    # core supplies leave its capacitor plates in metal3
    foreach name {vdd vss} yr [list [expr {$ycr - 6.0}] [expr {$ycr - 9.6}]] {
        lassign [leafpin crcore $name] x y
        set x [expr {$xl + $x}]
        rect m3 [expr {[mx $side $x] - 0.5}] $yr [expr {[mx $side $x] + 0.5}] [expr {$ycr + $y}]
        via $side 3 5 $x $yr
    }
    # varactor
    lassign [leafpin varactor vdd] x y
    set y [expr {$yv + $y}]
    h5 $side $y $xvdd [expr {$xl + 6.0}]
    via $side 4 5 $xvdd $y
    h5 $side $y [expr {$xl + 2.0 * $x - 6.0}] $xmid
    lassign [leafpin varactor vss] x y
    set y [expr {$yv + $y}]
    h5 $side $y $xvss [expr {$xl + $x}]
    via $side 4 5 $xvss $y
    # capacitor bank
    foreach name {vdd vss} xs [list $xvdd $xvss] {
        lassign [leafpin capbank $name] x y
        set y [expr {$yc + $y}]
        h5 $side $y $xs [expr {$xl + $x}]
        via $side 4 5 $xs $y
    }
    set top_vss [expr {$yc + [lindex [leafpin capbank vss] 1]}]
    set top_vdd [expr {$yc + [lindex [leafpin capbank vdd] 1]}]
    v4 $side $xvss [expr {$ye + 1.5}] $top_vss 1.5
    v4 $side $xvdd [expr {$ye + 1.5}] $top_vdd 1.5

    # guard ring round the core, tied down to the vss rail
    set gx1 [mx $side [expr {$xl - 2.5}]]
    set gx2 [mx $side [expr {$xl + 106.8}]]
    ring p [expr {min($gx1, $gx2)}] [expr {$ycr - 2.5}] [expr {max($gx1, $gx2)}] [expr {$ycr + 99.9}]
    vpoint 1 4 [mx $side [expr {$xl + 20.0}]] [expr {$ycr - 2.5}] 0.5
    v4 $side [expr {$xl + 20.0}] [expr {$ycr - 2.5}] [expr {$ycr - 9.6}] 0.5
    via $side 4 5 [expr {$xl + 20.0}] [expr {$ycr - 9.6}]

    # --------------------------------------------------------------------------
    # Tuning: vctrl and the bank bits on buses across both halves
    # --------------------------------------------------------------------------
    lassign [leafpin varactor vctrl] x y
    h5 $side [expr {$yv + $y}] [expr {$xl + $x}] $xmid
    foreach name {b0 b1} yb [list [expr {$yv + 51.6}] [expr {$yv + 55.2}]] {
        lassign [leafpin capbank $name] x y
        set x [expr {$xl + $x}]
        via $side 3 4 $x [expr {$yc + $y}] 0.5
        v4 $side $x [expr {$yc + $y}] $yb 0.5
        via $side 4 5 $x $yb
        h5 $side $yb $x $xmid
    }
}

# ------------------------------------------------------------------------------
# Core sources to the coils: each crosses to the other half
# ------------------------------------------------------------------------------
# spi and sni run in metal5, spq and snq in metal3 at the same heights
foreach {name from} {sp spi sn sni} {
    lassign [leafpin crcore $name] x y
    set y [expr {$ycr + $y}]
    set to [expr {$xmid + [dict get $lead $from]}]
    wire m5 1.6 [expr {$xl + $x}] $y $to $y
    vpoint 4 5 $to $y 1.2
    wire m4 1.0 $to $y $to $ytop
}
foreach {name from} {sp spq sn snq} {
    lassign [leafpin crcore $name] x y
    set y [expr {$ycr + $y}]
    set x [mx q [expr {$xl + $x}]]
    set to [expr {$xmid + [dict get $lead $from]}]
    vpoint 3 5 $x $y 1.2
    wire m3 1.0 $x $y $to $y
    vpoint 3 4 $to $y 0.6
    wire m4 1.0 $to $y $to $ytop
}

# vdd leads from the link between the varactors' supply lines
set y [expr {$yv + [lindex [leafpin varactor vdd] 1]}]
foreach off {-14 14} {
    set x [expr {$xmid + $off}]
    vpoint 4 5 $x $y 1.2
    wire m4 1.0 $x $y $x $ytop
}

# ------------------------------------------------------------------------------
# Bias generator and enable
# ------------------------------------------------------------------------------
dict for {net xy} $pbias_io {
    lassign $xy x y
    set x [expr {$xpb + $x}]
    set y [expr {$yp + $y}]
    switch $net {
        vbias {
            # the top track, so it rises in metal3
            wire m3 0.6 $x $y $x [expr {$ycr - 13.2}]
            vpoint 3 5 $x [expr {$ycr - 13.2}] 1.2
        }
        vdd - vss {
            set yr [expr {$net eq "vdd" ? $ycr - 6.0 : $ycr - 9.6}]
            vpoint 3 4 $x $y 0.5
            wire m4 0.5 $x $y $x $yr
            vpoint 4 5 $x $yr 1.2
        }
        en {
            lassign [dict get $enable_io ena] - ya
            set ya [expr {$ye + $ya}]
            vpoint 3 4 $x $y 0.5
            wire m4 0.5 $x $y $x $ya
            vpoint 3 4 $x $ya 0.5
        }
    }
}

# ------------------------------------------------------------------------------
# Amplitude loop
# ------------------------------------------------------------------------------
# supplies and bias up to the rails
foreach net {vss vdd vbias} yr [list [expr {$ycr - 9.6}] [expr {$ycr - 6.0}] [expr {$ycr - 13.2}]] {
    lassign [dict get $amploop_io $net] x y
    set x [expr {$xam + $x}]
    set y [expr {$yam + $y}]
    vpoint 3 4 $x $y 0.5
    wire m4 0.5 $x $y $x $yr
    vpoint 4 5 $x $yr 1.2
}

# en from the bias generator's en column, which rises past its own tracks
lassign [dict get $pbias_io en] x y
set x [expr {$xpb + $x}]
set y [expr {$yp + $y}]
lassign [dict get $amploop_io en] xa ya
set ya [expr {$yam + $ya}]
wire m4 0.5 $x $y $x $ya
vpoint 3 4 $x $ya 0.5
wire m3 0.6 $x $ya [expr {$xam + $xa + 0.3}] $ya

# enable supplies to the spines
foreach net {vdd vss} xs [list $xvdd $xvss] {
    lassign [dict get $enable_io $net] x y
    set x [expr {$xe + $x + 0.6}]
    set y [expr {$ye + $y}]
    vpoint 3 5 $x $y 1.2
    wire m5 1.6 $x $y $xs $y
    vpoint 4 5 $xs $y 1.2
}

# footers: up their own column, across, and up to the top edge
foreach net {footi footq} {
    lassign [dict get $enable_io $net] x y
    set x [expr {$xe + $x}]
    set y [expr {$ye + $y}]
    set to [expr {$xmid + [dict get $lead $net]}]
    wire m4 0.5 $x $y $x $yj
    vpoint 4 5 $x $yj 1.2
    wire m5 1.6 $x $yj $to $yj
    vpoint 4 5 $to $yj 1.2
    wire m4 1.0 $to $yj $to $ytop
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc toppin {name layer x y {w 1.0}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    pin $name $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
set yt [expr {$ytop - 0.5}]
toppin ip m4 $xp $yt
toppin in m4 $xn $yt
toppin qp m4 [mx q $xp] $yt
toppin qn m4 [mx q $xn] $yt
foreach net {spq snq footq footi sni spi} {
    toppin $net m4 [expr {$xmid + [dict get $lead $net]}] $yt
}
# the second vdd lead carries a plain label on the same net
toppin vdd m4 [expr {$xmid - 14}] $yt
rect m4 [expr {$xmid + 13.5}] [expr {$yt - 0.5}] [expr {$xmid + 14.5}] [expr {$yt + 0.5}]
box values [um [expr {$xmid + 13.5}]] [um [expr {$yt - 0.5}]] [um [expr {$xmid + 14.5}]] [um [expr {$yt + 0.5}]]
label vdd c m4
toppin vss m4 $xvss [expr {$ye + 3.0}]
toppin vctrl m5 $xmid [expr {$yv + [lindex [leafpin varactor vctrl] 1]}] 1.6
toppin b0 m5 $xmid [expr {$yv + 51.6}] 1.6
toppin b1 m5 $xmid [expr {$yv + 55.2}] 1.6
foreach net {en ena} {
    lassign [dict get $enable_io $net] x y
    toppin $net m3 [expr {$xe + $x + 0.3}] [expr {$ye + $y}] 0.6
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic drops the high-resistance poly implant from the GDS unless the snap is
# back on lambda
snap lambda
gds write build/layout/qcore.gds
quit -noprompt
