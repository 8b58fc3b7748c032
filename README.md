# cievco24

![vco_macro: the core in the middle, the buffer below it and the inductor's site above it](doc/vco_macro.png)

cievco24 is a 2.4 GHz LC voltage-controlled oscillator hard macro for the frequency synthesizer of a Bluetooth Low Energy microcontroller, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). An all-NMOS cross-coupled pair drives a tank made of a 3 nH centre-tapped inductor, two AC-coupled inversion-mode varactors, a fixed MIM and a 2-bit switched MIM bank that gives four overlapping sub-bands. A CML buffer drives the divide-by-two stage that follows.

The tail current comes from a low-noise tail unit. The reference current IREF (250 uA) flows into a diode-connected unit, and its gate voltage reaches the 2 mA and 1 mA tail devices through a 251 kohm res_high_po and 20 pF MIM low-pass (23 to 44 kHz over corners), which filters the reference and mirror noise before it reaches the tank. ISS_EN switches a wide NMOS in series with the tail's source, so the filtered gate stays settled in standby, and so do the varactor, buffer and bank biases, which come from two always-on dividers. The bank's switches take their plate bias from a divider of their own, so a band change while the core runs leaves the varactor bias alone. The oscillator restarts within about 13 ns at the worst corner, and 150 ns after ISS_EN its frequency is within 1.12 MHz of its final value (Operation).

The phase noise at 1 MHz is estimated at -114.4 dBc/Hz at the worst corner (ff_cold) and -117.0 dBc/Hz at tt, in high-current mode, against the specification's -106 and -114 dBc/Hz. It is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. A Python model (vcomodel/) takes the tank from block simulations on the extracted macro at each corner, sets Leeson's thermal line with a noise factor that holds white noise only, and adds every low-frequency source as frequency modulation, with its sensitivity taken at every point of the tuning grid. Its oscillation frequency is within 0.49% of the transistors at every code and corner. The [Datasheet](doc/datasheet.md) gives its curves and contributors.

The whole macro is drawn as one cell, vco_macro (above). It holds the core (pair, varactors, bank, tail unit and bias, drawn as vco_core), the buffer (vco_buffer) below it, the met5 tank routes from the core up to the inductor's landing pads and down to the buffer's inputs, and a site kept free for the inductor above the core. Every bench of the whole circuit simulates the extraction of vco_macro, and only the inductor, a lumped model, is a schematic. Each drawn cell has a klayout.db script of its own in layout/, and Magic writes the macro's LEF abstract from its GDS. Every block is a hand-written SPICE subcircuit.

```
                          VDD (centre tap)
                               |
              +------[tank_inductor 3 nH, Q 10]------+
              |                                      |
            TANKP                                  TANKN
              |                                      |
              +---+-------------+-------------+------+----> vco_buffer --> OUTP, OUTN
              |   |             |             |      |       (CML, 200 fF each)
              | vco_varactor  vco_bank      vco_pair |           ^      ^
              |   ^ VTUNE       ^ BAND1:0     | TAIL |           | VBB  | IREF
              |   | VBV         | VBOFF, VBON |      |           |      |
              |  vco_bias ------+-------------|------------------+      |
              |                           vco_tail ---------------------+
              |                          ^    ^    ^
              |                       IREF ISS_EN ISS_1_EN
```

## Blocks

| cell | contents |
|---|---|
| cievco24 | top level: vco_macro and tank_inductor, with the routes' resistance and the inductor's estimated leads |
| vco_macro | drawn: vco_core, vco_buffer, the tank routes, the inductor's three landing pads and its site, the pins |
| vco_core | the five core leaves below, drawn and extracted as one cell |
| vco_pair | cross-coupled nfet_01v8 pair, 2 x 120/0.15 um in 5 um fingers, with dummies |
| vco_varactor | two nfet_01v8 inversion-mode varactors (384/0.35 um), 2.2 pF coupling MIMs, 1.5 kohm res_high_po gate bias |
| vco_bank | fixed MIM (2 x 12.3 um squares), two-bit switched MIM bank (bit 1 is two units of bit 0, 11.6 um squares), switch plates biased through 50 kohm of res_high_po at VBOFF when off and VBON when on, control inverters |
| vco_tail | reference diode with replica switch, 251 kohm and 20 pF low-pass, 8-unit and 4-unit tail devices of one 10/1 um unit, ISS_EN and ISS_1_EN switches, enable kick compensator |
| vco_bias | two always-on dividers of 50 identical res_high_po units (4.4 Mohm each): VBV = 0.74 VDD (22 pF) and the buffer's VBB = 0.72 VDD (5.5 pF) on one, the bank's VBOFF = 0.72 VDD (22 pF) and VBON = 0.04 VDD (16.5 pF) on the other |
| vco_buffer | drawn: AC-coupled CML pair with 217 ohm res_high_po loads, tail of 12 of the tail unit's 10/1 units mirrored from IREF, ISS_EN switch |
| tank_inductor | two 1.5 nH halves with 2.3 ohm each (Q = 10 at 2.44 GHz); a lumped model that stays outside the drawn macro |

## Layout

vco_macro is 523.9 x 568.7 um (297,942 um2), with its lower left corner at the origin. The core sits in the middle with its pins along its bottom edge, and the buffer sits below it on the tank's axis, with a 14 um channel between them where the pins of both turn down to the macro's bottom edge. Above the core a 250 x 250 um site is kept for the 3 nH centre-tapped inductor. It is drawn on the met4 and met5 fill-block layers (112/4 and 117/4), which keep fill out of it and which the LEF gives as obstructions on met4 and met5. INDP and INDN are met5 landing pads at the top of the core's tank planes, just under the site, and the same planes run down past the core's bottom edge to the buffer's met5 input pads, so the two tank routes are mirror images. The centre tap's pad is above the site on the top edge. It is fed from the core's VDD strip up the macro's right side and over the site on 20 um of met4 and met5 in parallel, because it carries the whole tail current and its drop reaches VBV through the varactors' coupling MIMs when the core turns on (Design failures, Centre tap's route moved VBV at wake-up). The buffer takes its supplies from the core's met4 strips through met5 drops beside it, and VBB from the core's bias down its right side.

