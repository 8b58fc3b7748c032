* two-finger pair and a varactor, as Magic writes them
.subckt pairs TANKP TANKN TAIL VTUNE GP VSS
X0 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=0.9 ps=5.36 w=5 l=0.15
X1 TAIL TANKN TANKP VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=1.8 ps=10.72 w=5 l=0.15
X2 TANKN TANKP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=0.9 ps=5.36 w=5 l=0.15
X3 VTUNE GP VTUNE VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=4 l=0.35
X4 VTUNE GP VTUNE VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=4 l=0.35
X5 TANKP GP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 TANKP VSS 1.5e-15
.ends pairs
