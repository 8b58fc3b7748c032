# Design failures

Each failure met while designing, with its cause and fix. Figures are from the schematic, from development runs (`signoff sim`) of the bench named in each note.

## Circuits

**Pair transconductance short of budget.** The plan asked for 15 mS per device at 1 mA at ss_hot. At L = 0.15 um the pair gives 13.5 mS at W = 120 um and only 14.2 mS at 160 um, because the body effect (source near 0.7 V) and 105 C hold gm/Id near 13. We kept W = 120 um (24 fingers of 5 um) to limit the tank capacitance. The small-signal loop gain at ss_hot in the lowest band is about 1.9 instead of 2, and the start-up bench still settles in 10.8 ns there.

**Tank capacitance too small.** The first whole-circuit tune bench at tt oscillated from 2.36 to 2.84 GHz instead of 2.23 to 2.66 GHz, since the pair, buffer and wiring added less than the plan's 0.35 pF. The fixed MIM was enlarged and the bank unit raised from 0.088 to about 0.11 pF so the window covers the cap corners. After that the edges at ss and ff came within 5 MHz of the 20 MHz margin rows, so the varactor was made 5% larger for more span.

**Varactor oxide over 1.98 V at VTUNE = VDD.** The oxide bench gave 2.08 V at ff_cold in high-current mode. With VTUNE at VDD the varactor is depleted, so the coupling MIM passes about 94% of the tank swing to the gate, and the gate peaked 0.49 V above VBV = 0.8 VDD. VBV was lowered to 0.74 VDD (18.5 of 25 divider units), which gives 1.92 V. The C-V step moved down by about 0.06 V and its 10% point stays at 0.33 V at ss_cold.

**Tail current off in high-current mode.** With the planned 5 ohm ISS_EN switch the 3 mA mode sat 3.8% low at ss_hot, because one replica switch in the diode leg can match the switch drop of only one mode. The ISS_EN switch is now 800 um (about 1 ohm), the ISS_1_EN switch 400 um, and the replica width was swept to centre both modes within 3%.

**Buffer swing short with 150 ohm loads.** With the pair gates at VBB the buffer tail has only 0.2 to 0.3 V at the ss corners and runs in triode, so it carries 2.1 to 2.8 mA instead of 3 mA. The swing at ss_hot was 256 to 334 mV. The loads were raised to about 195 ohm with a 36 um pair.

**Tuning window closed at the corner crossings.** The tune bench with two VTUNE points gave f_low = 2.348 GHz with slow transistors and low passives (-40 C, 1.62 V) and f_high = 2.540 GHz with fast transistors and high passives (105 C, 1.62 V), against the margin rows' 2.34 and 2.54 GHz. At the locked corners the shifts of the MIMs and the varactor partly cancel, and at these crossings they add up. The fixed MIM went from 14.5 to 14 um squares, and the bank unit (10.85 to 11.6 um) and the varactor (84 to 96 fingers, coupling MIMs 22.15 to 23.65 um) grew by 14% together to keep the overlap. The worst ends became 2.318 and 2.584 GHz on the schematic, and both crossings are corners of the sign-off.

**Bias slower to settle than estimated.** A development run of the powerup bench with ISS_EN at 100 us found VBV still 38 mV (2.8%) from its settled value at tt. The estimate of about 18 us counted only the 22 pF on VBV, but VBB's decoupling and the varactor coupling and bank MIMs behind both nodes charge through the same divider, so the time constant is 29 us. ISS_EN in the bench now rises at 250 us, and the wait was set to 200 us against a worst settling time of 179 us on the schematic and 188 us on the extracted core (both at a crossing). The wait is now set by frequency (Power-up wait short by frequency, below).

**Buffer swing short at a crossing.** On the extracted core the buffer gave 351 mV with slow transistors and low passives at 105 C and 1.62 V, against the 360 mV margin, because low passives take about 7% off its res_high_po loads. The loads went from 195 to 217 ohm, which gives 370 mV there.

**Tail unit lengthened alone.** Lengthening only the tail devices to L = 1 um (w 80 and 40) left the diode at 5/0.5 and settled at 2.491 mA at ff_cold, against 1.94 to 2.06 mA. The diode, both tail devices and the buffer's 12 tail units are now one 10/1 unit, which holds 1.999 to 2.046 mA in low-current mode and 2.978 to 3.045 mA in high-current mode over the seven corners (current bench on the extracted core, sign-off run of commit a9b6f19).

