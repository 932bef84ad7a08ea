v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable.sch    Core footers, enable driver, vdd decoupling} -400 -520 0 0 0.4 0.4 {}
T {en driver: 1x then 6x, about 0.3 ns into both footers and the buffers} -200 -300 0 0 0.2 0.2 {}
T {160/0.15 in 32 fingers: under 5 ohm at ss_cold, one per core so the cores share no ground} 200 -100 0 0 0.2 0.2 {}
T {101 pF: 0.6 ohm at 2.5 GHz, keeps the cores' supply currents apart} 600 -100 0 0 0.2 0.2 {}
C {ipin.sym} -500 -450 0 0 {name=p1 lab=en}
C {opin.sym} -500 -420 0 0 {name=p2 lab=ena}
C {iopin.sym} -500 -390 0 0 {name=p3 lab=footi}
C {iopin.sym} -500 -360 0 0 {name=p4 lab=footq}
C {iopin.sym} -500 -330 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=Mp1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -170 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -320 -200 0 0 {name=l3 lab=en}
C {lab_pin.sym} -280 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=Mn1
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
C {lab_pin.sym} -280 -130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -280 -70 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l7 lab=en}
C {lab_pin.sym} -280 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=Mp2
W=12
L=0.15
nf=4
mult=1
ad=1.74
pd=13.16
as=2.61
ps=19.74
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -170 0 0 {name=l10 lab=ena}
C {lab_pin.sym} -120 -200 0 0 {name=l11 lab=enb}
C {lab_pin.sym} -80 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=Mn2
W=6
L=0.15
nf=2
mult=1
ad=0.87
pd=6.58
as=1.74
ps=13.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -130 0 0 {name=l13 lab=ena}
C {lab_pin.sym} -80 -70 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -120 -100 0 0 {name=l15 lab=enb}
C {lab_pin.sym} -80 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mfi
W=160
L=0.15
nf=32
mult=1
ad=23.2
pd=169.3
as=24.65
ps=179.9
nrd=0.00181 nrs=0.00181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=footi}
C {lab_pin.sym} 220 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l19 lab=ena}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mfq
W=160
L=0.15
nf=32
mult=1
ad=23.2
pd=169.3
as=24.65
ps=179.9
nrd=0.00181 nrs=0.00181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=footq}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=ena}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cdec model=cap_mim_m3_1 W=25 L=25 MF=80 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=vss}
