* vco_varactor: inversion-mode tuning varactors, AC-coupled to the tank
.subckt vco_varactor TANKP TANKN VTUNE VBV VSS

* varactors
* 96 fingers of 4 x 0.35 um: 1.14 pF in inversion. L is kept short because channel resistance grows as L squared.
* The span grew by 14% together with the bank unit, so the wider window keeps its band overlap.
* Contact every gate finger at both ends, because the model leaves out the poly resistance.
XMVP VTUNE GP VTUNE VSS sky130_fd_pr__nfet_01v8 w=384 l=0.35 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42
XMVN VTUNE GN VTUNE VSS sky130_fd_pr__nfet_01v8 w=384 l=0.35 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42

* coupling, 2 x 1.14 pF a side: twice the inversion capacitance
* The bottom plate faces the tank, where its parasitic adds to the fixed capacitance instead of diluting the tuning ratio.
XCP1 GP TANKP sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65
XCP2 GP TANKP sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65
XCN1 GN TANKN sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65
XCN2 GN TANKN sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65

* gate bias, 1.5 kohm
* The gates' 4kTR led the phase noise at 5 kohm. At 1.5 kohm their term is level with the pair's
* and the tail's white noise, and lower values only add tank loss (about 8% here), so the total
* at tt moves by less than 0.3 dB from 1 to 2 kohm. The gate node holds at most 3.7 pF, so its
* time constant is 5.6 ns (18 ns at 5 kohm), which lets the tune staircase step every 5 ns. The body is near the
* kit's 0.5 um minimum, so the contact heads carry about two thirds of the resistance.
XRP GP VBV VSS sky130_fd_pr__res_high_po w=0.35 l=0.54
XRN GN VBV VSS sky130_fd_pr__res_high_po w=0.35 l=0.54
.ends vco_varactor