**Enable kick from the longer unit.** At 10/1 the tail devices draw four times the channel charge from the filter capacitor when ISS_EN rises, and on a development bench of vco_tail alone the tail sagged 3.9 to 6.8% at 150 ns (tt and ff_cold), against 1.9% at 5/0.5. XK, a 60/1 device with its gate on the filter node and its source and drain on ISS_EN, gives the charge back as its channel vanishes on the same edge. The start-up bench gives -1.48 to +1.73% in both modes at every corner on the extracted core (tail_kick, sign-off run of commit a9b6f19).

**One kick compensator for two modes at 20/2.** At 20/2 the uncompensated kick is near 11% in low-current mode and 22% in high-current mode (extrapolated from a sweep on the extracted core), so one compensator on ISS_EN leaves one mode outside 3% whatever its size, because 8 units switch in one mode and 12 in the other. A second compensator for the 1 mA branch, whose source and drain rise only when ISS_EN and ISS_1_EN are both high (an NMOS pass device from ISS_EN gated by ISS_1_EN, a long NMOS pull-down), held -0.75 to +0.31% at every corner. That design was not kept, for the reasons under Phase-noise target.

**Gate resistors below 1.5 kohm.** The kit's res_high_po needs a body of at least 0.5 um, and at w = 0.35 um its contact heads alone give about 0.96 kohm, so 1 kohm needs the 0.69 um resistor. The model bench gave 0.14 dB worse at tt for 1 kohm than for 1.5 kohm, because the resistors' tank loss (12% against 8.5%) takes back what the gate term gains, so the gate resistors are 1.5 kohm at 0.35 x 0.54 um.

**Phase-noise target.** The design targets are -116 dBc/Hz at every corner and -118 dBc/Hz at tt (model). Three attempts were made on the extracted core after the model took its sensitivities at every grid point, each with a development run of the model bench at tt and ff_cold:

| attempt | tt (dBc/Hz) | ff_cold (dBc/Hz) | result |
|---|---|---|---|
| 10/1 tail unit with XK, 1.5 kohm gate resistors | -116.58 | -113.85 | kept; model agreement 0.47 and 0.37%, knee check 0.5 and 1.5% |
| 20/2 tail unit with two compensators, 1.5 kohm | -117.13 | -115.20 | not kept; model agreement 0.96 and 0.83%, knee check 6.6 and 11.2% |
| attempt 1 with a 1.9 pF MIM from TAIL to VSS | -115.55 | not run | not kept; worse, model agreement 1.76%, knee check 27% |

At ff_cold the tail's noise through the swing at the depletion knee of the C-V step leads (-115.8 dBc/Hz in attempt 1), and at 1 MHz the 20/2 unit lowers the tail's current noise by only 3.5 dB more than the 10/1 unit, because the channel's thermal noise (about a fifth of the power at 20/2) does not fall with gate area. About two thirds of the swing's pull on the frequency at the knee is the pair's own capacitance, which rises with swing. At tt the tail's noise near twice the carrier leads (-122.7 dBc/Hz), and the TAIL capacitor that should shunt it made it worse. The model drives the pair with a tank sinusoid of fixed common mode, while the tail node and the tank's common mode move at twice the carrier, so the more capacitance hangs on the tail node, the less the model holds (attempts 2 and 3). The 20/2 unit also left the planted tail-filter fault only 0.9 dB past the -109 dBc/Hz margin at ff_cold (-108.08). Both targets stay in the pending list with attempt 1's figures.

**On bank switch past the oxide limit.** With both bits on, the oxide bench gave 2.003 V at ff_hot against 1.98 V. An on switch's gate sits at VDD, and its plates sat at VSS, where the tank's common-mode ripple pulled them about 20 mV below ground. The on-state plate bias is now VBON, 2/50 of VDD, and the same run gives 1.924 V (oxide bench on the extracted core, with the new bias entered by hand in the netlist, at ff_hot).

