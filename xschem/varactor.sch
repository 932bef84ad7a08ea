v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varactor.sch    AC-coupled MOS varactor pair} -420 -420 0 0 0.4 0.4 {}
T {360/0.5 in 72 fingers: 1.5 to 0.37 pF, sized for the 0.23 pF swing, and L 0.5 keeps channel loss low} 160 -270 0 0 0.2 0.2 {}
T {28 x 28 (1.6 pF): sets the 0.15 pF minimum. Bottom plate on the tank keeps its parasitic off the gate} -60 -300 0 0 0.2 0.2 {}
T {2 um (2.4 kohm): the gates recover from the enable step within about 15 ns, 8 kohm across the tank} -260 -330 0 0 0.2 0.2 {}
T {The gates sit at vdd, so the C-V midpoint falls at vctrl = 0.96 V at tt, 0.84 V at ss_cold and 1.09 V at ff_hot.} -420 250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=op}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=on}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Cp model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=op}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -200 0 0 {name=Rp
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -200 -170 0 0 {name=l4 lab=gp}
C {lab_pin.sym} -220 -200 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mp
W=360
L=0.5
nf=72
mult=1
ad=52.2
pd=380.88
as=53.65
ps=391.46
nrd=0.0008 nrs=0.0008
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 180 -200 0 0 {name=l8 lab=gp}
C {lab_pin.sym} 220 -200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=Cn model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=on}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 100 0 0 {name=Rn
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -200 130 0 0 {name=l13 lab=gn}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mn
W=360
L=0.5
nf=72
mult=1
ad=52.2
pd=380.88
as=53.65
ps=391.46
nrd=0.0008 nrs=0.0008
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 220 130 0 0 {name=l16 lab=vctrl}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 220 100 0 0 {name=l18 lab=vss}
