v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pbias.sch    PMOS bias replica for both cores} -400 -520 0 0 0.4 0.4 {}
T {3/0.15: replica of one 5 um core finger at 1:20 per core} 80 -260 0 0 0.2 0.2 {}
T {about 8 kohm: 90 uA reference, 1.8 mA per core at tt} 80 -60 0 0 0.2 0.2 {}
T {2/0.15: cuts the reference while disabled, vbias rises to vdd} 80 140 0 0 0.2 0.2 {}
C {opin.sym} -500 -450 0 0 {name=p1 lab=vbias}
C {ipin.sym} -500 -420 0 0 {name=p2 lab=en}
C {iopin.sym} -500 -390 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mr
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vbias}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rref
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=vbias}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Men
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
C {lab_pin.sym} 20 170 0 0 {name=l8 lab=nref}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 200 0 0 {name=l11 lab=vss}
