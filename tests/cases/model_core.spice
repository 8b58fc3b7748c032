* a small vco_core with every kind of net and capacitor that the model sorts
.subckt vco_core TANKP TANKN VTUNE BAND0 BAND1 IREF ISS_EN ISS_1_EN VBB VDD VSS
XMVP VTUNE xvar_gp VTUNE VSS sky130_fd_pr__nfet_01v8 w=384 l=0.35 nf=96
XMVN VTUNE xvar_gn VTUNE VSS sky130_fd_pr__nfet_01v8 w=384 l=0.35 nf=96
XVCP xvar_gp TANKP sky130_fd_pr__cap_mim_m3_1 l=23.65 w=23.65
XVCN xvar_gn TANKN sky130_fd_pr__cap_mim_m3_1 l=23.65 w=23.65
XRP xvar_gp vbv VSS sky130_fd_pr__res_high_po_0p35 l=4.05
XRN xvar_gn vbv VSS sky130_fd_pr__res_high_po_0p35 l=4.05
XMP TANKP TANKN tail VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
XMN tail TANKP TANKN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
XTAIL tail xtail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12
XCF TANKP TANKN sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3
XUP TANKP net_1 sky130_fd_pr__cap_mim_m3_1 l=11.6 w=11.6
XUN TANKN net_2 sky130_fd_pr__cap_mim_m3_1 l=11.6 w=11.6
XSW net_1 xbank_g0 net_2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
XRB1 net_1 xbank_b0 VSS sky130_fd_pr__res_high_po_0p35 l=18
XRB2 net_2 xbank_b0 VSS sky130_fd_pr__res_high_po_0p35 l=18
XBOFF xbank_b0 xbank_g0 vboff VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XBON xbank_b0 xbank_g0 vbon VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDIV VDD vbv VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XDIV2 vbv net_9 VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XDIV3 net_9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XSTR1 VDD xbias_s1 VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XSTR2 xbias_s1 vboff VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XSTR3 vboff net_10 VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XSTR4 net_10 vbon VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XSTR5 vbon VSS VSS sky130_fd_pr__res_high_po_0p35 l=87.4
XCBOFF vboff VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
XCBON vbon VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C1 TANKP TANKN 10f
C2 TANKP VSS 20f
C3 TANKN xvar_gn 2f
C4 xvar_gn net_1 1f
C5 net_2 VSS 3f
C6 TANKN tail 4f
C7 TANKN VTUNE 12f
C8 net_9 VDD 2f
C9 vboff xbank_b0 1f
C10 vbon VSS 5f
.ends vco_core
