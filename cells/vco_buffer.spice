* vco_buffer: CML buffer from the tank to the divider
.subckt vco_buffer TANKP TANKN VBIAS VBB ISS_EN OUTP OUTN VDD VSS

* input coupling
* The bottom plate faces the tank so that its substrate parasitic stays off the gates.
* 206 fF: about 85 % of the tank swing reaches the gates, 46 fF seen per side
XCP GP TANKP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN GN TANKN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias
* 80 kohm: high-pass near 8 MHz, negligible next to the gate loading of the tank
XRBP GP VBB VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRBN GN VBB VSS sky130_fd_pr__res_high_po w=0.35 l=80

* loads
* About 217 ohm rather than 150 ohm, because the tail runs near 2.1 mA at ss_hot with its
* drain at 0.26 V, and low passives at 105 C and 1.62 V take another 7% off the swing.
* The wide body keeps the 3 mA peak at 0.5 mA/um.
XRLP VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.45
XRLN VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.45

* pair
* 36/0.15: overdrive 0.12 to 0.18 V, 27 fF of gate
XMP OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XMN OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* tail, 12 units of the reference
XMT1 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT4 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT5 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT6 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT7 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT8 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT9 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT10 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT11 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT12 TAIL VBIAS SW VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* enable
* 400/0.15: 2 to 3 ohm, since every millivolt here comes out of the tail headroom
XMSW SW ISS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
.ends vco_buffer