**Bank bias shared with VBV and the buffer.** The off-state plate bias was VBB, one divider unit below VBV, with 5.5 pF. A code-step run on the extracted core at ff_cold (codes 2, 1, 0 and 3 every 260 ns, high-current mode, VTUNE 1.0 V) read the frequency about 10 MHz high 250 ns after the step to code 0, with VBB 276 mV and VBV 63 mV down. The plates now take VBOFF and VBON from a second 50-unit string with reservoirs of their own, and VBV moves by about 1 mV.

**Reservoirs too small for the step charge.** Each switch node moves about 0.45 pC between VBOFF and VBON, so bit 1 takes 1.8 pC and a step from code 0 to code 3 puts 2.7 pC into VBON at once. With 5.5 pF on each tap, the code-step bench read -1.5 MHz 100 ns after the step to code 0 at ff_cold, and with 16.5 pF on VBOFF but 5.5 pF on VBON it read +0.85 MHz after the step to code 3, because VBON's jump held the on switches' plates several hundred millivolts high. VBOFF now has 22 pF and VBON 16.5 pF, and the same bench reads -0.36 and +0.33 MHz there (development runs on the extracted core with the bias entered by hand).

**Plates slow to rise at ss_cold.** At 1.62 V and -40 C the stage-3 pull-up (1/0.15 um) has its source at VBOFF, about 1.17 V, and its body at VDD, so it sat barely above threshold. After a bit turned off, its plates took about 300 ns to reach VBOFF, and their troughs dipped below VSS on the way and opened the off switch a little. The code-step bench read about -3 MHz 100 ns after the steps to codes 1 and 0 at ss_cold and ss_passlow_cold_lowv (20 ps steps). At 8/0.15 it reads -0.68 MHz there (10 ps), within 0.1 MHz of a low-threshold 4/0.35 device that was tried, so the kit's standard device was kept.

**Power-up wait short by frequency.** Settling within 1% does not put the oscillator on frequency, because 1% of VBV is about 13 mV and the static gain peaks near 560 MHz/V. A development run of the wake-up bench with ISS_EN at 200 us after the supply ramp read +2.24 MHz at ff_passhigh_hot_lowv (low-current mode, code 0, VTUNE 0.7 V), with VBV and VBB still 7.4 mV low, where the resistors are high and hot. The wait is now 300 us, and the same run gives +0.19 MHz there and at most 0.11 MHz elsewhere (row powerup_frequency). A faster divider would have cost about 0.5 uA of standby at ff_hot, against 0.62 uA of room under the 2 uA limit.

**VCO gain past the stretch row.** The stretch row allows at most 120 MHz/V in any sub-band. The gain peaks in low-current mode at ss_passlow_cold_lowv, where the tune bench on the extracted core gives 547.7 MHz/V at code 0 near VTUNE 0.575 V, with 80% of that band's 236 MHz span between 0.36 and 0.79 V. Three attempts were made, each a development run of the tune bench at that corner (`signoff sim signoff/cievco24.toml tune --corner ss_passlow_cold_lowv --samples 0 --at iss1_en=0`, with `--schematic` where the table says so):

| attempt | netlist | peak gain (MHz/V) | f_low (GHz) | f_high (GHz) | smallest overlap (%) |
|---|---|---|---|---|---|
| present design, VBV at 37/50 of VDD | extracted core | 547.7 | 2.287 | 2.802 | 49.1 |
| present design | schematic | 663.2 | 2.453 | 3.124 | 49.2 |
| VBV at 40/50 of VDD | extracted core, bias entered by hand in the merged netlist | 547.9 | 2.284 | 2.804 | 50.8 |
| VBV at 40/50 of VDD | schematic | 659.0 | 2.450 | 3.126 | 51.1 |
| varactor halved (48 fingers, one coupling MIM a side), bank unit 13.2 um, fixed MIM 13.1 um | schematic | 312.1 | 2.457 | 3.119 | -42.8 |

VBV at 40/50 of VDD is the highest tap that the varactor oxide allows. With it the oxide bench on the extracted core gives 1.966 V at ff_cold and at most 1.962 V at the crossings with a 1.98 V supply, and 41/50 gives 2.006 V. The higher bias moves the step about 0.1 V up in VTUNE but keeps its slope, so the peak gain stays within 1%. Halving the varactor halves the span and the peak gain, and the larger bank unit that keeps the band edges then leaves gaps of about 40 MHz between the sub-bands. With this varactor each band spans 160 to 236 MHz on the extracted core, which is 115 to 169 MHz/V even if spread evenly over the 1.4 V of VTUNE, and the inversion-mode step puts about 80% of it into some 0.43 V, so the peak is 2.3 to 2.6 times the band's span per volt. 120 MHz/V would allow about 52 MHz a band, and the window at this corner would then need about 14 sub-bands with 30% overlap instead of four. The row stays pending with the present design's 543 MHz/V on the extracted macro (commit 981ed1a).