The layout script computes the routes' resistance from the drawn metal: 0.126 ohm a side from the far end of the core's tank planes to the landing pads (met5, 0.0285 ohm a square), and 0.755 ohm for the centre tap's route (met4 at 0.047 and met5 in parallel). It writes both to cells/tank_route.spice, and the top level puts them in series with the inductor and its centre tap, because the extraction holds capacitance only.

![vco_core](doc/vco_core.png)

In vco_core the tank leaves stand in one column on the tank's axis, the varactors at the top of the column under the inductor's pads, the pair below them and the bank at the bottom. The tail unit is on the left and the bias dividers on the right, the bank's string above the VBV and VBB divider, and the supplies run in a strip along the bottom edge, where every other pin is. TANKP and TANKN are met5 planes, 43.9 um wide, over each half of the column, with via4 down to each leaf's tank pads. vco_buffer is mirrored about the tank's axis, with its met5 input pads on its top edge and its outputs, supplies and VBB on its bottom edge.

| cell | size (um) | area (um2) | matching | extracted devices | wiring (fF) |
|---|---|---|---|---|---|
| vco_pair | 38.8 x 14.2 | 551 | drains A B B A on one diffusion, the cell a half turn of itself with TANKP and TANKN exchanged, end dummies, guard ring | 50 | 107 |
| vco_varactor | 57.7 x 75.8 | 4,374 | P and N halves and their coupling MIMs mirrored about the axis, every gate finger contacted at both ends | 198 | 390 |
| vco_bank | 85.7 x 86.7 | 7,427 | three identical units, each symmetric about the axis, bit 1's two units either side of bit 0; each bit's control the mirror of the other's | 74 | 312 |
| vco_tail | 123.0 x 152.3 | 18,733 | unit row dummy A A B A A B D B A A B A A dummy at a 2.5 um pitch (A the 2 mA device, B the 1 mA device, D the reference), all centroids on D; the kick compensator above the row; eleven identical MIM units | 100 | 1,352 |
| vco_bias | 276.0 x 204.2 | 56,359 | two arrays of 50 identical resistor units, each with a dummy at each end, one above the other; 36 identical MIM units (15 on VBV and VBB, 21 on VBOFF and VBON) | 140 | 3,201 |
| vco_core | 500.8 x 214.2 | 107,271 | the above, one VSS that taps the substrate | 562 | 5,866 |
| vco_buffer | 94.0 x 45.7 | 4,296 | pair drains A B B A B A A B on one diffusion with end dummies; loads side by side on the axis; input MIMs and 4 x 20 um gate-bias strings mirrored about it; drain and gate tracks that change sides at the axis; the 12 tail units in one row with a dummy at each end; ISS_EN switch of 40 fingers between tap strips | 84 | 282 |
| vco_macro | 523.9 x 568.7 | 297,942 | vco_core and vco_buffer on one axis, mirrored tank routes, the inductor's site and three landing pads | 646 | 6,538 |

Areas, device counts and wiring capacitance are from each cell's own sign-off in the run named under Results, and the unchanged cells' GDS is the same, shape for shape, as before the layout scripts were split by cell (a per-layer XOR of every cell, empty). Magic extracts each finger as its own device, which simulates about twelve times slower than the schematic, so `make merged` joins the fingers of each device back into one instance, in vco_macro 449 fingers into 32 devices and 109 resistor units into 10 resistors. It also joins each run of identical resistor units in the two bias strings into one resistor between its taps, and moves the capacitance of the string's inner nets to the run's ends by their place along it, which took the tt tune run from 63.7 to 52.3 s of CPU with the same band edges and gain within 0.01 MHz. A run whose inner nets couple to the tank stays as drawn. The joined resistor lacks the contact heads of the inner units, so a string reads about 0.7% low in resistance, and the divider ratios are unchanged. Both netlists give the same band edges within 0.4 MHz. The merged varactor is one nf = 96 device, as in the schematic, whose shared body resistance gives a Q of about 16 in depletion where 96 separate fingers read 37 to 46, so the merged netlist is the more pessimistic of the two for swing. Magic also counts about 0.1 fF/um2 between the met3 and met4 plates of every MIM, which the MIM model already holds, so the extracted frequencies are likely to read a few megahertz low.

## Operation

After VDD and IREF come up, ISS_EN must stay low for at least 300 us, while the dividers charge VBV, VBB, VBOFF and VBON and the filter charges the tail gate. The worst corner takes 180 us to settle within 1% (power-up bench), but 1% of VBV is about 13 mV, several megahertz at the peak gain, so the wait is set by frequency instead. The wake-up bench ramps the supply in low-current mode at code 0's peak-gain VTUNE, starts an ISS_EN edge from the bias left after 300 us, and reads the frequency 150 ns later within 0.20 MHz of the same edge from settled bias at every corner (ff_passhigh_hot_lowv, where the divider is slowest). A development run on the extracted core with ISS_EN at 200 us read 2.24 MHz there. From then on the bias stays settled in standby.

When ISS_EN rises, the oscillator is at full swing within about 13 ns, but it is not yet on frequency. The edge pulls VBB, the tail's filtered gate and VBV down by a few millivolts (about 4.0, 2.3 and 1.2 mV at ff_cold 150 ns later), and they recover through the dividers and the filter. Part of VBV's step comes from the tank's common mode, which drops by about 2 mV across the centre tap's route as the tail current starts. At code 0 in high-current mode, where the tail and VTUNE move the frequency most, the frequency 150 ns after the edge is up to 1.12 MHz above that of a run enabled from its operating point (ff_cold, VTUNE 1.0 V, wake-up bench). Because VBV and VBB recover with about 30 us, the error is still 0.91 MHz after 2 us (`make wakeup` on commit 981ed1a). A band search or a lock that starts after the wake-up therefore sees an offset of about a megahertz that fades over tens of microseconds, a small part of the search's guard.

