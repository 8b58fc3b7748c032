# Corner crossings

The five sign-off corners pair slow transistors with high passives at 1.62 V and fast transistors with low passives at 1.98 V. The specification's ranges (1.62 to 1.98 V, -40 to 105 C, any process corner, resistors and capacitors together at low or high) also allow the crossings of these, and in the tank they matter most where the passives move against the transistors. Each block's shortest bench was run once at every crossing below. Two crossings closed the tuning window of the first cut, so the window was widened and both are now corners of the sign-off.

Every figure in this document is from the schematic with estimated wire loads, none from an extracted layout. Each table names the run that made it.

## Corners

| corner | process | res and cap | VDD (V) | temperature (C) |
|---|---|---|---|---|
| ss_cold_highv | ss | high | 1.98 | -40 |
| ff_hot_lowv | ff | low | 1.62 | 105 |
| ff_cold_lowv | ff | low | 1.62 | -40 |
| ss_passlow_cold_lowv | ss | low | 1.62 | -40 |
| ss_passlow_cold_highv | ss | low | 1.98 | -40 |
| ss_passlow_hot_lowv | ss | low | 1.62 | 105 |
| ss_passlow_hot_highv | ss | low | 1.98 | 105 |
| ff_passhigh_hot_lowv | ff | high | 1.62 | 105 |
| ff_passhigh_hot_highv | ff | high | 1.98 | 105 |
| ff_passhigh_cold_lowv | ff | high | 1.62 | -40 |
| ff_passhigh_cold_highv | ff | high | 1.98 | -40 |
| sf_passlow_cold_lowv | sf | low | 1.62 | -40 |
| fs_passhigh_hot_lowv | fs | high | 1.62 | 105 |

ss_passlow_cold_lowv and ff_passhigh_hot_lowv are corners of the sign-off configuration, where every row without its own corner list and the two tuning-window margin rows are held. The other eleven are defined in benches/crossings.toml, which includes the sign-off configuration, and `make crossings` runs them:

```
signoff sim benches/crossings.toml tune --corner CORNERS --samples 0 --at iss1_en=0,1 --at vtune_points=2 --out build/crossings/tune
signoff sim benches/crossings.toml startup buffer current standby oxide tail cv powerup --corner CORNERS --samples 0 --out build/crossings/blocks
```

The figures below were made by these two commands with all thirteen corners in CORNERS, on the design as it stands (the "after" columns). The "before" columns come from the same commands on the first cut, before the window was widened. Figures at the sign-off corners come from the sign-off runs, `signoff sim signoff/cievco24.toml tune --samples 0` and `signoff sim signoff/cievco24.toml startup buffer current standby oxide tail cv powerup --samples 0`.

With two VTUNE points (0.2 and 1.6 V, 60 ns apart) the tune bench reads the band edges exactly, but its VCO gain is only an average over the band and is not given here.

| bench | transient points per run | runs per corner |
|---|---|---|
| tune, two VTUNE points | 80,080 (four codes) | 2 |
| tune, 29 VTUNE points (sign-off) | 300,880 (four codes) | 2 |
| startup | 31,048 | 1 |
| buffer | 12,040 | 1 |
| current | 12,040 | 1 |
| standby | 2,008 | 1 |
| oxide | 60,048 | 1 |
| powerup | about 26,300 | 1 |
| tail | 701 AC points | 1 |
| cv | 37 AC points | 1 |

A crossing thus costs about 304,000 transient points. With four cores the tune runs at all thirteen crossings took 3 min 25 s and the other benches 3 min 1 s of wall time. Each sign-off corner added for the crossings costs about 743,000 points in `make check`.

## Tuning window

The margin rows ask for f_low at most 2.34 GHz and f_high at least 2.54 GHz in both modes. The MIMs move by about 11% with the passives, while the varactor, an NMOS, moves with the transistors. It reaches less inversion at VTUNE 0.2 V when slow and keeps more at 1.6 V when fast. At the locked corners the two shifts partly cancel, and at the crossings they add up. In the first cut, slow transistors with low passives held the bottom of the window up, and fast transistors with high passives pulled the top down. Both were worst at 1.62 V.