## Layout

**MIM contacts split under via4.** The first bank had via4 from the met5 tank straps over the via3 array of each MIM top plate. Magic read the stacked cuts as MIM contacts narrower than 0.32 um and flagged three of them. Each top plate now carries via3 on one half and via4 on the other.

**Short fingers without li end cover.** The bank's control inverters (1 and 2 um fingers) failed li.5 in both decks, because the li stripe stopped 0.055 um past the last licon. The stripe now reaches 0.08 um past the end cuts, and the tap strips are 0.41 um tall so the tap covers its licons by 0.12 um.

**Plate-bias lines too near the MIMs.** The bank's met3 lines that carry the plate bias under the lowest unit came within 1.2 um of its bottom plate and 1.34 um of its capm (capm.2b and Magic's capm.11). The units moved up by 1.5 um.

**Tail switches far from a tap.** Magic's LU.2 rule flagged parts of the ISS_EN switch more than 15 um from a substrate tap. Tap strips now sit between the replica, the ISS_EN switch and the ISS_1_EN switch.

**Wire loads in the core's schematic.** The first LVS of vco_core failed on the estimated wire loads, which are ideal capacitors. They left vco_core, and the extraction gives the wiring. The leads to the inductor and the buffer, which are not drawn, keep an estimate at the top level.

**Window lowered by the drawn core.** The first tune run on the extracted core gave 2.075 to 2.503 GHz at tt in low-current mode, against 2.200 to 2.745 GHz on the same schematic without wire loads, so the band missed 2.52 GHz at every corner. The drawn core adds about 0.2 pF across the tank: the met5 tank planes over the leaves, the pair's and the varactor's own wiring, and about 0.1 fF/um2 that Magic counts between the met3 and met4 plates of every MIM, although the MIM model already holds that plate. The fixed MIM went from 14 to 12.3 um squares, which put the window back at 2.184 to 2.700 GHz at tt. Because that plate term is counted twice, the extracted frequencies are likely to read low by some megahertz, which the 20 MHz margin rows absorb.

**Extracted core too slow to simulate.** Magic extracts every finger as its own device (477 instances against 42), and a tt tune run with two VTUNE points took 310 s of CPU against 25 s on the schematic. A script merges the fingers of each device back into one instance with every capacitor kept (`make merged`), and the same run takes 36 s. Both netlists give the same band edges within 0.4 MHz. The merged varactor keeps the schematic's single nf = 96 device, whose shared body resistance gives a Q of about 16 in depletion, where 96 separate fingers read 37 to 46, so the swing is the lower of the two (544.7 against 550.0 mV at tt, code 0).

**Second string slowed every bench.** With the bank's own string and its 21 MIM units drawn, the tt tune run took 63.7 s of CPU against 50.7 s for the core before it, because every res_high_po unit brings an inner net, its contact head and two substrate capacitors into the matrix. `make merged` now joins each run of identical units between the taps into one resistor and moves the inner nets' capacitance to the run's ends, and the same run takes 52.3 s with the band edges and the gain within 0.01 MHz. Joining the bank's folded plate resistors as well first moved the top band edge by 1 MHz, because their inner nets couple to the tank and their capacitance then landed on the plates, so runs with an inner net coupled to the tank stay as drawn.

**Extraction fed its own output.** With `extracted` set in vco_core's configuration, `signoff extract` returned the merged netlist of the previous run instead of Magic's. The configuration takes the path from a variable, and `make merged` clears it with `-D merged=`.

**Bank plates without names.** The bank's units 1 and 2 are identical, so the extraction cannot tell their plates apart and gives them coordinate names, and probes of them in the oxide and power-up benches failed. Both benches probe unit 0's plates, which stand for all three units.

**Magic's number suffixes.** The finger merge first failed on `ps=1.6731k`. It now reads SPICE suffixes.

