* vco_bias: always-on varactor, buffer and bank bias
.subckt vco_bias VBV VBB VBOFF VBON VDD VSS

* divider of 50 identical units of 88 kohm (w 0.35, l 87.4): 4.4 Mohm, 0.45 uA at 1.98 V and tt
* VBV = 37/50 VDD rather than 0.8 VDD, because at VTUNE = VDD the depleted varactor
* passes almost the whole tank swing to its gate, and the gate must peak below 1.98 V.
* One unit length for every resistor keeps both ratios set by unit count alone, so they
* track over process and mismatch.
* VDD to VBV, 13 units
XR1 VDD n1 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR7 n6 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR8 n7 n8 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR9 n8 n9 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR10 n9 n10 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR11 n10 n11 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR12 n11 n12 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR13 n12 VBV VSS sky130_fd_pr__res_high_po w=0.35 l=87.4

* VBV to VBB, 1 unit: VBB = 36/50 VDD
XR14 VBV VBB VSS sky130_fd_pr__res_high_po w=0.35 l=87.4

* VBB to VSS, 36 units
XR15 VBB n15 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR16 n15 n16 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR17 n16 n17 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR18 n17 n18 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR19 n18 n19 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR20 n19 n20 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR21 n20 n21 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR22 n21 n22 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR23 n22 n23 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR24 n23 n24 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR25 n24 n25 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR26 n25 n26 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR27 n26 n27 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR28 n27 n28 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR29 n28 n29 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR30 n29 n30 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR31 n30 n31 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR32 n31 n32 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR33 n32 n33 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR34 n33 n34 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR35 n34 n35 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR36 n35 n36 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR37 n36 n37 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR38 n37 n38 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR39 n38 n39 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR40 n39 n40 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR41 n40 n41 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR42 n41 n42 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR43 n42 n43 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR44 n43 n44 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR45 n44 n45 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR46 n45 n46 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR47 n46 n47 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR48 n47 n48 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR49 n48 n49 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XR50 n49 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.4

* Dummies at both ends of the drawn array give the outer units the same neighbours and
* etch as the inner ones. Both ends sit on VSS, so they carry no current.
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.4

* VBV decoupling, 12 units of 30 x 30 um: 22 pF, so the 850 kohm Thevenin corner sits near 9 kHz
XC1 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 VBV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBB decoupling, 3 units: 5.5 pF
XC13 VBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 VBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 VBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bank plate bias, a string of its own with its own reservoirs, so that the charge that the
* bank's switch nodes take on a code change never reaches VBV or the buffer's VBB
* VBOFF = 36/50 VDD for an off switch, VBON = 2/50 VDD for an on switch: an on switch's gate
* sits at VDD, and the tank's common-mode ripple pulls plates at VSS about 20 mV below it
* VDD to VBOFF, 14 units
XRB1 VDD m1 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB2 m1 m2 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB3 m2 m3 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB4 m3 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB5 m4 m5 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB6 m5 m6 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB7 m6 m7 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB8 m7 m8 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB9 m8 m9 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB10 m9 m10 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB11 m10 m11 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB12 m11 m12 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB13 m12 m13 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB14 m13 VBOFF VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
* VBOFF to VBON, 34 units
XRB15 VBOFF m15 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB16 m15 m16 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB17 m16 m17 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB18 m17 m18 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB19 m18 m19 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB20 m19 m20 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB21 m20 m21 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB22 m21 m22 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB23 m22 m23 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB24 m23 m24 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB25 m24 m25 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB26 m25 m26 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB27 m26 m27 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB28 m27 m28 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB29 m28 m29 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB30 m29 m30 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB31 m30 m31 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB32 m31 m32 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB33 m32 m33 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB34 m33 m34 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB35 m34 m35 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB36 m35 m36 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB37 m36 m37 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB38 m37 m38 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB39 m38 m39 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB40 m39 m40 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB41 m40 m41 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB42 m41 m42 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB43 m42 m43 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB44 m43 m44 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB45 m44 m45 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB46 m45 m46 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB47 m46 m47 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB48 m47 VBON VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
* VBON to VSS, 2 units
XRB49 VBON m49 VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRB50 m49 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.4

* dummies at both ends of the second drawn array, on VSS as XRD1 and XRD2
XRD3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.4
XRD4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.4

* VBOFF reservoir, 12 units: 22 pF. Each switch node that turns off takes about 0.45 pC
* from it, so bit 1 dips it about 80 mV; at 5.5 pF the frequency read 1.5 MHz low 100 ns
* after the step to code 0 (ff_cold)
XCB1 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB5 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB6 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB7 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB8 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB9 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB10 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB11 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB12 VBOFF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBON reservoir, 9 units: 16.5 pF. A step from code 0 to code 3 puts 2.7 pC into it at
* once, and at 5.5 pF its jump held the on switches' plates high enough to read 0.85 MHz
* 100 ns later (ff_cold)
XCB13 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB14 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB15 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB16 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB17 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB18 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB19 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB20 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB21 VBON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vco_bias