The tuning curves that the tune bench and `make typ` print are swept. VTUNE steps by 0.05 V every 5 ns, and each fast step moves charge through the varactors' series capacitance into VBV's 22 pF, so VBV follows a few percent of the move and recovers only with its divider's 29 us. The static curve comes from held points (`make static`, doc/static_tuning.csv, on commit 981ed1a, the extracted macro). Its slope peaks at 551 MHz/V at ss_passlow_cold_lowv in low-current mode, and the gain that a loop sees, read 30 ns after a fast 0.1 V step from a held point, is 532 MHz/V there. So the in-loop gain is 3 to 5% below the static slope where it peaks, and the staircase reads 543 MHz/V. The band edges are the same either way, because the bottom is read at the settled start and the top on the flat end. The [Datasheet](doc/datasheet.md) plots the static curves and both slopes.

The band code may change while the core runs, on a channel hop or in a band search. Each bit that turns off lifts its switch plates from VBON to VBOFF, about 0.45 pC a plate, and each bit that turns on returns that charge to VBON. Both come from a string of their own with 22 and 16.5 pF, so VBV and the buffer's VBB carry none of it. With the code stepping 2, 1, 0, 3 in high-current mode at VTUNE 1.0 V, the frequency 100 ns after each step is within 0.63 MHz of a run that holds the new code (ss_passlow_cold_lowv, after the step to code 0), VBV moves by at most 1.5 mV and VBB by 0.9 mV (code-step bench, every corner). The remaining error is VBOFF's dip of about 80 mV, which recovers with a time constant of about 20 us. So a band search or a channel hop must wait at least 100 ns after changing the code. When both bits change at once the tank gains a quarter of its capacitance within a few ns, and the buffer swing dips to 335 mV for some tens of nanoseconds at ss_hot.

ISS_1_EN may change while the core runs, but the frequency then steps by up to 12.6 MHz (ff_cold, code 0, VTUNE 1.0 V), and the tail current is within 2.6% of its new mode's value 150 ns after the edge in either direction (mode-step bench, every corner). It recovers through the tail filter over about 5 us, 1.5 MHz from the final frequency at 150 ns at ff_cold. The synthesizer should set the mode before its loop locks.

The macro has no feedback amplifier and no self-biased block. The tail mirrors the external IREF, and the varactor, buffer and bank biases come from passive dividers, so there is no loop whose stability or bias start-up needs showing. The only start-up is the oscillator's own, which the startup row holds at every corner.

## Ports

cievco24's pins are vco_macro's, and the macro adds the inductor's terminals. The layer and place of each pin are those of the LEF abstract that Magic writes (`make lef`, build/lef/vco_macro.lef), in um from the macro's lower left corner; every signal pin is on the bottom edge.

| pin | direction | function | layer | place on the macro (um) |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V; also the inductor's centre tap | met4, met5 | strip on the left edge at y 67.7 to 70.2; centre-tap pad on the top edge at x 163.9 to 183.9 |
| VSS | supply | ground, the substrate tap | met4 | strip on the left edge at y 71.2 to 73.7 |
| IREF | current input | 250 uA into the pin, running in standby too | met2 | x 77.0 to 78.0 |
| ISS_1_EN | CMOS input | high adds the 1 mA tail branch (high-current mode) | met2 | x 85.4 to 86.4 |
| ISS_EN | CMOS input | high runs the core and the buffer | met2 | x 102.6 to 103.6 |
| BAND1 | CMOS input | sub-band code, 0 the highest band and 3 the lowest | met2 | x 117.4 to 118.4 |
| VTUNE | input | fine tuning, 0.2 to 1.6 V in use, 0 to VDD tolerated | met2 | x 125.0 to 126.0 |
| OUTN, OUTP | CML output | buffer outputs, 200 fF load each | met3 | x 171.4 to 172.4 and 175.4 to 176.4 |
| BAND0 | CMOS input | sub-band code, low bit | met2 | x 233.4 to 234.4 |
| INDP, INDN | analog | the inductor's terminals (vco_macro only) | met5 | pads at x 129.0 to 172.9 and 174.9 to 218.8, y 264.5 to 290.7 |

The inductor's site is x 48.9 to 298.9 and y 294.7 to 544.7, an obstruction on met4 and met5 in the LEF, and the rest of the macro's metal is an obstruction on its own layers.

| ISS_EN | ISS_1_EN | mode | tail | buffer |
|---|---|---|---|---|
| 0 | any | standby | off | off |
| 1 | 0 | low-current | 2 mA | on |
| 1 | 1 | high-current | 3 mA | on |

## Results

