v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amploop.sch    Tank amplitude loop on the core bias} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -500 -450 0 0 {name=p1 lab=ip}
C {ipin.sym} -500 -420 0 0 {name=p2 lab=in}
C {ipin.sym} -500 -390 0 0 {name=p3 lab=qp}
C {ipin.sym} -500 -360 0 0 {name=p4 lab=qn}
C {iopin.sym} -500 -330 0 0 {name=p5 lab=vbias}
C {ipin.sym} -500 -300 0 0 {name=p6 lab=en}
C {iopin.sym} -500 -270 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -240 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=Rt1
L=46
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=tr}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {Rt2 holds the reference gate about 4% of vdd above the detector gates' bias, so the amplitude target scales with vdd. Trimmed on the extracted core} -40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=Rt2
L=3.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -330 0 0 {name=l4 lab=tr}
C {lab_pin.sym} 200 -270 0 0 {name=l5 lab=tb0}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -300 0 0 {name=Rt3
L=36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l7 lab=tb0}
C {lab_pin.sym} 400 -270 0 0 {name=l8 lab=xs}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=Ctr model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l10 lab=tr}
C {lab_pin.sym} 600 -270 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=Ctb model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l12 lab=tb0}
C {lab_pin.sym} 800 -270 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=Cg1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l14 lab=ip}
C {lab_pin.sym} 1000 -270 0 0 {name=l15 lab=gi1}
T {200 fF into a gate of about 10 fF, so 10 fF of gate wiring moves the amplitude by about 4%. The gate stays on the bottom plate, whose 4 fF to the substrate is trimmed out by Rt2} 960 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=Rg1
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l16 lab=tb0}
C {lab_pin.sym} 1200 -270 0 0 {name=l17 lab=gi1}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=Cg2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l19 lab=in}
C {lab_pin.sym} 1400 -270 0 0 {name=l20 lab=gi2}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=Rg2
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l21 lab=tb0}
C {lab_pin.sym} 0 -70 0 0 {name=l22 lab=gi2}
C {lab_pin.sym} -20 -100 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Cg3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l24 lab=qp}
C {lab_pin.sym} 200 -70 0 0 {name=l25 lab=gq1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=Rg3
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=l26 lab=tb0}
C {lab_pin.sym} 400 -70 0 0 {name=l27 lab=gq1}
C {lab_pin.sym} 380 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=Cg4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 600 -70 0 0 {name=l30 lab=gq2}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 0 {name=Rg4
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -130 0 0 {name=l31 lab=tb0}
C {lab_pin.sym} 800 -70 0 0 {name=l32 lab=gq2}
C {lab_pin.sym} 780 -100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=Mdi1
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l34 lab=vc}
C {lab_pin.sym} 980 -100 0 0 {name=l35 lab=gi1}
C {lab_pin.sym} 1020 -70 0 1 {name=l36 lab=ts}
C {lab_pin.sym} 1020 -100 0 1 {name=l37 lab=vss}
T {four tank gates against one reference gate of the same total width, so the tank side takes the tail only near the peaks. The gates are long and narrow to run in strong inversion, which keeps the loop 3 to 4 times slower than the envelope without slowing its slew} 960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mdi2
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l38 lab=vc}
C {lab_pin.sym} 1180 -100 0 0 {name=l39 lab=gi2}
C {lab_pin.sym} 1220 -70 0 1 {name=l40 lab=ts}
C {lab_pin.sym} 1220 -100 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=Mdq1
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l42 lab=vc}
C {lab_pin.sym} 1380 -100 0 0 {name=l43 lab=gq1}
C {lab_pin.sym} 1420 -70 0 1 {name=l44 lab=ts}
C {lab_pin.sym} 1420 -100 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mdq2
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l46 lab=vc}
C {lab_pin.sym} -20 100 0 0 {name=l47 lab=gq2}
C {lab_pin.sym} 20 130 0 1 {name=l48 lab=ts}
C {lab_pin.sym} 20 100 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Mdr
W=1.68
L=1
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l50 lab=dr}
C {lab_pin.sym} 180 100 0 0 {name=l51 lab=tr}
C {lab_pin.sym} 220 130 0 1 {name=l52 lab=ts}
C {lab_pin.sym} 220 100 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mtl
W=1.6
L=1
nf=1
mult=1
ad=0.464
pd=3.78
as=0.464
ps=3.78
nrd=0.1812 nrs=0.1812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l54 lab=ts}
C {lab_pin.sym} 380 100 0 0 {name=l55 lab=tb}
C {lab_pin.sym} 420 130 0 1 {name=l56 lab=tl}
C {lab_pin.sym} 420 100 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mbk
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l58 lab=tl}
C {lab_pin.sym} 580 100 0 0 {name=l59 lab=ed}
C {lab_pin.sym} 620 130 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l61 lab=vss}
T {detector blanked for about 15 ns after en rises, so the enable kick's burst does not reach vc} 560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mi0p
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l63 lab=en}
C {lab_pin.sym} 820 130 0 1 {name=l64 lab=enb}
C {lab_pin.sym} 820 100 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mi0n
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l66 lab=enb}
C {lab_pin.sym} 980 100 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1020 130 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 100 0 0 {name=Rbk
L=90.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1200 130 0 0 {name=l71 lab=bd}
C {lab_pin.sym} 1180 100 0 0 {name=l72 lab=vss}
T {RC of about 20 ns, emptied at once by Mdis while en is low} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=Cbk model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l73 lab=bd}
C {lab_pin.sym} 1400 130 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mdis
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l75 lab=bd}
C {lab_pin.sym} -20 300 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 20 330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mi1p
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l80 lab=bd}
C {lab_pin.sym} 220 330 0 1 {name=l81 lab=bdb}
C {lab_pin.sym} 220 300 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mi1n
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l83 lab=bdb}
C {lab_pin.sym} 380 300 0 0 {name=l84 lab=bd}
C {lab_pin.sym} 420 330 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mi2p
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l88 lab=bdb}
C {lab_pin.sym} 620 330 0 1 {name=l89 lab=ed}
C {lab_pin.sym} 620 300 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mi2n
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l91 lab=ed}
C {lab_pin.sym} 780 300 0 0 {name=l92 lab=bdb}
C {lab_pin.sym} 820 330 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=Mpr
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l96 lab=dr}
C {lab_pin.sym} 1020 330 0 1 {name=l97 lab=dr}
C {lab_pin.sym} 1020 300 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpt
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l100 lab=dr}
C {lab_pin.sym} 1220 330 0 1 {name=l101 lab=vc}
C {lab_pin.sym} 1220 300 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=Ci model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l103 lab=vc}
C {lab_pin.sym} 1400 330 0 0 {name=l104 lab=vz}
T {0.4 pF: vc slews down from the full-current start at the tail current over this, so the descent ends 80 to 100 ns after enable and the amplitude is within 1% of final by 130 to 160 ns} 1360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=Rz
L=17.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l105 lab=vz}
C {lab_pin.sym} 0 530 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l107 lab=vss}
T {zero of the integrator: the loop turns back at once when the amplitude falls through its target} -40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Mpb
W=1
L=0.2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l109 lab=vbias}
C {lab_pin.sym} 220 530 0 1 {name=l110 lab=tb}
C {lab_pin.sym} 220 500 0 1 {name=l111 lab=vdd}
T {a fifth of the replica current, so the loop slews fastest at the full-current start; off while vbias sits at vdd} 160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=Mtb
W=1.6
L=1
nf=1
mult=1
ad=0.464
pd=3.78
as=0.464
ps=3.78
nrd=0.1812 nrs=0.1812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 1 {name=l112 lab=tb}
C {lab_pin.sym} 380 500 0 0 {name=l113 lab=tb}
C {lab_pin.sym} 420 530 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mx
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 1 {name=l116 lab=vbias}
C {lab_pin.sym} 580 500 0 0 {name=l117 lab=vc}
C {lab_pin.sym} 620 530 0 1 {name=l118 lab=xs}
C {lab_pin.sym} 620 500 0 1 {name=l119 lab=vss}
T {2/2: with vc at vdd it adds more replica current than ss_cold needs, so every start is at full current} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Men
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 470 0 1 {name=l120 lab=xs}
C {lab_pin.sym} 780 500 0 0 {name=l121 lab=en}
C {lab_pin.sym} 820 530 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=Mh
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l125 lab=en}
C {lab_pin.sym} 1020 530 0 1 {name=l126 lab=vc}
C {lab_pin.sym} 1020 500 0 1 {name=l127 lab=vdd}
T {0.42/20: pulls vc slowly back to vdd while disabled, so the first enable starts at full current} 960 420 0 0 0.2 0.2 {}