The window was widened to f_low at most 2.33 GHz and f_high at least 2.57 GHz at every corner and crossing. The extra 30 MHz at the top is room for the drawn tank wiring, which lowers f_high by about 20 MHz for every 20 fF of differential capacitance (design review, S1). The fixed MIM was made smaller, and the bank unit and the varactor grew by the same 14% so the band overlap did not change.

| part | first cut | now | reason |
|---|---|---|---|
| fixed MIM (vco_bank) | 2 x 14.5 x 14.5 um | 2 x 14 x 14 um | lowers the tank floor, so the highest band rises |
| bank unit (vco_bank) | 10.85 x 10.85 um | 11.6 x 11.6 um | 0.125 pF differential when on, so the lowest band falls |
| varactor (vco_varactor) | 84 fingers, 336/0.35 um | 96 fingers, 384/0.35 um | span grows with the bank unit and keeps the overlap |
| coupling MIM (vco_varactor) | 4 x 22.15 x 22.15 um | 4 x 23.65 x 23.65 um | stays twice the inversion capacitance |
| tank wire load (vco_core) | 30 fF a side | 32 fF a side | the larger coupling MIMs put more bottom plate on each tank node |

The table gives the worse of the two modes at each crossing (high or low in parentheses) from the tune runs above.

| corner | f_low before (GHz) | f_low after (GHz) | f_high before (GHz) | f_high after (GHz) | overlap before (%) | overlap after (%) |
|---|---|---|---|---|---|---|
| ss_cold_highv | 2.113 (high) | 2.089 (high) | 2.561 (low) | 2.609 (low) | 43.1 | 42.8 |
| ff_hot_lowv | 2.335 (high) | 2.306 (high) | 2.784 (high) | 2.823 (high) | 47.8 | 47.3 |
| ff_cold_lowv | 2.339 (high) | 2.309 (high) | 2.795 (high) | 2.835 (high) | 48.3 | 47.9 |
| ss_passlow_cold_lowv | 2.348 (high) | 2.318 (high) | 2.810 (high) | 2.849 (high) | 49.3 | 49.0 |
| ss_passlow_cold_highv | 2.343 (high) | 2.313 (high) | 2.820 (high) | 2.861 (high) | 52.7 | 52.5 |
| ss_passlow_hot_lowv | 2.347 (high) | 2.317 (high) | 2.799 (high) | 2.838 (high) | 48.9 | 48.6 |
| ss_passlow_hot_highv | 2.341 (high) | 2.312 (high) | 2.808 (high) | 2.847 (high) | 52.0 | 51.7 |
| ff_passhigh_hot_lowv | 2.109 (high) | 2.086 (high) | 2.540 (high) | 2.584 (high) | 37.4 | 37.1 |
| ff_passhigh_hot_highv | 2.105 (high) | 2.081 (high) | 2.545 (high) | 2.589 (high) | 40.9 | 40.6 |
| ff_passhigh_cold_lowv | 2.111 (high) | 2.087 (high) | 2.547 (low) | 2.593 (high) | 38.3 | 38.1 |
| ff_passhigh_cold_highv | 2.108 (high) | 2.084 (high) | 2.554 (low) | 2.600 (high) | 41.9 | 41.6 |
| sf_passlow_cold_lowv | 2.342 (high) | 2.312 (high) | 2.808 (high) | 2.849 (high) | 48.8 | 48.4 |
| fs_passhigh_hot_lowv | 2.115 (high) | 2.092 (high) | 2.542 (low) | 2.587 (low) | 37.7 | 37.3 |

Before the change, seven runs at five crossings missed band_low_margin (worst 2.348 GHz) and one missed band_high_margin (2.540 GHz at ff_passhigh_hot_lowv). After it, the worst are 2.318 and 2.584 GHz, at the two crossings that the sign-off now keeps. Typical coverage stays at 100%.

At the sign-off corners the tune bench with all 29 VTUNE points gives the following in the sign-off run, again as the worse of the two modes. Coverage at tt is 100%.

| corner | f_low (GHz) | f_high (GHz) | overlap (%) | peak VCO gain (MHz/V) |
|---|---|---|---|---|
| tt | 2.193 | 2.719 | 45.5 | 471 |
| ss_cold | 2.094 | 2.601 | 38.7 | 511 |
| ss_hot | 2.094 | 2.596 | 38.0 | 385 |
| ff_cold | 2.305 | 2.844 | 51.1 | 553 |
| ff_hot | 2.301 | 2.829 | 50.2 | 426 |
| ss_passlow_cold_lowv | 2.318 | 2.849 | 49.0 | 528 |
| ff_passhigh_hot_lowv | 2.086 | 2.584 | 37.0 | 383 |

