* vco_bank: fixed tank MIM and 2-bit switched MIM bank
.subckt vco_bank TANKP TANKN BAND0 BAND1 VBOFF VBON VDD VSS

* fixed capacitance, two halves turned opposite ways so each tank node sees one bottom plate
* 12.3 um squares, 0.63 pF in all: the drawn core adds about 0.2 pF across the tank, so the
* fixed MIM gives that back and the highest band clears 2.54 GHz with fast transistors and
* high passives
XCF1 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XCF2 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3

* bit 0 control: g0 follows BAND0, b0 sits at VBOFF while the bit is off and at VBON while it is on
* The stage-3 pull-up's source sits at VBOFF with its body at VDD, so at 1.62 V and -40 C it is
* barely above threshold; at 1/0.15 um it took about 300 ns to lift the plates, and 8/0.15 um
* does it within 100 ns.
XI0N1 nb0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P1 nb0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI0N2 g0 nb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P2 g0 nb0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI0N3 b0 g0 VBON VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P3 b0 g0 VBOFF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.44 as=2.16 pd=9.44 ps=14.16

* bit 1 control, same as bit 0, driving two units
XI1N1 nb1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P1 nb1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N2 g1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P2 g1 nb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N3 b1 g1 VBON VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P3 b1 g1 VBOFF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.44 as=2.16 pd=9.44 ps=14.16

* bit 0 unit: 0.28 pF per side in series, about 0.125 pF differential when on
* 11.6 um rather than 10.85 um, so the lowest band reaches 2.33 GHz with slow transistors and low passives
XC0P TANKP u0p sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC0N TANKN u0n sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
* 10 fingers of 5 um: about 12 ohm on at ss_cold, branch Q near 45; off residue about 10% of the unit
XS0 u0p g0 u0n VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* 50 kohm bias: about 130 kohm differential loss while off, far above the tank's 465 ohm
XR0P u0p b0 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR0N u0n b0 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* bit 1, first unit
XC1P TANKP u1p sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC1N TANKN u1n sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XS1 u1p g1 u1n VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XR1P u1p b1 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR1N u1n b1 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* bit 1, second unit
XC2P TANKP u2p sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XC2N TANKN u2n sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
XS2 u2p g1 u2n VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XR2P u2p b1 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR2N u2n b1 VSS sky130_fd_pr__res_high_po w=0.35 l=54
.ends vco_bank