The figures below were made by `make check` in `.ci/run` on a fresh clone of commit 981ed1a, whose design is the one described here. Every whole-circuit bench (tune, startup, buffer, current, standby, oxide, powerup, codestep, modestep, wakeup) simulates the extraction of the drawn vco_macro, with its fingers merged and its bias strings joined, and the schematic of tank_inductor, which signoff names as the only schematic in those benches. The tail and cv benches take vco_tail and vco_varactor alone on their schematics, and each drawn cell's own row runs on its extraction (Drawn cells, below). The model rows come from the model bench, which simulates its blocks and the whole circuit on the same netlists (Model, below). Tune rows give the worse of the two modes at each corner, and a row with a single corner in its limit runs at that corner only. The last two columns are the crossings of process, passives, supply and temperature that once closed the tuning window, and the Corner crossings document gives the others.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_passlow_cold_lowv | ff_passhigh_hot_lowv |
|---|---|---|---|---|---|---|---|---|
| typical_coverage (%), extracted macro | at least 100, at tt | 100 |  |  |  |  |  |  |
| band_low (GHz), extracted macro | at most 2.36 | 2.181 | 2.096 | 2.094 | 2.277 | 2.269 | 2.285 | 2.086 |
| band_high (GHz), extracted macro | at least 2.52 | 2.678 | 2.582 | 2.575 | 2.787 | 2.771 | 2.782 | 2.568 |
| band_overlap (%), extracted macro | at least 30 | 45.9 | 38.5 | 37.7 | 51.9 | 50.9 | 48.9 | 37.8 |
| startup (ns), extracted macro | at most 150 | 8.3 | 8.2 | 12.3 | 5.7 | 9.0 | 7.3 | 13.2 |
| buffer_swing (mV), extracted macro | at least 300 | 483 | 496 | 403 | 482 | 430 | 424 | 412 |
| phase_noise (dBc/Hz), model | at most -106 | -117.0 | -118.0 | -116.5 | -114.4 | -115.1 | -116.5 | -116.5 |
| supply_current (mA), extracted macro | at most 12, at tt | 5.86 |  |  |  |  |  |  |
| standby_current (uA), extracted macro | at most 2, at ff_hot |  |  |  |  | 1.38 |  |  |
| varactor_oxide (V), extracted macro | at most 1.98 | 1.688 | 1.535 | 1.533 | 1.842 | 1.840 | 1.560 | 1.538 |
| tail_filter (kHz), vco_tail schematic | at most 100 | 30.4 | 25.4 | 23.6 | 39.8 | 37.0 | 42.6 | 22.0 |
| model_agreement (%), model | at most 1 | 0.39 | 0.48 | 0.45 | 0.31 | 0.29 | 0.49 | 0.30 |
| phase_noise_typical (dBc/Hz), stretch, model | at most -114, at tt | -117.0 |  |  |  |  |  |  |
| vco_gain (MHz/V), stretch, extracted macro, swept staircase | at most 120 | 457 | 502 | 374 | 540 | 406 | 543 | 372 |

The four bands cover 2.36 to 2.52 GHz at every corner, as band_low, band_high and band_overlap show, although typical_coverage is judged at tt only. The window reaches 75 MHz past 2.36 GHz at the bottom (ss_passlow_cold_lowv) and 48 MHz past 2.52 GHz at the top (ff_passhigh_hot_lowv). The mismatch run's ten samples give an overlap of 45.87 to 45.91% at tt (band_overlap_mismatch).

The VCO-gain stretch row is unmet and out of reach by analysis, because the inversion-mode step puts each band's span into about 0.5 V of VTUNE, and signoff/pending lists it. Held points give a static peak of 551 MHz/V at ss_passlow_cold_lowv (Operation). Three attempts at it, the present design, VBV at its oxide limit and a halved varactor with a larger bank, are recorded in Design failures (VCO gain past the stretch row). Every other row of the specification, the phase-noise stretch row included, is met.

The project adds rows of its own for the design review's tests and for its design targets, from the same run. The tail_kick_high and wakeup_error rows come from the wake-up bench, which runs the ISS_EN edge at each corner's worst VTUNE of code 0 in high-current mode, and powerup_frequency from its power-up run (Operation). The code_step rows come from the code-step bench (codes 2, 1, 0, 3 every 110 ns at VTUNE 1.0 V in high-current mode), and the mode_kick rows from the mode-step bench (ISS_1_EN rising and falling at code 0, VTUNE 1.0 V), both under Operation.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_passlow_cold_lowv | ff_passhigh_hot_lowv |
|---|---|---|---|---|---|---|---|---|
| band_low_margin (GHz), extracted macro | at most 2.34 |  | 2.096 | 2.094 | 2.277 | 2.269 | 2.285 |  |
| band_high_margin (GHz), extracted macro | at least 2.54 |  | 2.582 | 2.575 | 2.787 | 2.771 |  | 2.568 |
| overlap_margin (%), extracted macro | at least 35 at ss_cold |  | 38.5 |  |  |  |  |  |
| varactor_step_low (V), vco_varactor schematic | 10% point of the C-V step at least 0.3 | 0.447 | 0.330 | 0.330 | 0.574 | 0.561 | 0.335 | 0.353 |
| varactor_step_high (V), vco_varactor schematic | 90% point at most 1.5 | 0.901 | 0.687 | 0.877 | 0.943 | 1.134 | 0.690 | 0.902 |
| buffer_swing_margin (mV), extracted macro | at least 360 at ss_hot and ff_hot |  |  | 403 |  | 430 |  |  |
| tail_current_low (mA), extracted macro | 1.94 to 2.06 | 2.029 | 2.004 | 2.004 | 2.034 | 2.038 | 2.009 | 2.010 |
| tail_current_high (mA), extracted macro | 2.91 to 3.09 | 3.019 | 2.986 | 2.979 | 3.041 | 3.036 | 2.994 | 2.995 |
| tail_kick (%), extracted macro | -3 to 3, low-current mode at code 3, at 150 ns against the final tail current | -0.50 | -0.35 | 0.10 | -0.96 | -0.49 | -0.80 | -0.56 |
| tail_kick_high (%), extracted macro | -3 to 3, high-current mode at code 0 where a tail step moves the frequency most, at 150 ns against a run enabled from its operating point | 1.43 | 1.41 | 1.12 | 0.95 | 0.88 | 2.17 | 1.12 |
| wakeup_error (MHz), extracted macro | -1.5 to 1.5, 150 ns after ISS_EN at code 0's worst VTUNE in high-current mode | 0.76 | 0.55 | 0.42 | 1.12 | 0.97 | 1.08 | 0.49 |
| switch_oxide (V), extracted macro | at most 1.98, codes 0 and 3 | 1.753 | 1.580 | 1.582 | 1.922 | 1.924 | 1.578 | 1.579 |
| pair_oxide (V), extracted macro | at most 1.98 | 1.046 | 1.069 | 1.041 | 1.047 | 1.055 | 1.086 | 0.994 |
| powerup_settle (us), extracted macro | at most 200, every bias within 1% | 132 | 157 | 168 | 102 | 110 | 96 | 180 |
| powerup_frequency (MHz), extracted macro | -1 to 1, ISS_EN 300 us after the supply ramp, at code 0's peak gain in low-current mode | 0.017 | 0.091 | 0.113 | -0.002 | 0.002 | -0.000 | 0.196 |
| powerup_oxide (V), extracted macro | at most 1.98 during the ramp | 1.337 | 1.226 | 1.234 | 1.465 | 1.465 | 1.199 | 1.239 |
| code_step_error (MHz), extracted macro | -1 to 1, 100 ns after each step | -0.49 | -0.60 | -0.55 | -0.38 | -0.51 | -0.63 | -0.43 |
| code_step_vbv (mV), extracted macro | -2 to 2 | 0.78 | 0.32 | -0.44 | 1.50 | 1.15 | 0.54 | 0.49 |
| code_step_vbb (mV), extracted macro | -5 to 5 | 0.72 | 0.58 | 0.46 | 0.86 | 0.81 | 0.73 | 0.58 |
| code_step_swing (mV), extracted macro | at least 300 | 408 | 420 | 335 | 456 | 375 | 364 | 341 |
| mode_kick_rise (%), extracted macro | -3 to 3 | 1.56 | 2.17 | 1.52 | 1.96 | 1.45 | 2.11 | 1.54 |
| mode_kick_fall (%), extracted macro | -3 to 3 | -2.12 | -2.09 | -1.02 | -1.92 | -1.54 | -2.51 | -1.48 |
| phase_noise_margin (dBc/Hz), model | at most -109, every code and VTUNE point | -117.0 | -118.0 | -116.5 | -114.4 | -115.1 | -116.5 | -116.5 |
| phase_noise_margin_ff_cold (dBc/Hz), model | at most -109, at ff_cold |  |  |  | -114.4 |  |  |  |
| tail_sensitivity_knee (%), model and extracted macro | at most 10, at ff_cold |  |  |  | 0.9 |  |  |  |
| pair_small_drive (%), model bench on the extracted macro | at most 1 | 0.079 | 0.079 | 0.079 | 0.078 | 0.079 | 0.078 | 0.079 |