The overlap at ss_cold is 38.7% against the 35% of overlap_margin. The mismatch run (ten fixed-seed samples at tt in low-current mode with two VTUNE points, `signoff sim signoff/cievco24.toml tune --corner tt`) gives an overlap of 45.68 to 45.73%. The peak VCO gain grew with the window, from 483 to 553 MHz/V at ff_cold. It was already out of reach of the stretch row's 120 MHz/V.

## Varactor and bank-switch oxide

The oxide row binds at VTUNE = VDD, where the depleted varactor passes most of the tank swing to its gate, so a higher top frequency could raise it. From the oxide runs above, in high-current mode at code 0 with VTUNE at 0 and at VDD, it rose by up to 21 mV (ss_cold_highv), and the worst case did not move.

| corner | varactor before (V) | varactor after (V) | bank switch after (V) | pair after (V) |
|---|---|---|---|---|
| ss_cold_highv | 1.900 | 1.921 | 1.885 | 1.115 |
| ff_hot_lowv | 1.632 | 1.636 | 1.633 | 1.104 |
| ff_cold_lowv | 1.639 | 1.643 | 1.639 | 1.092 |
| ss_passlow_cold_lowv | 1.674 | 1.667 | 1.650 | 1.161 |
| ss_passlow_cold_highv | 1.959 | 1.958 | 1.931 | 1.196 |
| ss_passlow_hot_lowv | 1.662 | 1.658 | 1.644 | 1.155 |
| ss_passlow_hot_highv | 1.947 | 1.948 | 1.924 | 1.192 |
| ff_passhigh_hot_lowv | 1.591 | 1.601 | 1.583 | 1.017 |
| ff_passhigh_hot_highv | 1.869 | 1.881 | 1.857 | 1.043 |
| ff_passhigh_cold_lowv | 1.595 | 1.606 | 1.590 | 1.009 |
| ff_passhigh_cold_highv | 1.874 | 1.887 | 1.864 | 1.034 |
| sf_passlow_cold_lowv | 1.646 | 1.651 | 1.647 | 1.100 |
| fs_passhigh_hot_lowv | 1.617 | 1.630 | 1.598 | 1.068 |

The worst case is slow transistors with low passives at 1.98 V and -40 C, 1.958 V against 1.98 V. In the sign-off run the varactor reaches 1.785 V at tt, 1.641 V at ss_cold, 1.634 V at ss_hot, 1.927 V at ff_cold and 1.919 V at ff_hot, and the bank switch 1.917 V at ff_cold.

## Start-up, buffer and currents

From the block runs above.

| corner | t90 (ns) | final swing (mV) | frequency error at 150 ns (MHz) |
|---|---|---|---|
| ss_cold_highv | 7.6 | 407 | -0.13 |
| ff_hot_lowv | 9.3 | 462 | -0.09 |
| ff_cold_lowv | 6.2 | 495 | -0.13 |
| ss_passlow_cold_lowv | 6.7 | 502 | -0.22 |
| ss_passlow_cold_highv | 6.7 | 514 | -0.22 |
| ss_passlow_hot_lowv | 8.6 | 480 | -0.13 |
| ss_passlow_hot_highv | 8.4 | 494 | -0.21 |
| ff_passhigh_hot_lowv | 12.4 | 357 | -0.05 |
| ff_passhigh_hot_highv | 11.7 | 372 | -0.09 |
| ff_passhigh_cold_lowv | 7.1 | 396 | -0.09 |
| ff_passhigh_cold_highv | 6.9 | 408 | -0.09 |
| sf_passlow_cold_lowv | 6.7 | 492 | -0.19 |
| fs_passhigh_hot_lowv | 11.9 | 369 | -0.10 |

The buffer swing is the smaller of code 3 at VTUNE 0.2 V and code 0 at VTUNE 1.6 V, in low-current mode. buffer_swing_margin (at least 360 mV) is held at ss_hot and ff_hot only, and the crossings meet it too.

