v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler.sch    Divide-by-16 prescaler of out_ip on vddd} -400 -1560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -1360 0 0 {name=p2 lab=run}
C {opin.sym} -400 -1320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -1280 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -1240 0 0 {name=p5 lab=vss}
T {Input gate and its bias} -40 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1200 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1230 0 0 {name=l1 sig_type=std_logic lab=gin}
C {lab_pin.sym} 0 -1170 0 0 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1000 0 0 {name=R1 L=54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1030 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 0 -970 0 0 {name=l4 sig_type=std_logic lab=gin}
C {lab_pin.sym} -20 -1000 0 0 {name=l5 sig_type=std_logic lab=vss}
T {C1 3x3 um and R1 about 60k: out_ip reaches only 0.07 to 1.06 V at ss_cold,
so it is AC-coupled onto gin and biased at ref, the level at which
the input gate's output equals its input, from the replica M6, M8.
A 20k R1 loaded out_ip through C1 and cost about half a point of swing at ss_cold.} 60 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1200 0 0 {name=M1 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -1200 0 0 {name=l6 sig_type=std_logic lab=runb}
C {lab_pin.sym} 420 -1230 0 0 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -1170 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -1200 0 0 {name=l9 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -1200 0 0 {name=l10 sig_type=std_logic lab=run}
C {lab_pin.sym} 820 -1230 0 0 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 -1170 0 0 {name=l12 sig_type=std_logic lab=runb}
C {lab_pin.sym} 820 -1200 0 0 {name=l13 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1000 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -1000 0 0 {name=l14 sig_type=std_logic lab=gin}
C {lab_pin.sym} 420 -1030 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -970 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -1000 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l18 sig_type=std_logic lab=runb}
C {lab_pin.sym} 420 -830 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -770 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -800 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -1000 0 0 {name=l218 sig_type=std_logic lab=run}
C {lab_pin.sym} 820 -1030 0 0 {name=l219 sig_type=std_logic lab=runb}
C {lab_pin.sym} 820 -970 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -1000 0 0 {name=l221 sig_type=std_logic lab=vss}
T {M1 0.8/0.15 load, M3 1/0.15 lvt: ratioed input gate. Only an nfet gate
sits on out_ip, about 1.5 fF, because every fF there costs swing at ss_cold.
M4 holds ckb low and M1 is off while run is low, so nothing toggles or leaks.} 460 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=M5 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1200 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 -1230 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 -1170 0 0 {name=l24 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1220 -1200 0 0 {name=l25 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1200 0 0 {name=M6 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -1200 0 0 {name=l26 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1620 -1230 0 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 -1170 0 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 -1200 0 0 {name=l29 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1000 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 -1030 0 0 {name=l31 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1220 -970 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -1000 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -800 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -800 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 -830 0 0 {name=l35 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 -770 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -800 0 0 {name=l37 sig_type=std_logic lab=vss}
T {M6, M8: replica of M1, M3 with gate and drain tied, so ref tracks
the trip point over corners (0.9 V at ss_cold). With run low, ref and gin fall to vss.
M5 1.2/0.15, M7 0.6/0.15: trip near the middle of the ckb swing.} 1260 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1200 0 0 {name=M9 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -1200 0 0 {name=l38 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2020 -1230 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 -1170 0 0 {name=l40 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 -1200 0 0 {name=l41 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1000 0 0 {name=M10 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -1000 0 0 {name=l42 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2020 -1030 0 0 {name=l43 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 -970 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -1000 0 0 {name=l45 sig_type=std_logic lab=vss}
T {M9 2.5/0.15, M10 1.2/0.15: drive the four clock gates of stage 1.} 2060 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1000 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -1000 0 0 {name=l46 sig_type=std_logic lab=run}
C {lab_pin.sym} 2420 -1030 0 0 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2420 -970 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -1000 0 0 {name=l49 sig_type=std_logic lab=vss}
T {M11 4/0.15 footer of the four stages: with run low their dynamic nodes
would drift to mid-rail and draw crowbar current, so their ground is cut.} 2460 -1120 0 0 0.2 0.2 {}
T {Stage 1, TSPC divide by 2 on ck: 0.84 n, 1.26 p, 1.68 p stack} 400 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l50 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 -630 0 0 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -570 0 0 {name=l52 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 -600 0 0 {name=l53 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 -430 0 0 {name=l55 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 -370 0 0 {name=l56 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 -400 0 0 {name=l57 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l58 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 -230 0 0 {name=l59 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 -170 0 0 {name=l60 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 -200 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M15 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l62 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 -630 0 0 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 -570 0 0 {name=l64 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 -600 0 0 {name=l65 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l66 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 -430 0 0 {name=l67 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 -370 0 0 {name=l68 sig_type=std_logic lab=m1}
C {lab_pin.sym} 820 -400 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 -230 0 0 {name=l71 sig_type=std_logic lab=m1}
C {lab_pin.sym} 820 -170 0 0 {name=l72 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 -200 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l74 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -630 0 0 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 -570 0 0 {name=l76 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1220 -600 0 0 {name=l77 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 -430 0 0 {name=l79 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1220 -370 0 0 {name=l80 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 -400 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l82 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -230 0 0 {name=l83 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 -170 0 0 {name=l84 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 -200 0 0 {name=l85 sig_type=std_logic lab=vss}
T {Stage 2 on y1: 0.64 n, 0.84 p, 1.0 p stack, at half the rate} 1600 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l86 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1620 -630 0 0 {name=l87 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 -570 0 0 {name=l88 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1620 -600 0 0 {name=l89 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l90 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1620 -430 0 0 {name=l91 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1620 -370 0 0 {name=l92 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1620 -400 0 0 {name=l93 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M23 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l94 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1620 -230 0 0 {name=l95 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1620 -170 0 0 {name=l96 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 -200 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -600 0 0 {name=l98 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2020 -630 0 0 {name=l99 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 -570 0 0 {name=l100 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2020 -600 0 0 {name=l101 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l102 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2020 -430 0 0 {name=l103 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2020 -370 0 0 {name=l104 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2020 -400 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l106 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2020 -230 0 0 {name=l107 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2020 -170 0 0 {name=l108 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2020 -200 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l110 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2420 -630 0 0 {name=l111 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 -570 0 0 {name=l112 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2420 -600 0 0 {name=l113 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M28 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l114 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2420 -430 0 0 {name=l115 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2420 -370 0 0 {name=l116 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2420 -400 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M29 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l118 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2420 -230 0 0 {name=l119 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2420 -170 0 0 {name=l120 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2420 -200 0 0 {name=l121 sig_type=std_logic lab=vss}
T {Stage 3 on y2: 0.42 n, 0.64 p, 0.84 p stack} 400 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l122 sig_type=std_logic lab=y3}
C {lab_pin.sym} 420 70 0 0 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 130 0 0 {name=l124 sig_type=std_logic lab=p3}
C {lab_pin.sym} 420 100 0 0 {name=l125 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l126 sig_type=std_logic lab=y2}
C {lab_pin.sym} 420 270 0 0 {name=l127 sig_type=std_logic lab=p3}
C {lab_pin.sym} 420 330 0 0 {name=l128 sig_type=std_logic lab=a3}
C {lab_pin.sym} 420 300 0 0 {name=l129 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l130 sig_type=std_logic lab=y3}
C {lab_pin.sym} 420 470 0 0 {name=l131 sig_type=std_logic lab=a3}
C {lab_pin.sym} 420 530 0 0 {name=l132 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 500 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M33 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l134 sig_type=std_logic lab=y2}
C {lab_pin.sym} 820 70 0 0 {name=l135 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 130 0 0 {name=l136 sig_type=std_logic lab=b3}
C {lab_pin.sym} 820 100 0 0 {name=l137 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l138 sig_type=std_logic lab=a3}
C {lab_pin.sym} 820 270 0 0 {name=l139 sig_type=std_logic lab=b3}
C {lab_pin.sym} 820 330 0 0 {name=l140 sig_type=std_logic lab=m3}
C {lab_pin.sym} 820 300 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l142 sig_type=std_logic lab=y2}
C {lab_pin.sym} 820 470 0 0 {name=l143 sig_type=std_logic lab=m3}
C {lab_pin.sym} 820 530 0 0 {name=l144 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 500 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M36 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l146 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 70 0 0 {name=l147 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 130 0 0 {name=l148 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1220 100 0 0 {name=l149 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l150 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1220 270 0 0 {name=l151 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1220 330 0 0 {name=l152 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 300 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l154 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 470 0 0 {name=l155 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 530 0 0 {name=l156 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 500 0 0 {name=l157 sig_type=std_logic lab=vss}
T {Stage 4 on y3, same sizes as stage 3} 1600 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l158 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1620 70 0 0 {name=l159 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 130 0 0 {name=l160 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1620 100 0 0 {name=l161 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l162 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1620 270 0 0 {name=l163 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1620 330 0 0 {name=l164 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1620 300 0 0 {name=l165 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l166 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1620 470 0 0 {name=l167 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1620 530 0 0 {name=l168 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 500 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l170 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2020 70 0 0 {name=l171 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 130 0 0 {name=l172 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2020 100 0 0 {name=l173 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l174 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2020 270 0 0 {name=l175 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2020 330 0 0 {name=l176 sig_type=std_logic lab=m4}
C {lab_pin.sym} 2020 300 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l178 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2020 470 0 0 {name=l179 sig_type=std_logic lab=m4}
C {lab_pin.sym} 2020 530 0 0 {name=l180 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2020 500 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l182 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2420 70 0 0 {name=l183 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 130 0 0 {name=l184 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2420 100 0 0 {name=l185 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l186 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2420 270 0 0 {name=l187 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2420 330 0 0 {name=l188 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2420 300 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l190 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2420 470 0 0 {name=l191 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2420 530 0 0 {name=l192 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2420 500 0 0 {name=l193 sig_type=std_logic lab=vss}
T {Output gate on vddd} 400 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l194 sig_type=std_logic lab=y4}
C {lab_pin.sym} 420 770 0 0 {name=l195 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 830 0 0 {name=l196 sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 800 0 0 {name=l197 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l198 sig_type=std_logic lab=run}
C {lab_pin.sym} 820 770 0 0 {name=l199 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 830 0 0 {name=l200 sig_type=std_logic lab=ob}
C {lab_pin.sym} 820 800 0 0 {name=l201 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l202 sig_type=std_logic lab=y4}
C {lab_pin.sym} 420 970 0 0 {name=l203 sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 1030 0 0 {name=l204 sig_type=std_logic lab=ox}
C {lab_pin.sym} 420 1000 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l206 sig_type=std_logic lab=run}
C {lab_pin.sym} 420 1170 0 0 {name=l207 sig_type=std_logic lab=ox}
C {lab_pin.sym} 420 1230 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l210 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1220 770 0 0 {name=l211 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 830 0 0 {name=l212 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 800 0 0 {name=l213 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l214 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1220 970 0 0 {name=l215 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 1030 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l217 sig_type=std_logic lab=vss}
T {M48 to M53: y4 gated by run on the always-on supply, so out
stays low while the stages float with their footer off.} 1260 880 0 0 0.2 0.2 {}
