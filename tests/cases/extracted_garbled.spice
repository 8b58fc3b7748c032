* a MOS line with a net missing
.subckt pairs TANKP TANKN TAIL VSS
X0 TANKP TANKN VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=0.9 ps=5.36 w=5 l=0.15
.ends pairs
