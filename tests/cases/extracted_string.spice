* a divider string of four units and a tap, and a resistor pair beside the tank
.subckt string VDD VSS TANKP OUT
X0 VDD a VSS sky130_fd_pr__res_high_po_0p35 l=10
X1 a b VSS sky130_fd_pr__res_high_po_0p35 l=10
X2 b tap VSS sky130_fd_pr__res_high_po_0p35 l=10
X3 tap c VSS sky130_fd_pr__res_high_po_0p35 l=10
X4 c VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
X5 tap VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 OUT d VSS sky130_fd_pr__res_high_po_0p35 l=18
X7 d TANKP VSS sky130_fd_pr__res_high_po_0p35 l=18
X8 OUT e VSS sky130_fd_pr__res_high_po_0p35 l=18
X9 e VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
Cw0 a VSS 4e-15
Cw1 b VDD 3e-15
Cw2 c VSS 2e-15
Cw3 tap VSS 1e-15
Cw4 d TANKP 5e-16
.ends string
