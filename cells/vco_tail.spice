* vco_tail: filtered tail current source, 2 or 3 mA
.subckt vco_tail IREF ISS_EN ISS_1_EN TAIL VDD VSS

* reference diode, the unit that the tail and the buffer mirror
* The unit is 10/1 rather than 5/0.5 for four times the gate area, which takes the tail's
* current noise at 1 MHz down about 3.4 dB.
* Every unit of the drawn row has a diffusion of its own with 0.36 um contacted ends, so all
* thirteen see the same edges; the junction areas here and on XM1 and XM2 are those ends.
XD IREF IREF source VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=3.6 as=3.6 pd=20.72 ps=20.72

* replica switch, six 10 um fingers; its junction areas and the tail switches' are those of the
* drawn 0.36 um regions, sources at both ends
* 60 um drops about 3 mV, a little more than the tail switches (2 to 5 mV). The output slope of
* the tail over the TAIL range already takes 3.5 % of the 6 % window, so this width was set in
* simulation to centre both modes.
XREPLICA source VDD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=10.8 as=14.4 pd=62.16 ps=82.88

* gate filter, 251 kohm and 20 pF, about 32 kHz
XR1 IREF filter VSS sky130_fd_pr__res_high_po w=0.35 l=125
XR2 filter gate VSS sky130_fd_pr__res_high_po w=0.35 l=125
XC1 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail devices, 8 and 4 units
XM2 TAIL gate common VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=28.8 as=28.8 pd=165.76 ps=165.76
XM1 TAIL gate branch VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=14.4 as=14.4 pd=82.88 ps=82.88

* series switches, 20 um fingers, which halve the extracted device count against 10 um ones
* XS0 is 800 um (about 1 ohm) rather than 5 ohm because one replica serves both modes. At 4 ohm
* the 3 mA mode sat 3 % below the 2 mA mode and fell out of its window. XS1 at 400 um adds 2 mV.
XS0 common ISS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=40 ad=144 as=151.2 pd=814.4 ps=855.12
XS1 branch ISS_1_EN common VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=72 as=79.2 pd=407.2 ps=447.92

* enable kick compensation
* When ISS_EN rises, the tail devices' channels form from the filter capacitor and the tail
* sags for about 5 us. XK sits on the same node with ISS_EN on its source and drain, so its
* channel vanishes on the same edge and gives the charge back. In triode at the full gate
* voltage it holds about 1.6 times the charge of a saturated tail unit, so its six units stand
* for about ten, between the 8 units that switch in low-current mode and the 12 in high-current
* mode, which leaves a small overshoot in the one and a small sag in the other.
XK ISS_EN gate ISS_EN VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=10.8 as=14.4 pd=62.16 ps=82.88
.ends vco_tail
