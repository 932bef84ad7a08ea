v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {crcore.sch    Current-reuse cross-coupled core} -200 -420 0 0 0.4 0.4 {}
T {60/0.15 in 12 fingers: 1.8 mA at tt from the 1:20 mirror, gm for start-up at ss_cold} 260 -260 0 0 0.2 0.2 {}
T {lvt 40/0.15 in 8 fingers: diode through the primary, Vgs leaves the PMOS 0.8 V} 260 60 0 0 0.2 0.2 {}
T {0.8 pF: couples on to the PMOS gate, 6x its gate capacitance} -60 -140 0 0 0.2 0.2 {}
T {11 kohm: bias settles in 10 ns, loads the tank with over 20 kohm} -330 -140 0 0 0.2 0.2 {}
T {1 pF at each source: coupling phase network, favours Q lagging} 440 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=op}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=on}
C {iopin.sym} -400 -290 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -230 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mp
W=60
L=0.15
nf=12
mult=1
ad=8.7
pd=63.48
as=10.15
ps=74.06
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=sp}
C {lab_pin.sym} 220 -170 0 0 {name=l2 lab=op}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Mn
W=40
L=0.15
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=on}
C {lab_pin.sym} 220 130 0 0 {name=l6 lab=sn}
C {lab_pin.sym} 180 100 0 0 {name=l7 lab=op}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Cc model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=on}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=pg}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 -200 0 0 {name=Rb
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -150 -230 0 0 {name=l11 lab=vbias}
C {lab_pin.sym} -150 -170 0 0 {name=l12 lab=pg}
C {lab_pin.sym} -170 -200 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=Csp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l14 lab=sp}
C {lab_pin.sym} 400 -170 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=Csn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l16 lab=sn}
C {lab_pin.sym} 400 130 0 0 {name=l17 lab=vss}
