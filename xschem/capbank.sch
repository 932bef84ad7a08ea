v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank.sch    Two-bit switched MIM array across the tank} -700 -600 0 0 0.4 0.4 {}
T {LSB (b0)} -700 -120 0 0 0.3 0.3 {}
T {MSB (b1)} -700 480 0 0 0.3 0.3 {}
T {Bottom plates (c1) face the switch, so their substrate parasitic sits behind it and never loads the tank directly.} -200 -500 0 0 0.2 0.2 {}
T {Switch nodes are biased from the complement, high while off to reverse-bias the junctions and low while on for full gate drive. While on, 16/0.15 clamps hold them at vss through the enable step of the tank, so the junctions never forward-bias. The clamps take their gate from the bit pin, because from g the clamp and the bias resistor latch the driver.} -200 -470 0 0 0.2 0.2 {}
T {Drivers use L = 0.5 because L = 0.15 inverters leaked about 170 nA at ff_hot with the code static.} -200 -440 0 0 0.2 0.2 {}
T {0.36 pF each, in series they give the 0.16 pF LSB step at tt} 20 -20 0 0 0.2 0.2 {}
T {104/0.15 in 13 fingers holds Q at 30 at ss_cold with both bits on, odd nf keeps drain and source alike} 170 140 0 0 0.2 0.2 {}
T {L = 5 (5.5 kohm) returns an off bit's switch nodes to vdd within 15 ns after enable, code 0 loads the tank with about 6 kohm in all} 20 320 0 0 0.2 0.2 {}
T {8/0.5 and 2/0.5 charge the switch nodes through the bias resistors} -600 160 0 0 0.2 0.2 {}
T {4/0.5 and 2/0.5 turn the switch on within about 4 ns of the bit, since the clamps load the tank until it is on} -300 180 0 0 0.2 0.2 {}
T {0.73 pF each, in series they give the 0.32 pF MSB step at tt} 20 580 0 0 0.2 0.2 {}
T {208/0.15 in 27 fingers, twice the LSB so both bits have the same Q} 170 740 0 0 0.2 0.2 {}
T {L = 2.5 (3.8 kohm), for about twice the LSB node capacitance} 20 920 0 0 0.2 0.2 {}
T {8/0.5 and 2/0.5 charge the switch nodes through the bias resistors} -600 760 0 0 0.2 0.2 {}
T {4/0.5 and 2/0.5 turn the switch on within about 4 ns of the bit, since the clamps load the tank until it is on} -300 780 0 0 0.2 0.2 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=op}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=on}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=b1}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=b0}
C {iopin.sym} -700 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -350 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=13.35
L=13.35
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=op}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sw0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2
W=13.35
L=13.35
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=on}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=sw0n}
C {sky130_fd_pr/nfet_01v8.sym} 130 150 0 0 {name=M1
W=104
L=0.15
nf=13
mult=1
ad=16.24
pd=116.06
as=16.24
ps=116.06
nrd=0.0028 nrs=0.0028
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 110 150 0 0 {name=l5 lab=g0}
C {lab_pin.sym} 150 120 0 1 {name=l6 lab=sw0p}
C {lab_pin.sym} 150 180 0 1 {name=l7 lab=sw0n}
C {lab_pin.sym} 150 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R1
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=sw0p}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=b0b}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=R2
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l12 lab=sw0n}
C {lab_pin.sym} 300 330 0 1 {name=l13 lab=b0b}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=Mp1
W=8
L=0.5
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -420 0 0 0 {name=l15 lab=b0}
C {lab_pin.sym} -380 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -380 30 0 1 {name=l17 lab=b0b}
C {lab_pin.sym} -380 0 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=Mn1
W=2
L=0.5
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
C {lab_pin.sym} -420 100 0 0 {name=l19 lab=b0}
C {lab_pin.sym} -380 70 0 1 {name=l20 lab=b0b}
C {lab_pin.sym} -380 130 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 0 0 0 {name=Mp2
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
C {lab_pin.sym} -270 0 0 0 {name=l23 lab=b0b}
C {lab_pin.sym} -230 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -230 30 0 1 {name=l25 lab=g0}
C {lab_pin.sym} -230 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 100 0 0 {name=Mn2
W=2
L=0.5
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
C {lab_pin.sym} -270 100 0 0 {name=l27 lab=b0b}
C {lab_pin.sym} -230 70 0 1 {name=l28 lab=g0}
C {lab_pin.sym} -230 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -230 100 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C3
W=18.95
L=18.95
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 0 570 0 0 {name=l31 lab=op}
C {lab_pin.sym} 0 630 0 0 {name=l32 lab=sw1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C4
W=18.95
L=18.95
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 300 570 0 1 {name=l33 lab=on}
C {lab_pin.sym} 300 630 0 1 {name=l34 lab=sw1n}
C {sky130_fd_pr/nfet_01v8.sym} 130 750 0 0 {name=M2
W=208
L=0.15
nf=27
mult=1
ad=31.28
pd=223.82
as=31.28
ps=223.82
nrd=0.0014 nrs=0.0014
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 110 750 0 0 {name=l35 lab=g1}
C {lab_pin.sym} 150 720 0 1 {name=l36 lab=sw1p}
C {lab_pin.sym} 150 780 0 1 {name=l37 lab=sw1n}
C {lab_pin.sym} 150 750 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=R3
L=2.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l39 lab=sw1p}
C {lab_pin.sym} 0 930 0 0 {name=l40 lab=b1b}
C {lab_pin.sym} -20 900 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=R4
L=2.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 870 0 1 {name=l42 lab=sw1n}
C {lab_pin.sym} 300 930 0 1 {name=l43 lab=b1b}
C {lab_pin.sym} 280 900 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=Mp3
W=8
L=0.5
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -420 600 0 0 {name=l45 lab=b1}
C {lab_pin.sym} -380 570 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -380 630 0 1 {name=l47 lab=b1b}
C {lab_pin.sym} -380 600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 700 0 0 {name=Mn3
W=2
L=0.5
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
C {lab_pin.sym} -420 700 0 0 {name=l49 lab=b1}
C {lab_pin.sym} -380 670 0 1 {name=l50 lab=b1b}
C {lab_pin.sym} -380 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -380 700 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 600 0 0 {name=Mp4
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
C {lab_pin.sym} -270 600 0 0 {name=l53 lab=b1b}
C {lab_pin.sym} -230 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -230 630 0 1 {name=l55 lab=g1}
C {lab_pin.sym} -230 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 700 0 0 {name=Mn4
W=2
L=0.5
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
C {lab_pin.sym} -270 700 0 0 {name=l57 lab=b1b}
C {lab_pin.sym} -230 670 0 1 {name=l58 lab=g1}
C {lab_pin.sym} -230 730 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -230 700 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=Md0p
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 100 0 0 {name=lmd0p0 lab=b0}
C {lab_pin.sym} 520 70 0 1 {name=lmd0p1 lab=sw0p}
C {lab_pin.sym} 520 130 0 1 {name=lmd0p2 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=lmd0p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=Md0n
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 630 100 0 0 {name=lmd0n0 lab=b0}
C {lab_pin.sym} 670 70 0 1 {name=lmd0n1 lab=sw0n}
C {lab_pin.sym} 670 130 0 1 {name=lmd0n2 lab=vss}
C {lab_pin.sym} 670 100 0 1 {name=lmd0n3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=Md1p
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 700 0 0 {name=lmd1p0 lab=b1}
C {lab_pin.sym} 520 670 0 1 {name=lmd1p1 lab=sw1p}
C {lab_pin.sym} 520 730 0 1 {name=lmd1p2 lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=lmd1p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 700 0 0 {name=Md1n
W=16
L=0.15
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 630 700 0 0 {name=lmd1n0 lab=b1}
C {lab_pin.sym} 670 670 0 1 {name=lmd1n1 lab=sw1n}
C {lab_pin.sym} 670 730 0 1 {name=lmd1n2 lab=vss}
C {lab_pin.sym} 670 700 0 1 {name=lmd1n3 lab=vss}
