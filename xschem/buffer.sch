v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch   AC-coupled self-biased inverter output buffer} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=gin}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=in}
T {C1 8x8 um, about 0.13 pF: keeps 90% of the tank swing on gin.
Bottom plate (c1) faces the low-impedance tank.} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R1 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 -170 0 0 {name=l4 sig_type=std_logic lab=gin}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=vss}
T {R1 about 10k: bias time constant near 1.6 ns with C1.
A longer resistor adds little swing and more input capacitance.} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=M1
L=0.35
W=9
nf=9
mult=1
ad=1.45
pd=12.9
as=1.45
ps=12.9
nrd=0.03222 nrs=0.03222
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -420 0 0 {name=l6 sig_type=std_logic lab=gin}
C {lab_pin.sym} 620 -420 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -450 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -390 0 0 {name=l9 sig_type=std_logic lab=x}
T {M1 9/0.35, 1 um fingers: lvt at its minimum length, since pfet_01v8
at ss_cold (1.5 V, 0 C) leaves the trip point in deep subthreshold.} 660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -260 0 0 {name=M2
L=0.15
W=3.5
nf=1
mult=1
ad=1.015
pd=7.58
as=1.015
ps=7.58
nrd=0.08286 nrs=0.08286
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -260 0 0 {name=l10 sig_type=std_logic lab=gin}
C {lab_pin.sym} 620 -260 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -290 0 0 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 -230 0 0 {name=l13 sig_type=std_logic lab=foot}
T {M2 3.5/0.15: trip point near 0.8 V with M1. Sized for the 0.5 mW
budget at tt, since the tank gives far more than 0.1 V peak.} 660 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M3
L=0.15
W=12
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.02417 nrs=0.02417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -130 0 0 {name=l16 sig_type=std_logic lab=foot}
C {lab_pin.sym} 620 -70 0 0 {name=l17 sig_type=std_logic lab=vss}
T {M3 12/0.15 footer: 20 mV drop at tt. Standard Vt keeps
the disabled leakage of the lvt stage at picoamperes.} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -420 0 0 {name=M6
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -420 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 -420 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -450 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -390 0 0 {name=l21 sig_type=std_logic lab=x}
T {M6 0.5/0.15: pulls x and gin high while disabled.
Minimum size to keep x light.} 1360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 80 0 0 {name=M4
L=0.35
W=10
nf=10
mult=1
ad=1.45
pd=12.9
as=1.74
ps=15.48
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 80 0 0 {name=l22 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 80 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 50 0 0 {name=l24 sig_type=std_logic lab=vh}
C {lab_pin.sym} 620 110 0 0 {name=l25 sig_type=std_logic lab=out}
T {M4 10/0.35: drives 25 fF and the prescaler tap across the rail
at 2.5 GHz, with M7 in series. Its ratio to M5 sets the trip point
of the output stage (out sits near 0.7 V at ss_cold).} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 240 0 0 {name=M5
L=0.15
W=5.5
nf=1
mult=1
ad=1.595
pd=11.58
as=1.595
ps=11.58
nrd=0.05273 nrs=0.05273
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 240 0 0 {name=l26 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 240 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 210 0 0 {name=l28 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=vss}
T {M5 5.5/0.15: pull-down. A trip point below mid-rail gives more
swing at ss_cold than a centred stage (59.6% with M5 at 3.5/0.15).} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 80 0 0 {name=M7
L=0.15
W=40
nf=20
mult=1
ad=5.8
pd=45.8
as=6.38
ps=50.38
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1280 80 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 80 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 50 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 110 0 0 {name=l33 sig_type=std_logic lab=vh}
T {M7 40/0.15 hvt header: M4 is on while disabled, because g2
follows out low, so M7 alone blocks the supply. A pfet_01v8 header
here leaks 0.6 uA per buffer at ff_hot. Wide for its drop at ss_cold.} 1360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=M8
L=0.15
W=1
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
C {lab_pin.sym} 1280 -260 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 -260 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -290 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -230 0 0 {name=l37 sig_type=std_logic lab=enb}
T {M8 1/0.15, M9 0.5/0.15: enable inverter for M7,
static load only.} 1360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M9
L=0.15
W=0.5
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
C {lab_pin.sym} 1280 -100 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 -100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -130 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 -70 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l42 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2000 -370 0 0 {name=l43 sig_type=std_logic lab=x}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -200 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 -170 0 0 {name=l45 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1980 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=M10
L=0.15
W=0.5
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
C {lab_pin.sym} 1280 240 0 0 {name=l47 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 210 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 270 0 0 {name=l50 sig_type=std_logic lab=vss}
T {C2 12x12 um, about 0.3 pF: AC coupling into the output stage,
so the offset between the two stages does not reach out. A 20x20 cap
gave no more swing and slowed the bias after enable.} 2060 -420 0 0 0.2 0.2 {}
T {R2 about 20k: output stage self-bias. At 10k it loads out and
costs swing. With 50k and 20x20 the first output edge after enable
moved from 10 to 50 ns.} 2060 -220 0 0 0.2 0.2 {}
T {M10 0.5/0.15: holds out low while disabled,
since M5 now follows out through R2.} 1360 220 0 0 0.2 0.2 {}
