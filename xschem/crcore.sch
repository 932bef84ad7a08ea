v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {crcore.sch    Current-reuse cross-coupled core} -200 -420 0 0 0.4 0.4 {}
T {150/0.2 in 30 fingers: 1.38 mA at tt from the 1:50 mirror, L = 0.2 halves gds} 260 -260 0 0 0.2 0.2 {}
T {lvt 240/0.25 in 48 fingers: diode through the primary, 22 mS at tt and 19 mS at ss_cold, L = 0.25 for low gds} 260 60 0 0 0.2 0.2 {}
T {0.25 pF: about half the tank swing on the PMOS gate against its gate and wiring capacitance, which limits the current rise while oscillating at tt; 10 x 10 left the extracted core 4.5 points short of swing at ss_cold} -60 -140 0 0 0.2 0.2 {}
T {4.6 kohm: the gate follows the bias kick within 5 ns, loads the tank with about 10 kohm} -330 -140 0 0 0.2 0.2 {}
T {Coupling phase network: 10 ohm and 3 pF at each source delay the injected current by 24 to 36 degrees over the band at tt, which favours Q lagging} 300 -330 0 0 0.2 0.2 {}
T {0.21 pF each way: fixed tank capacitance, antiparallel so op and on see the same bottom plate; sized with the extracted core's wiring so that the band is centred between ss_hot and ff_hot} 600 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=op}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=on}
C {iopin.sym} -400 -290 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -230 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mp
W=150
L=0.2
nf=30
mult=1
ad=21.75
pd=158.7
as=23.2
ps=169.3
nrd=0.00193 nrs=0.00193
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=spm}
C {lab_pin.sym} 220 -170 0 0 {name=l2 lab=op}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Mn
W=240
L=0.25
nf=48
mult=1
ad=34.8
pd=253.9
as=36.25
ps=264.5
nrd=0.001208 nrs=0.001208
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=on}
C {lab_pin.sym} 220 130 0 0 {name=l6 lab=snm}
C {lab_pin.sym} 180 100 0 0 {name=l7 lab=op}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Cc model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=on}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=pg}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 -200 0 0 {name=Rb
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -150 -230 0 0 {name=l11 lab=vbias}
C {lab_pin.sym} -150 -170 0 0 {name=l12 lab=pg}
C {lab_pin.sym} -170 -200 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=Csp1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l14 lab=spm}
C {lab_pin.sym} 400 -170 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=Csn1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l16 lab=snm}
C {lab_pin.sym} 400 130 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=Ctp model=cap_mim_m3_1 W=10.1 L=10.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l18 lab=op}
C {lab_pin.sym} 600 -170 0 0 {name=l19 lab=on}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=Ctn model=cap_mim_m3_1 W=10.1 L=10.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l20 lab=on}
C {lab_pin.sym} 700 -170 0 0 {name=l21 lab=op}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -200 0 0 {name=Csp2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l22 lab=spm}
C {lab_pin.sym} 480 -170 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=Csn2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l24 lab=snm}
C {lab_pin.sym} 480 130 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 320 -280 0 0 {name=Rsp
W=5
L=1
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -310 0 0 {name=l26 lab=sp}
C {lab_pin.sym} 320 -250 0 0 {name=l27 lab=spm}
C {sky130_fd_pr/res_generic_po.sym} 320 180 0 0 {name=Rsn
W=5
L=1
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 150 0 0 {name=l28 lab=snm}
C {lab_pin.sym} 320 210 0 0 {name=l29 lab=sn}