| corner | code 3 (mV) | code 0 (mV) | tank, code 3 (mV) | tank, code 0 (mV) |
|---|---|---|---|---|
| ss_cold_highv | 531 | 560 | 407 | 664 |
| ff_hot_lowv | 387 | 433 | 462 | 740 |
| ff_cold_lowv | 441 | 443 | 495 | 741 |
| ss_passlow_cold_lowv | 413 | 434 | 502 | 781 |
| ss_passlow_cold_highv | 446 | 455 | 514 | 806 |
| ss_passlow_hot_lowv | 366 | 418 | 480 | 781 |
| ss_passlow_hot_highv | 425 | 463 | 494 | 806 |
| ff_passhigh_hot_lowv | 419 | 516 | 357 | 615 |
| ff_passhigh_hot_highv | 474 | 563 | 372 | 633 |
| ff_passhigh_cold_lowv | 535 | 550 | 396 | 620 |
| ff_passhigh_cold_highv | 570 | 575 | 408 | 638 |
| sf_passlow_cold_lowv | 428 | 439 | 492 | 749 |
| fs_passhigh_hot_lowv | 405 | 499 | 369 | 644 |

The lowest, 366 mV with slow transistors and low passives at 105 C and 1.62 V, was 371 mV before the window was widened, because the lowest band now sits lower and the tank resistance falls with frequency.

| corner | IDD, high-current (mA) | IDD, low-current (mA) | tail, low-current (mA) | tail, high-current (mA) | IDD, standby (uA) |
|---|---|---|---|---|---|
| ss_cold_highv | 5.89 | 4.86 | 2.043 | 3.043 | 0.42 |
| ff_hot_lowv | 5.64 | 4.57 | 1.989 | 2.972 | 0.60 |
| ff_cold_lowv | 5.78 | 4.75 | 1.990 | 2.982 | 0.43 |
| ss_passlow_cold_lowv | 5.67 | 4.60 | 2.007 | 2.983 | 0.46 |
| ss_passlow_cold_highv | 5.90 | 4.87 | 2.042 | 3.046 | 0.56 |
| ss_passlow_hot_lowv | 5.50 | 4.37 | 1.995 | 2.977 | 0.44 |
| ss_passlow_hot_highv | 5.84 | 4.82 | 2.045 | 3.030 | 0.54 |
| ff_passhigh_hot_lowv | 5.58 | 4.52 | 1.990 | 2.963 | 0.50 |
| ff_passhigh_hot_highv | 5.89 | 4.86 | 2.033 | 3.036 | 0.76 |
| ff_passhigh_cold_lowv | 5.75 | 4.73 | 1.990 | 2.974 | 0.32 |
| ff_passhigh_cold_highv | 5.95 | 4.92 | 2.040 | 3.046 | 0.39 |
| sf_passlow_cold_lowv | 5.74 | 4.69 | 1.983 | 2.968 | 0.44 |
| fs_passhigh_hot_lowv | 5.44 | 4.33 | 1.996 | 2.968 | 0.41 |

Both tail currents stay within 3% of 2 and 3 mA (tail_current_low and tail_current_high).

The sign-off run gives these at the locked corners, with the wider window.

| corner | t90 (ns) | buffer swing (mV) | tail, low-current (mA) | tail, high-current (mA) | tail filter corner (kHz) |
|---|---|---|---|---|---|
| tt | 8.2 | 470 | 2.016 | 3.000 | 31.4 |
| ss_cold | 7.8 | 481 | 1.997 | 2.979 | 26.1 |
| ss_hot | 11.2 | 402 | 1.985 | 2.958 | 24.3 |
| ff_cold | 6.0 | 460 | 2.036 | 3.058 | 41.3 |
| ff_hot | 8.9 | 430 | 2.042 | 3.046 | 38.3 |

The supply current in high-current mode at tt is 5.79 mA, and the standby current at ff_hot 0.88 uA.

## Tail filter and varactor C-V

The varactor's differential capacitance is taken at 2.44 GHz with its coupling MIMs in series, and the span is from VTUNE 0.2 to 1.6 V.

