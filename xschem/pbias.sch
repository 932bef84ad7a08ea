v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pbias.sch    Constant-gm bias of the core PMOS} -400 -520 0 0 0.4 0.4 {}
T {5/0.2 in 2 fingers: replica of the core PMOS at 1:30, about 45 uA so vbias recovers within 10 ns} 80 -360 0 0 0.2 0.2 {}
T {24/0.2, about 5x the replica, with 7.8 kohm in its source: the constant-gm current is the floor under which the amplitude loop (amploop) cannot cut, so it stays below what ff_hot needs} 280 -360 0 0 0.2 0.2 {}
T {NMOS mirror at L = 1 closes the loop} 80 40 0 0 0.2 0.2 {}
T {0.42/4 starter: a few uA into the replica so the zero-current state is left} -300 -60 0 0 0.2 0.2 {}
T {8/0.15: cuts every path while disabled, vbias rises to vdd} 80 240 0 0 0.2 0.2 {}
C {opin.sym} -500 -450 0 0 {name=p1 lab=vbias}
C {ipin.sym} -500 -420 0 0 {name=p2 lab=en}
C {iopin.sym} -500 -390 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Ma
W=5
L=0.2
nf=2
mult=1
ad=0.725
pd=5.58
as=1.45
ps=11.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vbias}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -400 0 0 {name=Rs
L=7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 200 -370 0 0 {name=l6 lab=xs}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mb
W=24
L=0.2
nf=8
mult=1
ad=3.48
pd=26.32
as=4.35
ps=32.9
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 0 {name=l8 lab=xs}
C {lab_pin.sym} 220 -270 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 220 -300 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mc
W=8
L=1
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=vbias}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Md
W=8
L=1
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Men
W=8
L=0.15
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l20 lab=ns}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 200 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mst
W=0.42
L=4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -30 0 0 {name=l24 lab=vbias}
C {lab_pin.sym} -280 30 0 0 {name=l25 lab=ns}
C {lab_pin.sym} -320 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} -280 0 0 0 {name=l27 lab=vss}
T {Enable kick: for about 3 ns after en rises, Mk1 and Mk2 pull vbias down, so the core PMOS gates reach their bias within 10 ns instead of the 40 to 80 ns the starter alone needs} 400 -160 0 0 0.2 0.2 {}
T {1 pF keeps the tank swing on the gate lines out of vbias, which otherwise rectifies it and squegs. It goes to vss, so a fast supply ramp leaves vbias low and the reference settles from above its final current, not through the slow tail from below} 400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=Cd model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=lcd0 lab=vss}
C {lab_pin.sym} 600 -270 0 0 {name=lcd1 lab=vbias}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 0 0 0 {name=Rk
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=lrk0 lab=kd}
C {lab_pin.sym} 450 30 0 0 {name=lrk1 lab=en}
C {lab_pin.sym} 430 0 0 0 {name=lrk2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 120 0 0 {name=Ck model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 90 0 0 {name=lck0 lab=kd}
C {lab_pin.sym} 450 150 0 0 {name=lck1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -20 0 0 {name=Mki1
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
C {lab_pin.sym} 580 -20 0 0 {name=lmki10 lab=kd}
C {lab_pin.sym} 620 -50 0 1 {name=lmki11 lab=vdd}
C {lab_pin.sym} 620 10 0 1 {name=lmki12 lab=kb}
C {lab_pin.sym} 620 -20 0 1 {name=lmki13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=Mki2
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
C {lab_pin.sym} 580 80 0 0 {name=lmki20 lab=kd}
C {lab_pin.sym} 620 50 0 1 {name=lmki21 lab=kb}
C {lab_pin.sym} 620 110 0 1 {name=lmki22 lab=vss}
C {lab_pin.sym} 620 80 0 1 {name=lmki23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -20 0 0 {name=Mk1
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
C {lab_pin.sym} 730 -20 0 0 {name=lmk10 lab=en}
C {lab_pin.sym} 770 -50 0 1 {name=lmk11 lab=vbias}
C {lab_pin.sym} 770 10 0 1 {name=lmk12 lab=kx}
C {lab_pin.sym} 770 -20 0 1 {name=lmk13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 80 0 0 {name=Mk2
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
C {lab_pin.sym} 730 80 0 0 {name=lmk20 lab=kb}
C {lab_pin.sym} 770 50 0 1 {name=lmk21 lab=kx}
C {lab_pin.sym} 770 110 0 1 {name=lmk22 lab=vss}
C {lab_pin.sym} 770 80 0 1 {name=lmk23 lab=vss}
T {Starter: while the reference carries less than about half its current, Mdet cannot hold sg low against Mpu, so Mkh holds kd low and the kick stays on. Once it runs, kd rises through Rk and the kick ends about 3 ns later. No edge is needed, so a supply ramp with en tied high starts the reference too} -900 -220 0 0 0.2 0.2 {}
T {0.42/5 pull-up, 0.9 to 2 uA: 40 to 57% of what Mdet sinks at the final current. Its source is en, so sg stays low while disabled and an enable edge gets the plain 3 ns kick} -900 -160 0 0 0.2 0.2 {}
T {0.5/1 sense, Md's current over 16} -900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=Mpu
W=0.42
L=5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -680 -330 0 1 {name=lmpu0 lab=en}
C {lab_pin.sym} -680 -270 0 1 {name=lmpu1 lab=sg}
C {lab_pin.sym} -720 -300 0 0 {name=lmpu2 lab=vss}
C {lab_pin.sym} -680 -300 0 1 {name=lmpu3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=Mdet
W=1.5
L=1
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.193 nrs=0.193
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -680 -30 0 1 {name=lmdet0 lab=sg}
C {lab_pin.sym} -680 30 0 1 {name=lmdet1 lab=vss}
C {lab_pin.sym} -720 0 0 0 {name=lmdet2 lab=nb}
C {lab_pin.sym} -680 0 0 1 {name=lmdet3 lab=vss}
T {2/0.15 holds kd under the inverter's threshold against Rk} 330 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 220 0 0 {name=Mkh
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
C {lab_pin.sym} 470 190 0 1 {name=lmkh0 lab=kd}
C {lab_pin.sym} 470 250 0 1 {name=lmkh1 lab=vss}
C {lab_pin.sym} 430 220 0 0 {name=lmkh2 lab=sg}
C {lab_pin.sym} 470 220 0 1 {name=lmkh3 lab=vss}