**Range bench short of cycles.** The core's range bench at ss_hot found no 170th rising crossing in 80 ns at 2.09 GHz. It measures 100 cycles from the 50th.

**Tail unit outside the common plate.** When the unit row went to a 2.5 um pitch for the 10/1 unit, the first A unit's source lay left of the met2 plate that joins the 2 mA device's sources, and LVS read it as a separate device. The common line now reaches the outermost source strip on met2.

**Buffer via cuts off the grid.** The first drawing of vco_buffer failed DRC on via cuts off the 5 nm grid, because its cut rows were centred in boxes an odd number of 5 nm steps wide. Every box that holds cuts in the buffer is now a whole number of 10 nm across.

**Centre tap's route moved VBV at wake-up.** The first macro fed the inductor's centre tap from the core's VDD strip on 10 um of met5 up the right side and over the site, 2.39 ohm. When ISS_EN rises, the tail's 3 mA then drops the tank's common mode by about 7 mV, and the varactors' coupling MIMs carry part of that step onto VBV. On the extracted macro at ff_cold the wake-up bench read VBV 2.0 mV low and the frequency 1.365 MHz high 150 ns after the edge (`make check` on commit 18446b9), against 0.8 mV and 1.13 MHz on the extracted core with the buffer's schematic and no route (commit 31cb64d). The route is now 20 um of met4 and met5 in parallel, 0.755 ohm, and the same bench reads 1.2 mV and 1.12 MHz (development run at ff_cold).

## Netlists and benches

**Varactor on the wrong pins.** The first varactor had its gate on the drain pin, so the C-V bench read a flat 55 fF. The kit's pin order is d g s b.

**MIM with three nodes.** The first bank netlist gave cap_mim_m3_1 three nodes. It has two (c0 top, c1 bottom).

**Negative tail current.** The current bench summed the inductor currents as ngspice reports them, from the tank side toward the centre tap, and printed -2.02 mA. The sign is now taken so that the tail current flows from VDD into the tank.

**False enable kick.** A development bench of vco_tail showed a 14.6% kick, which was the trapezoidal rule ringing on the tail current from step to step. Gear integration in that bench showed 1.9% at most.

**Parallel runs in one folder.** Two `signoff sim` runs of the same bench at different corners wrote into the same run folder and one result was lost. Each parallel run now gets its own folder with `--out`.

**Comparison taken as a redirect.** In the power-up bench `let ramp_only = time < wait` made ngspice read its input from a file named wait and left the vector empty, because `<` on a control line is a redirection. The bench uses `lt`.

**Slow drift in long transients.** A run that held code 0 at ff_cold for 3 us showed VBV rising by about 6 mV/us and the frequency falling by 1.7 MHz/us, with a mean current of about 0.15 uA flowing from the varactor gates into VBV. The device models allow no DC gate current here (no gate tunnelling), and with reltol 1e-5 the drift fell to about 0.3 mV in 350 ns, so it comes from the solver's default tolerance. The code-step bench therefore compares each frequency with a run that holds the new code up to the same time, so both carry the same drift, and it takes the held run's drift out of the VBV and VBB steps.

**Code-step bench at 20 ps.** At 20 ps steps the code-step bench read 0.3 MHz from a run at 5 ps with reltol 1e-5 (ff_cold, after the step to code 3), and at 10 ps within 0.14 MHz. It runs at 10 ps. The mode-step bench read the high-current tail current 2.4% low at 20 ps and runs at 10 ps too.

**Mode step read before the tail settled.** With the ISS_1_EN edge at 30 ns and the reference current taken over 20 to 30 ns, the high-current tail current at ss_hot read 2.962 mA against 2.987 mA with the edge at 50 ns, because the oscillation was still building. The edge is at 50 ns, and the reference window is 30 to 50 ns.

**Wake-up read at the tail's point only.** The first wake-up bench ran the ISS_EN edge where a tail step moves the frequency most (ff_cold, code 0, VTUNE 1.1 V) and at the gain peak (0.8 V), and read +0.97 and +0.75 MHz. A development run at 1.0 V read +1.13 MHz, because the bias nets' kick, which acts through the gain, adds to the tail's there. The bench now fits both kicks to the first two points and runs the grid point that the fit predicts as well.

## Model

These notes come from development runs of the model bench on the merged extraction of vco_core (`signoff sim signoff/cievco24.toml model`).