All of these are met. Two design targets are not, and signoff/pending lists them with their best figures: phase_noise_target (at most -116 dBc/Hz at every corner) reads -118.0, -117.0, -116.5, -116.5 and -116.5 dBc/Hz at ss_cold, tt, ss_hot, ss_passlow_cold_lowv and ff_passhigh_hot_lowv but -114.4 and -115.1 at ff_cold and ff_hot, and phase_noise_typical_target (at most -118 dBc/Hz at tt) reads -117.0. Three attempts at them are recorded in Design failures (Phase-noise target).

Other figures that the benches print, from the same run: the smallest tank swing over VTUNE is 334 mV (ff_passhigh_hot_lowv, code 3) to 611 mV (ss_passlow_cold_lowv, code 0) peak differential in low-current mode, and 532 to 918 mV in high-current mode. The supply current is 4.83 mA in low-current mode at tt. The start-up bench reads back a start imbalance of 0.84 to 0.98 mV, and at its own point (code 3, VTUNE 0.2 V, low-current mode, where the frequency moves least) its frequency at 150 ns is within 0.18 MHz of the final frequency at every corner. The power-up bench gives VBOFF and VBON settled within 1% in at most 141 and 145 us, before VBV and VBB (180 us, ff_passhigh_hot_lowv).

### Drawn cells

Each drawn cell has a configuration of its own in signoff/, which runs Magic's and KLayout's DRC, netgen LVS, the extraction and one row on that cell alone, at tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, passives high) and ff_cold (1.98 V, -40 C, passives low). Every one ended in SIGNOFF PASS in the run above, with zero DRC errors and an LVS match, and vco_macro's LEF passed the lef check (every pin on its own net and layer, no metal outside a pin or an obstruction, 523.9 by 568.7 um). The figures are from each cell's extraction. The buffer's row drives it alone with a sinusoid a little under the smallest tank swing of the whole circuit (334 mV), with VBB from a source at 0.72 of VDD and VBIAS from the bench's own 10/1 diode at 250 uA.

| configuration | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| vco_pair | pair_gm, one device at 1 mA (mS) | at least 13 | 15.54 | 13.39 | 19.74 |
| vco_varactor | varactor_span, 0.2 to 1.6 V at 2.44 GHz with the bias (fF) | at least 190 | 217.8 | 220.6 | 208.7 |
| vco_bank | bank_bit_ratio, bit 1 step over bit 0 step | 1.98 to 2.02 | 1.996 | 1.997 | 1.996 |
| vco_tail | tail_filter (kHz) | at most 100 | 29.0 | 22.7 | 37.8 |
| vco_bias | vbv_ratio, vbb_ratio, vboff_ratio and vbon_ratio | 0.735 to 0.745, 0.715 to 0.725, 0.715 to 0.725, 0.035 to 0.045 | 0.740, 0.720, 0.720, 0.040 | 0.740, 0.720, 0.720, 0.040 | 0.740, 0.720, 0.720, 0.040 |
| vco_core | core_top and core_bottom, band edges with the inductor and the buffer's schematic, low-current mode (GHz) | at least 2.52, at most 2.36 | 2.698, 2.186 | 2.593, 2.097 | 2.810, 2.286 |
| vco_buffer | buffer_drawn_swing, peak differential output into 200 fF a side from 330 mV at 2.44 GHz (mV) | at least 300 | 398.8 | 361.3 | 425.9 |
| vco_macro | macro_top and macro_bottom, band edges with the inductor on the landing pads, low-current mode (GHz) | at least 2.52, at most 2.36 | 2.677, 2.174 | 2.574, 2.086 | 2.786, 2.272 |

