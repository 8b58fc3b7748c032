* vco_tail: filtered tail current source, 2 or 3 mA
.subckt vco_tail IREF ISS_EN ISS_1_EN TAIL VDD VSS

* reference diode, the unit that the tail and the buffer mirror
* The unit is 20/2 rather than 5/0.5 for sixteen times the gate area. The tail's current noise
* at 1 MHz falls about 3.5 dB against 10/1, not 6 dB, because the tail devices' own thermal
* noise, a fifth of the total, does not fall with area.
* Every unit of the drawn row has a diffusion of its own with 0.36 um contacted ends, so all
* thirteen see the same edges; the junction areas here and on XM1 and XM2 are those ends.
XD IREF IREF source VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=7.2 as=7.2 pd=40.72 ps=40.72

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
XM2 TAIL gate common VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=57.6 as=57.6 pd=325.76 ps=325.76
XM1 TAIL gate branch VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=28.8 as=28.8 pd=162.88 ps=162.88

* series switches, 20 um fingers, which halve the extracted device count against 10 um ones
* XS0 is 800 um (about 1 ohm) rather than 5 ohm because one replica serves both modes. At 4 ohm
* the 3 mA mode sat 3 % below the 2 mA mode and fell out of its window. XS1 at 400 um adds 2 mV.
XS0 common ISS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=40 ad=144 as=151.2 pd=814.4 ps=855.12
XS1 branch ISS_1_EN common VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=72 as=79.2 pd=407.2 ps=447.92

* enable kick compensation
* When ISS_EN rises, the channels of the switched tail units form from the filter capacitor and
* the tail would sag about 11 % in low-current mode and 22 % in high-current mode (from the
* sweep's slopes at tt), recovering over the filter's 5 us. Each branch gets a device on the filter node whose channel vanishes on
* the edge that forms the branch's channels and gives the charge back. In triode at the full gate
* voltage a device holds about 3/2 of a saturated unit's charge per area, so each starts at 2/3
* of its branch's gate area and was then set by a sweep on the extracted core, which holds the
* kick within 0.8 % in both modes at every corner.
* XK2 stands for XM2's 8 units: 320 um2 gives 213 um2, and the sweep gave 225 um2.
XK2 ISS_EN gate ISS_EN VSS sky130_fd_pr__nfet_01v8 w=112.5 l=2 nf=6 ad=20.25 as=27 pd=114.66 ps=152.88

* XK1 stands for XM1's 4 units: 160 um2 gives 107 um2, and the sweep gave 100 um2, since XPULL's
* channel adds a little. Its channel node follows ISS_EN through XPASS only while ISS_1_EN is
* high. The node only has to pass about 0.3 V to empty XK1, so XPASS's threshold drop does no
* harm.
XK1 kick gate kick VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=5 ad=10.8 as=10.8 pd=62.16 ps=62.16
XPASS kick ISS_1_EN ISS_EN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.44 as=1.44 pd=8.72 ps=8.72

* XPULL holds kick at VSS while XPASS is off. We use a long device on the filter node rather than
* a res_high_po, which would need about 250 um of poly for 250 kohm and draw 4 uA from ISS_EN in
* high-current mode. This one draws about 1.2 uA there and nothing in standby.
XPULL kick gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
.ends vco_tail