**Macro's netlist refused by the model.** The model splits the flat extraction of vco_macro back into vco_core and vco_buffer by the instance names that the extraction keeps (xcore_, xbuf_). Its first run stopped on two couplings of 5 and 3 aF from the buffer's gate string to the VTUNE route, which has no pin on vco_buffer. Such strays now land on VSS in the model's buffer, and the split still refuses more than 1 fF of them, or any device that joins the core to the buffer.

**Pair flicker counted while the device is off.** The first sensitivity for the pair's flicker came from a DC current source across one pair device, 16 MHz/mA at tt (code 0, VTUNE 0.8 V), which put the flicker term near -110 dBc/Hz. That source keeps flowing while the device is off, whereas a device's own drain noise stops when it stops conducting, and while it carries the whole tail its noise only circulates inside it. The model bench now moves one pair device's gate onto its own net and offsets it by 5 and 15 mV (-28.5 and -28.7 MHz/V at tt, code 0, VTUNE 0.7 V), and refers the flicker to the gate through gm. The term is now about -131 dBc/Hz at tt.

**Held tank read the inductor's noise.** The first .noise deck held the tank nodes of the whole macro, so the held sources also carried the noise of the inductor's 2.3 ohm halves, a plateau of 1.2e-10 A/sqrt(Hz) up to about 250 MHz in the tail current. That loss already belongs to the tank's thermal line. The deck now holds vco_core alone, and the tail current noise at 1 MHz fell from 1.57e-10 to 1.04e-10 A/sqrt(Hz) at tt.

**VBB perturbation moved VBV.** Forcing VBB 5 and 15 mV up also moved VBV by 0.93 of the step through the one divider unit between them, so VBB read 286 MHz/V, almost VBV's 308 MHz/V, and became the largest contributor (-114.5 dBc/Hz at tt). At 1 MHz VBV's 22 pF keeps VBB off the varactor gates, and the .noise of the gate nodes already carries what gets through. VBV is now held while VBB moves, and the VBB term fell to about -152 dBc/Hz.

**Decoupling left open as the model's fault.** The first planted fault for the model left the via from VBV's decoupling bus to the VBV strap out. The extraction then failed LVS, so `make merged` stopped before the model ran, and a development .noise run showed why it was a poor choice anyway: the varactor gates' own 6.6 pF still filters VBV through the 5 kohm resistors, and the gate term rose by only 3.8 dB. The fault is now the tail filter resistors drawn and entered at a hundredth of their length, which lifts the tail current noise at 1 MHz from 1.04e-10 to 3.13e-10 A/sqrt(Hz) at tt.

**Tail sensitivity taken at three points.** The model took each low-frequency source's sensitivity from whole-circuit perturbations at three VTUNE points a code and interpolated between them, but the tail's path through the swing peaks between them, at the depletion knee of the C-V step. At ff_cold, code 0, the transistors move 34.7 MHz/mA at 1.0 V where the model's line gave about 16 to 22, and its worst point read -112.6 dBc/Hz at 0.8 V instead of about -109.5 at 1.0 V. The model now takes every sensitivity at every grid point as df/dC times each block's direct change of capacitance with the source plus its change with swing, with the swing's change taken from the whole-circuit transients. With the old design it gave -109.52 dBc/Hz at 1.0 V at ff_cold, with the tail at -110.26, and its tail sensitivity at the knee was within 4.6% of a 150 uA step of the whole circuit.

**One-sided swing slope.** The first per-point model took each block's change of capacitance with swing from a second drive 10% above the measured swing and read the tail's path 17.6% high at the tt knee. At 5% above it read 6.1% high at tt, and 11.3% at ff_cold once the tail unit was 10/1. The pair's capacitance bends upward with swing, so a one-sided difference overstates the slope. The drives now sit 5% above and 5% below the swing, and the central difference reads 3.6% at ff_cold.

**Segments that had not settled.** Running each operating point's perturbations as 12 ns segments of one transient cut the model bench from about 460 to 190 s of CPU a corner. With 5 kohm gate resistors the gate case at the peak-gain point read up to 270% off its small value against separate 60 ns transients, because the varactor gates follow the swing through their 16 ns bias time constant. With 1.5 kohm the constant is 6 ns at most, and the VBV step, which moves the gates directly, runs as two separate transients.
