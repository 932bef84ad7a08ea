v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler_load.sch    Powered-down copy of the prescaler input gate} -400 -1560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -1360 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -1320 0 0 {name=p3 lab=vss}
T {C1, R1, M1, M3, M4, M6 and M8 of the prescaler, with the same sizes and
the bias they have while run is low. It loads out_qp, out_in and out_qn
as the powered-down prescaler loads out_ip.} -40 -1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1200 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1230 0 0 {name=l1 sig_type=std_logic lab=gin}
C {lab_pin.sym} 0 -1170 0 0 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1000 0 0 {name=R1 L=54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1030 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 0 -970 0 0 {name=l4 sig_type=std_logic lab=gin}
C {lab_pin.sym} -20 -1000 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1200 0 0 {name=M1 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -1200 0 0 {name=l6 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -1230 0 0 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -1170 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -1200 0 0 {name=l9 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1000 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -1000 0 0 {name=l10 sig_type=std_logic lab=gin}
C {lab_pin.sym} 420 -1030 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -970 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -1000 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l14 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -830 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -770 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -800 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=M6 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -1200 0 0 {name=l18 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 -1230 0 0 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 -1170 0 0 {name=l20 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 -1200 0 0 {name=l21 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1000 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -1000 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 -1030 0 0 {name=l23 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 -970 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -1000 0 0 {name=l25 sig_type=std_logic lab=vss}