vco_core's configuration also plants a layout slip, BAND0 and BAND1 labelled on each other's bank pins, which every leaf's LVS passes and the core's LVS catches. vco_macro's plants another, the route from the core's TANKN plane to the INDN landing pad started 2 um above the plane, which passes DRC and every cell's own LVS and which the macro's LVS catches (INDN loses the tank's devices). cievco24.toml plants two circuit slips. Tail filter resistors a tenth as long in vco_tail's schematic are caught by tail_filter (207 to 397 kHz). Tail filter resistors drawn and entered at a hundredth of their length, for which `make merged` draws and extracts the macro again, lift the tail current noise that the model bench reads, and phase_noise_margin_ff_cold catches them at -106.3 dBc/Hz. That row holds the -109 dBc/Hz margin at ff_cold alone, where the tail's path through the swing is largest, so the fault reruns the model bench at one corner.

### Model

The model bench (`python3 -m vcomodel.bench`, bench `model` of cievco24.toml) runs once a corner on the netlists that signoff supplies, the merged extraction of vco_macro and the schematic of tank_inductor. The extraction is flat, so the model first regroups it into vco_core and vco_buffer by the instance names that the extraction keeps on inner nets (xcore_, xbuf_) and the nets that each device touches, with the routes and pads in the core, and simulates that netlist, which holds every element once. It then splits the core into its varactor, its bank, and its pair with the tail unit the same way. The wiring capacitance between the tank nets and static nets comes from the extraction, routes and pads included, and the inductor's estimated leads, the inductor and the route resistance from the top level. It then simulates, one ngspice run after another:

- the whole circuit at every code at VTUNE 0.2 V, at the varactor's peak-gain point and at 1.6 V, in both modes, for the tank's amplitude and frequency, one transient a point (25 ns of start-up, measured over its last 8 ns);
- each block driven by a tank sinusoid at that amplitude and frequency, with its capacitance and loss from the fundamental of its current (the varactor at every point of a 0.1 V grid, and again with its gates 10 mV higher);
- .noise of the core with its tank nodes held, for the pair's differential and the tail's common current and the varactor gate and bias node voltages;
- in high-current mode, the same transient goes on in 12 ns segments with a 15 mV gate offset on one pair device, the tail current raised by 150 uA and, at the peak-gain point, VDD raised by 30 mV, each followed by an unperturbed segment. Each segment is measured over its last 5 ns against the unperturbed segments either side, interpolated in time, which takes out the start-up's slow drift;
- each block again at 1.05 and at 0.95 times the swing, the pair with 150 uA more tail current and with the gate offset, the bank with VBOFF 15 mV higher and the buffer input with VBB 15 mV higher (the varactor at both swings at every grid point);
- VBV forced at code 0's peak-gain point in two transients of their own, because the varactor gates follow VBV through their bias time constant (6 ns at most), too slowly for a segment, and after the model, the tail raised by 60 and 150 uA at code 0's grid point where the model's tail sensitivity is largest.

The frequency is where the inductor with its series loss resonates with the sum of the blocks' effective capacitances, w^2 = 1/(LC) - (R/L)^2. The phase noise is Leeson's line, 4kTGF / (V0 4 pi C fm)^2, where F holds the pair's white noise at its zero crossings and the tail's near twice the carrier, plus every low-frequency source as frequency modulation, s^2 S / (2 fm^2), with s the frequency's sensitivity and S the source's .noise density at the offset. For the tail current, the pair's gate offset, VBOFF and VBB, s is taken at every grid point as df/dC times the blocks' own capacitance change with the source plus, for each block, its capacitance change with the swing (a central difference of the two drives) times the swing's change with the source. The swing's change comes from the segments at the three points, interpolated in VTUNE, and for VBOFF and VBB from the loss that each adds to the bank and to the buffer. It is taken at every grid point of every code in high-current mode, and the worst point gives the figure. The Datasheet explains the terms. These are the contributors at each corner's worst point (model, same run):

| corner | worst at 1 MHz (dBc/Hz) | code, VTUNE (V) | tank, thermal | pair, white | tail near 2f0 | tail, FM | pair flicker, FM | varactor gates, FM | VBB, FM | VBOFF, FM | knee VTUNE (V): tail sensitivity, model and 150 uA step (MHz/mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -117.0 | 0, 0.90 | -126.9 | -125.2 | -122.7 | -122.9 | -132.8 | -124.0 | -179.0 | -166.8 | 0.9: -14.4, -14.9 |
| ss_cold | -118.0 | 0, 0.40 | -128.2 | -126.5 | -124.0 | -123.8 | -145.3 | -124.0 | -165.0 | -168.2 | 0.4: 12.7, 13.3 |
| ss_hot | -116.5 | 3, 0.65 | -123.5 | -121.3 | -122.0 | -132.9 | -157.1 | -124.5 | -155.6 | none | 0.4: 7.0, 7.2 |
| ff_cold | -114.4 | 0, 1.00 | -128.0 | -126.7 | -122.8 | -116.6 | -127.9 | -124.2 | -166.1 | -169.2 | 1.0: -25.7, -25.9 |
| ff_hot | -115.1 | 0, 1.10 | -125.9 | -124.2 | -122.0 | -119.4 | -126.7 | -123.5 | -166.6 | -166.9 | 1.1: -22.3, -21.6 |
| ss_passlow_cold_lowv | -116.5 | 0, 0.70 | -128.0 | -126.3 | -123.1 | -120.7 | -134.3 | -123.1 | -172.0 | -164.8 | 0.7: -17.3, -19.0 |
| ff_passhigh_hot_lowv | -116.5 | 3, 0.70 | -123.3 | -121.3 | -121.7 | -137.6 | -143.6 | -124.7 | -158.5 | none | 0.9: -10.3, -10.6 |

The tail's own current noise, as frequency modulation through the swing, leads at the fast corners, at the depletion knee of the C-V step in the highest band. Elsewhere the white terms, the tail's noise near twice the carrier and the pair's, lead with the varactor gates' 1.5 kohm resistors and the VBV divider. The last column checks the model's tail sensitivity against a whole circuit with the tail raised by 150 uA at code 0's grid point where the model's is largest: within 8.9% at every corner and 0.9% at ff_cold, where the row tail_sensitivity_knee holds it to 10%. The model's VBV sensitivity, from the varactor drive, is within 1.7% of the whole circuit's at every corner. The two bias terms of the bank and the buffer are 40 dB and more below the rest, and where the worst point is at code 3 every bank switch is on, so VBOFF reaches no switch there and its term is none (below -290 dBc/Hz).

## Benches

| bench | what it does | figures |
|---|---|---|
| tune | whole circuit, four codes, VTUNE from 0.2 to 1.6 V in 0.05 V steps of 5 ns after 25 ns at 0.2 V (two points, 30 ns apart, for the mismatch run) | covered_pct, f_low_ghz, f_high_ghz, overlap_min_pct, kvco_max_mhz_per_v, swing at codes 0 and 3, idd_ma |
| startup | code 3 at VTUNE 0.2 V, low-current mode; ISS_EN rises at t = 0 and a 1 mV differential charge goes in between 10 and 50 ps; a second run of 100 ns starts enabled and gives the final swing, frequency and tail current | t90_ns, kick_mv, final swing, frequency error and tail current at 150 ns, itail_kick_pct |
| buffer | low-current mode, code 3 at VTUNE 0.2 V and code 0 at VTUNE 1.6 V | swing_mv and the tank swing |
| current | high-current and low-current mode, average over 20 ns of oscillation | idd_high_ma, tail currents |
| standby | ISS_EN low with IREF running, from a 200 ns transient | idd_off_ua |
| oxide | high-current mode from the ISS_EN edge: code 0 to 300 ns with VTUNE at 0 and at VDD, code 3 (every switch on) to 150 ns with VTUNE at VDD | vox_max_v, vsw_max_v, vpair_max_v |
| tail | AC from IREF to the tail gates | corner_khz |
| cv | vco_varactor with vco_bias, small-signal C and Q at 2.44 GHz over VTUNE | step10_v, step90_v, span |
| powerup | VDD and IREF ramp from 0 in 10 us with ISS_EN low, high-current mode at code 0 with VTUNE following VDD, to 250 us in steps of up to 50 ns | settling time of VBV, VBB, VBOFF, VBON and the tail gate to 1%, oxide during the ramp |
| wakeup | code 0: a scan of VTUNE from 0.2 to 1.6 V in 0.1 V segments of 12 ns in high-current mode, each followed by one with the tail raised by 150 uA; the ISS_EN edge at the point where the tail moves the frequency most, at its neighbour towards the gain peak and at the point that a fit of both predicts, each against a run enabled from its operating point to the same time; then in low-current mode a scan for the gain peak, a 300 us supply ramp there with ISS_EN low, and an edge from the bias that it leaves against the same edge from settled bias | wake_f_error_mhz and its VTUNE, tail_sens_mhz_per_ma, itail_kick_pct, powerup_f_error_mhz and the bias left after the wait |
| codestep | high-current mode at code 0's knee (VTUNE 1.0 V), the code stepping 2, 1, 0, 3 every 110 ns through the BAND inputs; each frequency over 10 ns centred 100 ns after its step, against a run that holds the new code from the operating point to the same time | f_error_worst_mhz and each code's error, vbv_step_mv, vbb_step_mv, buffer_swing_min_mv |
| modestep | code 0 at VTUNE 1.0 V, ISS_1_EN rising from low-current mode and falling from high-current mode at 50 ns; tail current and frequency over 10 ns at 150 ns after the edge, against the other run's before its edge | itail_kick_rise_pct, itail_kick_fall_pct, f_step_rise_mhz, f_error_rise_mhz, f_error_fall_mhz |
| range (vco_core, vco_macro) | code 0 at VTUNE 1.6 V and code 3 at 0.2 V, low-current mode, with the inductor: the drawn core with the buffer's schematic in vco_core's configuration, the whole drawn macro in vco_macro's | f_top_ghz, f_bottom_ghz |
| buffer_alone (vco_buffer) | the drawn buffer alone, driven by a 330 mV differential sinusoid at 2.44 GHz around VDD, into 200 fF a side | swing_mv |
| model | the model bench at one corner: block drives, .noise of the held core and whole-circuit transients with perturbations (Model, above) | pn_1mhz_dbc, f_error_max_pct, pair_small_drive_error_pct, tail_knee_error_pct, each contributor at the worst point |
| pair_gm, varactor_cv, bank_cap, tail, bias_ratio | each drawn leaf alone, in its own configuration | gm, C-V span, capacitance and Q of each code, filter corner, divider ratios |

The oxide, powerup, codestep and modestep benches and the decks that the wake-up bench writes place the parts of cievco24 at their own top level (benches/macro.sp), so that probes inside vco_macro follow its extraction. A deck names an inner node by its place in the schematic (xmacro.xcore.vbv), which signoff turns into the extraction's flat name (xmacro.xcore_vbv); the wake-up and model benches, which are commands, use the flat names themselves. Benches drive BAND and ISS_1_EN (1 kohm, 100 ps edges where they change), ISS_EN (200 ohm, 100 ps edges) and VTUNE (100 ohm) through source resistance, feed IREF from a 250 uA source with 1 Mohm across it, and load each output with 200 fF. Python in vcomeas/ reads the waveforms that the tune, start-up, code-step and mode-step decks write and finds frequency from zero crossings, amplitude and start-up time. The wake-up bench (vcomeas/wakeup.py) is a command that writes and runs its own decks, one after another, because each run's point depends on the ones before. Its tests are in tests/.

## Use

`make typ` simulates the whole circuit at tt in both modes and prints the swept frequency against VTUNE for each band code, with the swing and supply current at each point and the tail currents.

`make gds` draws every cell into build/gds/ with layout/vco_macro.py, which places vco_core (layout/vco_core.py, which places the five leaves) and vco_buffer and writes each cell's GDS and the routes' resistance. Each cell's script has a `draw_` function (`draw_vco_pair` in vco_pair.py) that draws it and returns it, and every script takes the PDK's layers and devices (cuts, via stacks, transistors, taps, res_high_po, MIMs) from layout/kit.py. `make layout` does the same, renders doc/vco_macro.png and doc/vco_core.png and copies the route resistances to cells/tank_route.spice (both are written by the script, and the sign-off checks that the committed resistances are the ones that the script gives). `make lef` writes vco_macro's LEF abstract with Magic (layout/lef.tcl). `make merged` draws the GDS, extracts vco_core and vco_macro through signoff, merges their fingers and joins their bias strings, and `make extract` then runs each drawn cell's configuration.

`make model` runs the model bench at every corner outside the sign-off and prints, for each corner, the model's frequency against VTUNE for every code in both modes, its agreement with the transistors and the phase-noise contributors at the worst point. `make datasheet` writes doc/datasheet.md and its plots from the last `make check`, which leaves its runs in build/signoff/cievco24.

`make check` runs the pytest cases, then `signoff run` on each configuration in signoff/, and prints signoff/pending. This is what CI runs.

`make static` runs the tune bench held at every 0.1 V point at tt and ss_passlow_cold_lowv in both modes and writes the static curve and the in-loop gain to doc/static_tuning.csv (60 runs, 1,020 s of CPU on commit 981ed1a). `make wakeup` runs the wake-up bench at every corner with each edge run carried on to 2 us and writes doc/wakeup_decay.csv (2,643 s of CPU on commit 981ed1a). Both tables are generated files, and the datasheet reads them.

`make corners` and `make mc` run every bench at every corner, and the tune bench's mismatch run, outside the sign-off. `make crossings` runs each block's shortest bench at the eleven crossings that are not sign-off corners, and the Corner crossings document records them.

The model and the datasheet need numpy and matplotlib (requirements.txt). The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, Magic, netgen, KLayout and its Python module, and the SKY130 PDK under PDK_ROOT. signoff simulates each bench at each corner and holds every figure to the locked limits, and for each drawn cell it runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

## Cost

`.ci/run` on a fresh clone of commit 981ed1a, with an empty HOME on 8 cores, took 11 min 35 s of wall time and 3,043 s of CPU time (49 min 35 s user and 68 s system, from bash's `time`), against a budget of 3,600 s, so it needs about 26 minutes on two cores. The same run on commit c1e4e88, which changes only the documents, gave the same figures in 11 min 56 s and 3,180 s (51 min 49 s user and 71 s system). Every row keeps its corners.

The table gives each bench's share. Runs and time points are counted from the ngspice logs of that sign-off run. The CPU time of one run comes from a development run of the bench alone at tt (`/usr/bin/time signoff sim signoff/cievco24.toml BENCH --corner tt --samples 0`, three such runs at a time) on commit 981ed1a, less about 5 s that each `signoff sim` spends before its first ngspice run, and the configurations' from `/usr/bin/time signoff run` of each. The last column multiplies the two.

| bench or configuration | runs | time points a run | CPU a run (s) | CPU in all (s) |
|---|---|---|---|---|
| tune, 0.05 V steps, both modes and typical_coverage | 15 | 132,080 | 40 | 600 |
| tune, mismatch run, two VTUNE points | 10 | 44,080 | about 13 | 130 |
| startup (startup and tail_kick rows) | 7 | 26,048 | 9 | 66 |
| oxide, codes 0 and 3 | 7 | 75,072 | 24 | 167 |
| codestep, the stepped run and three held runs | 7 | 108,098 | 34 | 236 |
| modestep, both edges | 7 | 42,052 | 16 | 110 |
| powerup | 7 | 5,020 | 3 | 23 |
| wakeup, 9 to 11 ngspice runs a corner | 7 | 164,000 to 198,000 a corner | 51 (tt) | about 360 |
| buffer, current, standby, tail, cv | 29 | 2,008 to 12,040 | 1 to 9 | about 130 |
| model, 46 ngspice runs a corner | 7 | about 367,000 | 117 (tt) | 820 |
| faults: the model at ff_cold after `make merged`, and the tail bench at seven corners | | | | about 165 |
| vco_pair, vco_varactor, vco_bank, vco_tail, vco_bias, vco_core, vco_buffer and vco_macro configurations (DRC, LVS, extraction, LEF, own rows, layout faults) | 8 | | 8 to 98 | 265 |
| pytest, `make merged` and `make lef` | | | | about 45 |

The estimate adds up to about 3,120 s, within 3% of the 3,043 s measured. One time point of the whole circuit costs about 0.31 ms of CPU on the merged extraction of vco_macro, against 0.39 ms on the merged extraction of vco_core with the buffer's schematic that the benches simulated before (tt tune run in low-current mode, 39.6 against 51.3 s, both less the 5 s, on commits 981ed1a and 0e01003 one after the other), mostly because the merged netlist holds the buffer's twelve tail units as one device, where the schematic has twelve. So moving every bench onto the macro took CI from 3,252 s (commit 0e01003) to 3,043 s, with the buffer's and the macro's configurations added.

Three changes took CI from about 127 CPU minutes (commit ab162a9) to 50. The model bench runs each operating point's perturbations as 12 ns segments of one transient after a 25 ns start-up instead of a 60 ns transient for every case, which took it from about 460 to 145 s a corner. Its planted fault is judged by a row at ff_cold alone, so it reruns one corner instead of seven. The 1.5 kohm gate resistors settle the varactor gates within 6 ns, so the tune staircase steps every 5 ns instead of 12 ns (55 against 132 s a run at tt, with the same band edges and the gain within 0.6%), and the varactor drives settle for 12 ns instead of 26 ns.
