Design review
=============

Before any circuit was designed, concrete cases were worked through the plan, from the
specification and the locked limits alone, and each fault that a case could show was kept.
A second pass over the plan later added one case (S1). The first circuit was then read net by
net and rerun (C1 to C4), and the plans for the drawn core and the model were worked through
the same way (P1 to P5). The drawn core and the model were then read and rerun (D1), and the
plan for more phase-noise margin and a CI that fits two cores was worked through (Q1 to Q5,
of which Q4, the whole macro drawn, was closed last). The landed phase-noise work was
then read and rerun, and the plan beyond the specification worked through; of what they found,
the on bank switch's oxide (D3), the mode change while running (E2), the band change while
running (F2), the wake-up frequency (D2), the swept tuning curve (E1) and the crossings (E3)
are closed here, and F1, F3 to F5 belong to work not built yet.
Each finding below is stated in our own words, with the test or run that now checks it.
Figures are from ``make check`` in ``.ci/run`` on a fresh clone of commit a9b6f19, and those
of D3, E2 and F2 from the same on commit 2bdb9b8 and of D2 on commit 31cb64d, whose
whole-circuit benches simulate the
extraction of the drawn vco_core with the buffer and the inductor on their schematics, except
where the last column names another run or netlist. Those of Q4 are from the same on commit
981ed1a, whose whole-circuit benches simulate the extraction of the drawn vco_macro with the
inductor on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The tuning window had no room for the MIM corners. At ff (cap low) the lowest band
       could not reach 2.36 GHz, and at ss (cap high) the highest could not reach 2.52 GHz,
       because MIM is about three quarters of the tank and moves by about 12%.
     - serious
     - The typical design tunes from 2.22 to 2.68 GHz, and the targets are set on simulated
       oscillation frequency with the inductor loss in.
     - Rows ``band_low_margin`` (at most 2.34 GHz) and ``band_high_margin`` (at least
       2.54 GHz) at ss_cold, ss_hot, ff_cold, ff_hot and the two kept crossings in both
       modes, tune bench on the extracted core. Met: f_low is at most 2.297 GHz
       (ss_passlow_cold_lowv, high-current mode) and f_high at least 2.585 GHz
       (ff_passhigh_hot_lowv, low-current mode).
   * - R2
     - Band overlap fell below 30% at ss_cold. The bank grows 14% at cap high while the
       varactor span grows about 5%, and a low VBV put the C-V step so low that VTUNE 0.2 V
       no longer reached full inversion.
     - serious
     - The bank unit is about 0.55 of the varactor span, and VBV sets the step between about
       0.5 V (ss_cold) and 0.85 V (ff_hot) of VTUNE.
     - C-V bench ``cv`` (vco_varactor schematic) at every corner, rows ``varactor_step_low``
       (10% point at least 0.3 V) and ``varactor_step_high`` (90% point at most 1.5 V):
       0.330 to 1.134 V, met. Row ``overlap_margin`` (at least 35% at ss_cold, both modes):
       38.5%, met. The lowest overlap at any corner is 37.8% (ss_hot, high-current
       mode).
   * - R3
     - The tank swing budget assumed twice the swing that the tail can drive. For a
       current-limited pair the differential swing is (2/pi) I Rp, so at ss_hot in the lowest
       band the buffer would see about 0.3 V.
     - major
     - Swing restated from (2/pi) I Rp, the buffer pair switches fully on 0.25 V, and the
       buffer is held to 360 mV at its two worst corners.
     - Tune and start-up benches print the tank swing at codes 0 and 3 (smallest over VTUNE
       in low-current mode: 342 mV at ff_passhigh_hot_lowv code 3 to 623 mV at
       ss_passlow_cold_lowv code 0). Row ``buffer_swing_margin`` at ss_hot and ff_hot,
       buffer bench at code 3 with VTUNE 0.2 V and code 0 with VTUNE 1.6 V: 422 mV at
       ss_hot, met. The crossings give 370 mV at worst (ss_passlow_hot_lowv, Corner
       crossings).
   * - R4
     - The phase-noise budget took the average VCO gain, but the inversion-mode step makes
       the peak gain 2 to 3 times larger, and the varactor bias noise enters as FM at that
       peak. The margin to -106 dBc/Hz disappeared.
     - major
     - Gate resistors of 5 kohm, since lowered to 1.5 kohm (D1 below), VBV decoupled by
       22 pF, FM terms at each point's own sensitivity, and phase noise taken at every VTUNE
       point.
     - Row ``phase_noise_margin`` (model bench, high-current mode, worst over every code and
       VTUNE point of the 0.1 V grid with the peak-gain point added, at most -109 dBc/Hz) at
       every corner: -113.8 dBc/Hz at worst (ff_cold, code 0, VTUNE 1.0 V), met. The varactor
       gates' term, with the divider's noise in the .noise of the gate nodes, is -122.8 to
       -124.6 dBc/Hz at the worst point of each corner.
   * - R5
     - VBV collapsed in standby, so every wake-up overstressed the varactor and bank-switch
       oxides and started up to 150 MHz off frequency.
     - major
     - VBV and VBB come from the always-on divider in vco_bias (4.1 Mohm, 22 pF and 5.5 pF),
       which settles once at power-up.
     - Oxide bench from the ISS_EN edge to 300 ns, high-current mode, VTUNE 0 and VDD, at
       every corner: varactor 1.848 V at ff_cold and bank switch 1.816 V at ff_hot, met.
       Start-up bench: frequency error at 150 ns within 0.31 MHz at every corner, in both
       modes. Standby bench at ff_hot with the divider in: 0.88 uA, met.
   * - R6
     - The tail's series switch lowered the tail current by 8 to 11% at ss_hot, and the loop
       gain fell below 2.
     - minor
     - A replica switch in the diode leg, and a 1 ohm (800 um) ISS_EN switch so one replica
       serves both modes.
     - Rows ``tail_current_low`` and ``tail_current_high`` (within 3% of 2 and 3 mA) at every
       corner, current bench: 1.999 to 2.046 mA and 2.978 to 3.045 mA, met. The pair reaches
       13.4 mS at ss_hot (row ``pair_gm`` of vco_pair, extracted), not 15 mS, so the
       small-signal loop gain there is about 1.9; the start-up bench at ss_hot, code 3,
       still settles in 12.4 ns.
   * - R7
     - An initial condition on the tank nodes does not give a 1 mV imbalance, because the
       operating point drives current through the inductor halves and the tank rings down
       before the tail arrives.
     - minor
     - The ISS_EN edge is at t = 0, and the imbalance is a differential charge injected
       between 10 and 50 ps. The measurement reads it back and rejects anything outside 0.7
       to 1.4 mV.
     - pytest cases in tests/test_startup.py and tests/test_osc.py, including a 9 mV
       imbalance that must be rejected. The start-up bench reads back 0.84 to 0.98 mV at
       the seven corners.
   * - R8
     - The 120 MHz/V VCO-gain stretch row is out of reach, and 0.2 V steps would under-read
       the gain of a step about 0.3 V wide.
     - minor
     - The tune bench resolves VTUNE to 0.05 V, and the row is kept as an unmet stretch row.
     - Tune bench: peak gain 321 to 548 MHz/V over corners and modes. A 0.02 V sweep at
       ff_hot outside CI (``signoff sim signoff/cievco24.toml tune --corner ff_hot --samples 0
       --at vtune_points=71 --at iss1_en=0,1``, extracted core) gives 408.6 and 337.3 MHz/V in
       low- and high-current mode, against 407.8 and 338.2 MHz/V in the sign-off run, so the
       two agree within 0.3% (commit ab162a9's design, 12 ns steps).
   * - S1
     - The core is never drawn as one cell, so the rows that the specification holds on the
       extracted core would rest on estimated wiring between the leaves, and a wiring error
       between leaves would pass each leaf's LVS.
     - serious
     - vco_core is to be drawn and extracted as one cell with its five leaves placed and
       routed, and the tune, mismatch and start-up rows run on that netlist.
     - vco_core is drawn by layout/vco_core.py and passes DRC and LVS in its own
       configuration, whose LVS also catches the planted BAND0 and BAND1 swap. Every
       whole-circuit bench runs on its extraction: band_low, band_high, band_overlap,
       band_overlap_mismatch (45.87 to 45.96%) and startup (13.2 ns at worst) are met. The
       drawn core added about 0.2 pF across the tank, which took the band down by about
       240 MHz until the fixed MIM was made smaller (Design failures, Layout).
   * - C1
     - The tuning window had no room left at the crossings of process, passives, supply and
       temperature. With slow transistors and low passives (-40 C, 1.62 V) f_low was
       2.348 GHz, and with fast transistors and high passives (105 C, 1.62 V) f_high was
       2.540 GHz, against the 20 MHz margin rows.
     - serious
     - The bank unit (11.6 um) and the varactor (96 fingers, 23.65 um coupling MIMs) grew by
       14% together, and the fixed MIM was sized again on the extracted core (12.3 um). Both
       crossings are corners of the sign-off.
     - Tune bench at the seven sign-off corners (above, under R1): f_low at most 2.297 GHz,
       f_high at least 2.585 GHz and overlap at least 37.8%. ``make crossings`` at the other
       eleven crossings on the extracted core, recorded in Corner crossings and made before
       the 10/1 tail unit and the 1.5 kohm gate resistors, kept every margin row and gave a
       varactor oxide of at most 1.891 V (ss_passlow_hot_highv). It was not run again.
   * - C2
     - Nothing showed how long VBV, VBB and the tail gate take to settle after VDD rises, so
       the wait before ISS_EN was unknown.
     - major
     - A power-up bench ramps VDD and IREF in 10 us with ISS_EN low, and the README states a
       wait of 200 us.
     - Rows ``powerup_settle`` (at most 200 us) and ``powerup_oxide`` (at most 1.98 V during
       the ramp) at every corner: 188 us at ff_passhigh_hot_lowv and 1.465 V, met. The
       crossings give 188 us at worst (ff_passhigh_hot_highv).
   * - C3
     - A resistor in vco_tail only gave the IREF net a second pin name, VBIAS, and would have
       been drawn as a device with no job.
     - minor
     - The resistor and the pin are gone, and cievco24 joins the buffer's bias to IREF.
     - Tail bench before and after on the schematic: 31.353 kHz at tt both times, and the
       tail currents agreed within 0.0001 mA at the five corners (development runs of the
       tail and current benches). vco_tail's LVS matches the drawn cell.
   * - C4
     - The documents were silent on loop stability and bias start-up.
     - minor
     - The README (Operation) says that the macro has no feedback amplifier and no
       self-biased block, with the reason, next to the oscillator's own start-up.
     - Read in the README; the startup row covers the oscillator.
   * - P1
     - The model had no source for the pair's large-signal capacitance. Taken at the operating
       point, the pair reads about 142 fF where it acts as about 101 fF under the tank's own
       swing, so the model landed 1.7 to 1.8% low and 1% agreement would have needed a fit.
     - serious
     - The model bench drives the pair with its tail unit, the bank, the varactor and the
       buffer input with a tank sinusoid at the amplitude and frequency that the whole
       circuit's transient shows, and takes each block's capacitance and loss from the
       fundamental of its current. The wiring comes from the extracted netlist. Nothing is
       fitted to the frequencies that the model is compared with.
     - Row ``pair_small_drive`` (a 2 mV drive against the pair's small-signal value, at most
       1%): 0.078 to 0.080% at every corner, met. Under the swing the pair reads 104 fF at tt,
       code 0, VTUNE 0.7 V, high-current mode, against 158 fF at its operating point. Row ``model_agreement``:
       the largest error over 24 points a corner is 0.34 to 0.57%, met.
   * - P2
     - Flicker counted inside the noise factor would fail the phase-noise row by about 7 dB,
       because the pair's drain noise at 1 MHz is about 110 times its white level.
     - serious
     - The noise factor holds white noise only, the pair's near the carrier and the tail's near
       twice the carrier. Every low-frequency source enters as frequency modulation, its
       sensitivity from small perturbations of the whole circuit in transient times its
       .noise density at the offset. The pair's flicker is referred to the gate, because a
       current across an off device would count noise that the device does not make.
     - The model's tests check each equation on a known answer (an ideal tank, a noise factor
       of 1, an FM tone, the tail mixing). The model bench perturbs with two sizes at the
       peak-gain point: the pair's gate offset reads -28.5 and -28.7 MHz/V and VBV -308.2 and
       -308.3 MHz/V at tt, code 0. The VBV sensitivity that the model derives from the
       varactor drive is within 4.5% of the transient's at every corner.
   * - P3
     - Magic extracts every finger as its own device, so the extracted core simulates about
       twelve times slower and CI would no longer fit 30 minutes.
     - major
     - ``make merged`` joins the fingers of each device back into one instance and keeps
       every capacitor, and the sign-off simulates that netlist through ``extracted``.
     - tt tune run with two VTUNE points, 80,080 points: 310 s of CPU on Magic's netlist,
       35.9 s merged and 25.2 s on the schematic, with band edges within 0.4 MHz of Magic's.
       ``.ci/run`` took 619 s of wall time on 8 cores and 3,024 s of CPU time (Q3).
   * - P4
     - The extracted core is flat, so probes of its inner nets through the top level of the
       macro were left unresolved.
     - major
     - The oxide and power-up benches place the parts of cievco24 at their own top level,
       where signoff rewrites the paths into vco_core. The plates of bank units 1 and 2
       carry no name in the extraction, so unit 0's plates stand for all three.
     - Oxide bench at every corner on the extracted core: 1.848 V varactor, 1.816 V bank
       switch and 1.091 V pair oxide at worst, met.
   * - P5
     - The tank wiring carries about 20 mA peak, and its resistance is never simulated,
       because the extraction holds capacitance only.
     - major
     - The tank nets are 43.9 um met5 planes. The layout script computes their resistance,
       0.116 ohm a side from the pins to the far end of the column, and cievco24 puts it in
       series with the inductor.
     - Start-up and buffer benches at ss_hot, code 3, with the resistance in: 12.4 ns and
       422 mV, met. The rebuilt check of the sign-off holds the committed resistance to the
       one that the script gives.
   * - D1
     - The model took the tail's sensitivity at three VTUNE points a code and interpolated, but
       it peaks between them at the depletion knee of the C-V step. At ff_cold, code 0, a
       150 uA tail step moved the frequency by 34.7 MHz/mA at 1.0 V, where the model's line
       gave about 16 to 22, so the worst point read -112.6 dBc/Hz instead of about -109.5.
     - serious
     - Every sensitivity is taken at every grid point, as df/dC times each block's direct
       capacitance change with the source plus its change with swing (drives at 1.05 and 0.95
       times the swing) times the swing's change with the source (whole-circuit transients).
       The gate resistors went from 5 to 1.5 kohm and the tail unit to 10/1 (Q1) to lower
       the two leading terms.
     - Row ``tail_sensitivity_knee`` (at most 10% at ff_cold): the model reads -28.3 MHz/mA
       at 1.0 V against -27.9 for a 150 uA step and -26.8 for a 60 uA step of the whole
       circuit, 1.5%, met. The model bench prints the check at every corner, 0.5 to 9.3%.
       Phase noise is -113.8 dBc/Hz at worst (ff_cold, code 0, VTUNE 1.0 V) and -116.6 at
       tt. The design targets of -116 and -118 dBc/Hz are not met after three attempts
       (Design failures, Phase-noise target) and stand in signoff/pending.
   * - Q1
     - Lengthening only the tail devices breaks the mirror. At L = 1 um with the diode left
       at 5/0.5 the tail settles at 2.491 mA at ff_cold.
     - serious
     - One 10/1 unit for the diode, both tail devices and the buffer's 12 tail units, in the
       same common-centroid row at a 2.5 um pitch. The 60 um replica switch still centres
       both modes.
     - Rows ``tail_current_low`` and ``tail_current_high``: 1.999 to 2.046 mA and 2.978 to
       3.045 mA, met. Row ``buffer_swing_margin``: 422 mV at ss_hot, met. The tail's
       current noise at 1 MHz fell 3.3 to 3.5 dB against 5/0.5 (development .noise runs of
       vco_tail alone at tt and ff_cold).
   * - Q2
     - The enable kick grows with the tail's gate area, because the channel charge forms
       from the filter capacitor: 4.9% at L = 1 um and about 19% at 2 um.
     - serious
     - XK, a 60/1 device with its gate on the filter node and its source and drain on
       ISS_EN, returns the charge as its channel vanishes on the same edge.
     - Rows ``tail_kick`` and ``tail_kick_high`` (tail current at 150 ns against its final
       value, -3 to 3%, low- and high-current mode): -1.48 to 1.73%, met. Start-up 13.2 ns at worst and the tail filter corner
       22.0 to 42.6 kHz (vco_tail schematic), met.
   * - Q3
     - The named levers could not bring CI to 60 CPU minutes, because the model's time was
       its 79 whole-circuit transients of 12,000 points a corner, and its fault reran all
       seven corners.
     - serious
     - Perturbations run as 12 ns segments of one transient a point, the fault is judged at
       one corner (Q5), and the 1.5 kohm gate resistors let the tune staircase step every
       5 ns and the varactor drives settle in 12 ns.
     - ``time .ci/run`` on a fresh clone: 3,024 s of CPU (49 min 29 s user, 55 s system) and
       10 min 19 s of wall time on 8 cores, against 3,600 s. The README's Cost section
       gives every bench's share.
   * - Q4
     - A listed, drawn vco_macro hides vco_core's merged netlist, so every bench would
       simulate Magic's per-finger extraction of the macro, and the model bench, which
       splits a vco_core subcircuit and probes inside it, would fail.
     - serious
     - ``make merged`` merges the macro's fingers and joins its strings too, and
       cievco24.toml names that file through ``extracted``. The model splits the flat macro
       back into vco_core and vco_buffer by the instance names that the extraction keeps,
       with the routes and pads in the core, and the decks probe the flat names. The drawn
       fault's build, ``make merged``, remakes the file.
     - Every bench of cievco24.toml simulates vco_macro's merged extraction, and signoff
       names only tank_inductor as a schematic. Every binding and project row is met at
       every corner and the model rows stand (phase_noise_margin_ff_cold -114.4 dBc/Hz,
       tail_sensitivity_knee 0.9%). A time point costs about 0.31 ms of CPU against 0.39 ms
       on the merged core with the buffer's schematic (tt tune run, 39.6 against 51.3 s),
       and ``.ci/run`` took 3,043 s of CPU against 3,252 s before.
   * - Q5
     - After the tail levers the model fault's catch against -106 dBc/Hz shrinks to about
       1.4 dB or a miss, because three quarters of its lift is the diode's own flicker.
     - major
     - The fault is aimed at ``phase_noise_margin_ff_cold`` (-109 dBc/Hz at ff_cold alone),
       and ``phase_noise_margin`` keeps the margin at every corner. The design was not
       weakened for it.
     - Fault ``tail_filter_drawn_short`` is caught by that row at -105.7 dBc/Hz, 3.3 dB past
       the margin. With the 20/2 unit that was tried and not kept it read -108.1 dBc/Hz
       (development run at ff_cold), only 0.9 dB past.
   * - D3
     - With both bits on at ff_hot an on bank switch saw 2.003 V from gate to plate, because
       its gate sits at VDD and its plates sat at VSS, where the tank's common-mode ripple
       pulled them below ground. The oxide bench ran only at code 0, where every switch is off.
     - serious
     - An on switch's plates sit at VBON, 2/50 of VDD, from the bank's own string (F2), at a
       cost of about 6% of the bank's Q at code 3 (43.2 against 45.9 at ss_hot, bank bench on
       vco_bank's extraction, the latter a development run of commit 6c875b5).
     - Row ``switch_oxide`` (at most 1.98 V) now runs the oxide bench at code 0 with VTUNE 0
       and VDD and at code 3 with VTUNE = VDD: 1.579 to 1.925 V, worst at ff_hot, met.
   * - F2
     - Every band code change moved the switch plates' charge, about 0.45 pC a plate, through
       VBB, which sat one divider unit below VBV. On the extracted core at ff_cold a step from
       code 2 to code 0 dipped VBB by over 0.2 V and held VBV tens of millivolts low, with the
       frequency about 10 MHz off a microsecond later and recovering over the divider's 29 us.
     - serious
     - The plates take VBOFF (36/50 VDD, 22 pF) and VBON (2/50 VDD, 16.5 pF) from a second
       50-unit string in vco_bias, so VBV and the buffer's VBB carry no switched charge. The
       stage-3 pull-ups went to 8/0.15 um, because at 1.62 V and -40 C their source at VBOFF
       left them barely above threshold. Standby grows by the string's 0.45 uA.
     - Code-step bench at every corner (codes 2, 1, 0, 3 every 110 ns, high-current mode,
       VTUNE 1.0 V). Row ``code_step_error`` (-1 to 1 MHz, 100 ns after each step, against a
       run that holds the new code to the same time): -0.32 to -0.62 MHz, met. Rows
       ``code_step_vbv`` (-2 to 2 mV): -1.14 to 1.30 mV, ``code_step_vbb`` (-5 to 5 mV):
       -0.31 to 0.32 mV, ``code_step_swing`` (at least 300 mV): 349 mV at ss_hot, met.
       ``standby_current``: 1.38 uA at ff_hot, met. ``powerup_settle``: 179 us, met, with
       VBOFF and VBON in it.
   * - E2
     - A mode change while running steps the frequency by up to about 15 MHz, and when
       ISS_1_EN rises the 1 mA branch draws its channel charge from the filter capacitor,
       which the enable compensator does not return.
     - major
     - No second compensator was needed: the kick stays within 2.4% at every corner. The
       README and the datasheet give the step and its settling and tell the synthesizer to set
       the mode before it locks.
     - Mode-step bench at every corner (ISS_1_EN rising from low-current and falling from
       high-current mode at code 0, VTUNE 1.0 V). Rows ``mode_kick_rise`` and
       ``mode_kick_fall`` (tail current 150 ns after the edge against the new mode's, -3 to
       3%): 1.13 to 2.22% and -1.07 to -2.37%, met. The frequency steps by -13.8 MHz at
       ff_cold and +8.8 MHz at ss_cold and is 1.5 MHz from its final value 150 ns after the
       edge at ff_cold.
   * - D2
     - "Starts on frequency" was shown only at code 3, VTUNE 0.2 V, low-current mode, where the
       tail moves the frequency least. Near code 0's knee in high-current mode the enable kick
       leaves about a megahertz at 150 ns, and after the 200 us power-up wait VBV was within
       1%, which at the peak gain is several megahertz.
     - major
     - The README and the datasheet state the wake-up error and its decay instead of "on
       frequency". The power-up wait is 300 us, set by the frequency that the bias still moves.
       The design is unchanged.
     - Wake-up bench at every corner. It scans code 0 in high-current mode on a 0.1 V grid
       with the tail raised by 150 uA, runs the ISS_EN edge where the tail moves the frequency
       most and at its neighbour towards the gain peak, fits both kicks and runs the point that
       the fit predicts. Row ``wakeup_error`` (-1.5 to 1.5 MHz at 150 ns, against a run enabled
       from its operating point): 0.36 to 1.13 MHz, worst at ff_cold, VTUNE 1.0 V, met. Row
       ``tail_kick_high`` now reads that bench: 1.00 to 1.97%, met. ``make wakeup`` carries the
       edges on to 2 us: the error falls only to 0.94 MHz at ff_cold, because VBV and VBB
       recover with about 30 us. Row ``powerup_frequency`` (-1 to 1 MHz, ISS_EN 300 us after the
       supply ramp, low-current mode at the gain peak, against the same edge from settled
       bias): at most 0.19 MHz at ff_passhigh_hot_lowv, met. At 200 us the same run read
       2.24 MHz there (development run).
   * - E1
     - The tune staircase is not the static tuning curve, because VBV follows part of every
       fast VTUNE move through the varactors' series capacitance and recovers with the
       divider's 29 us.
     - major
     - The README and the datasheet call the staircase's curves swept and give the static
       curve from held points with the in-loop gain beside its slope. The model is compared
       with held points only, as it was.
     - ``make static`` on commit 8002c3e's design, which is the present one: held points every 0.1 V at tt and ss_passlow_cold_lowv in both modes,
       with the in-loop gain read 30 ns after a fast 0.1 V step. The static slope peaks at
       557 MHz/V (ss_passlow_cold_lowv, low-current mode, code 0, 0.5 to 0.6 V) and the in-loop
       gain at 537 MHz/V. VBV takes up 8 to 10% of a step in inversion and about 1% in
       depletion, so the in-loop gain is 3 to 4% below the static slope where it peaks, not the
       7% that the plan estimated. The staircase's 548 MHz/V there lies between the two.
   * - E3
     - The Corner crossings document came from the design before the 10/1 tail unit, the
       1.5 kohm gate resistors and the bank's own bias.
     - major
     - None was needed.
     - ``make crossings`` on commit 8002c3e's design: every row met at all eleven crossings,
       the VCO-gain stretch row apart. Closest are band_low_margin (2.297 GHz at
       sf_passlow_cold_lowv), band_high_margin (2.580 GHz at fs_passhigh_hot_lowv),
       overlap_margin (36.9%) and varactor_step_low (0.319 V at fs_passhigh_hot_lowv). The
       document is renewed from that run.

The same pass also worked through the tail low-pass corner, the enable kick, ISS_1_EN
toggling, the TAIL headroom at 1.62 V, the supply current, standby leakage, the steady-state
varactor oxide, the MIM area and the simulation count, and found them sound. Of these, the
low-pass corner (22 to 43 kHz, tail bench), the supply current (5.86 mA at tt) and the
standby current are measured by benches in CI. The enable kick, first measured below 2% of the
tail current on a development bench of vco_tail alone, is now held by the rows ``tail_kick`` and
``tail_kick_high`` (Q2).
