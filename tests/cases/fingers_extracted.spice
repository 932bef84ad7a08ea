* flat netlist in the form signoff extract writes, for the finger merge tests
.subckt cell op on pg spm vctrl gp vdd vss
X1 op pg spm vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.2
X2 spm pg op vdd sky130_fd_pr__pfet_01v8 ad=4 pd=40 as=3 ps=30 w=5 l=0.2
X3 op pg spm vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.2
X4 spm pg op vdd sky130_fd_pr__pfet_01v8 ad=4 pd=40 as=3 ps=30 w=5 l=0.2
X5 op other spm vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.2
X6 op pg spm vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
X7 op pg spm vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=2 l=0.2
X8 vctrl gp vctrl vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=423.4 ps=3.08936k w=5 l=0.5
X9 vctrl gp vctrl vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X20 vdd gp vss sky130_fd_pr__res_high_po_0p35 l=2
Cw0 op pg 1.5e-15
.ends cell