| corner | tail filter corner (kHz) | C-V 10% point (V) | C-V 90% point (V) | span (fF) | lowest Q |
|---|---|---|---|---|---|
| ss_cold_highv | 26.1 | 0.546 | 0.913 | 242 | 17.1 |
| ff_hot_lowv | 38.3 | 0.359 | 0.908 | 200 | 16.7 |
| ff_cold_lowv | 41.3 | 0.359 | 0.717 | 204 | 15.9 |
| ss_passlow_cold_lowv | 44.2 | 0.335 | 0.690 | 205 | 14.9 |
| ss_passlow_cold_highv | 44.2 | 0.552 | 0.917 | 216 | 15.2 |
| ss_passlow_hot_lowv | 41.0 | 0.337 | 0.882 | 202 | 15.6 |
| ss_passlow_hot_highv | 41.0 | 0.538 | 1.106 | 214 | 16.0 |
| ff_passhigh_hot_lowv | 22.7 | 0.353 | 0.902 | 225 | 18.6 |
| ff_passhigh_hot_highv | 22.7 | 0.554 | 1.129 | 237 | 19.3 |
| ff_passhigh_cold_lowv | 24.4 | 0.355 | 0.713 | 229 | 17.7 |
| ff_passhigh_cold_highv | 24.4 | 0.569 | 0.940 | 240 | 18.3 |
| sf_passlow_cold_lowv | 42.7 | 0.370 | 0.730 | 206 | 15.4 |
| fs_passhigh_hot_lowv | 23.5 | 0.319 | 0.865 | 223 | 17.9 |

The 10% point comes closest to its 0.3 V limit with NMOS fast and PMOS slow at 105 C and 1.62 V (0.319 V, 0.319 V in the first cut too). In the sign-off run the 10% point is 0.330 V at ss_cold and the 90% point 1.134 V at ff_hot, and the span is 211 to 230 fF.

## Power-up

The powerup bench ramps VDD and IREF from 0 in 10 us with ISS_EN low, in high-current mode at code 0 with VTUNE following VDD. It gives the time from the start of the ramp until VBV, VBB and the tail gate stay within 1% of their settled values, and the largest varactor and bank-switch oxide voltage before ISS_EN rises at 250 us. The powerup_settle row holds the slowest of the three to 200 us, the wait before ISS_EN that the macro needs after power-up.

| corner | VBV (us) | VBB (us) | tail gate (us) | oxide during the ramp (V) |
|---|---|---|---|---|
| ss_cold_highv | 155 | 156 | 35 | 1.464 |
| ff_hot_lowv | 108 | 108 | 23 | 1.198 |
| ff_cold_lowv | 100 | 101 | 26 | 1.199 |
| ss_passlow_cold_lowv | 94 | 95 | 26 | 1.199 |
| ss_passlow_cold_highv | 94 | 95 | 23 | 1.465 |
| ss_passlow_hot_lowv | 101 | 102 | 24 | 1.199 |
| ss_passlow_hot_highv | 101 | 102 | 20 | 1.465 |
| ff_passhigh_hot_lowv | 178 | 179 | 33 | 1.199 |
| ff_passhigh_hot_highv | 178 | 179 | 21 | 1.462 |
| ff_passhigh_cold_lowv | 166 | 167 | 39 | 1.205 |
| ff_passhigh_cold_highv | 166 | 167 | 35 | 1.466 |
| sf_passlow_cold_lowv | 97 | 98 | 25 | 1.199 |
| fs_passhigh_hot_lowv | 173 | 174 | 36 | 1.197 |

In the sign-off run the slowest node settles in 131 us at tt, 156 us at ss_cold, 168 us at ss_hot, 101 us at ff_cold and 108 us at ff_hot. The worst of all is 179 us, with fast transistors and high passives at 105 C, so 200 us leaves about 10%. The divider sets it, because VBV's 22 pF, VBB's 5.5 pF and the varactor coupling and bank MIMs behind them all charge through its Thevenin resistance of about 790 kohm. The time constant is 29 us at tt, from the VBV error at 100 and 150 us (38 and 6.9 mV) in a development run of the powerup bench (`signoff sim signoff/cievco24.toml powerup --corner tt`) that printed both. The largest oxide voltage during the ramp is within 7 mV of the settled VBV (0.74 VDD). It is the varactor gate to VSS once VBV has settled, or the gate to VTUNE while VBV still lags VDD, and the ramp brings nothing near 1.98 V. The tank swing 40 ns after ISS_EN rises is 920 to 1144 mV at every corner and crossing, which shows that the oscillator starts from the powered-up state.
