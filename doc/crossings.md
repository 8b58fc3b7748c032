# Corner crossings

The five corners of the limits file pair slow transistors with high passives at 1.62 V and fast transistors with low passives at 1.98 V, around tt. The specification's ranges (1.62 to 1.98 V, -40 to 105 C, any process corner, resistors and capacitors together at low or high) also allow the crossings of these. In the tank they matter most where the passives move against the transistors, because the MIMs move by about 11% with the passives while the varactor, an NMOS, moves with the transistors. Each block's shortest bench runs once at every crossing below, outside CI.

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

ss_passlow_cold_lowv and ff_passhigh_hot_lowv closed the tuning window of the first cut (below), so they are corners of the sign-off configuration and every bench runs there in CI. The other eleven are defined in benches/crossings.toml, which includes the sign-off configuration. `make crossings` first runs `make merged` and then runs them with the tune bench at two VTUNE points:

```
signoff sim benches/crossings.toml tune --corner CORNERS --samples 0 --at iss1_en=0,1 --at vtune_points=2 -j JOBS --out build/crossings/tune
signoff sim benches/crossings.toml startup buffer current standby oxide tail cv powerup --corner CORNERS --samples 0 -j JOBS --out build/crossings/blocks
```

The second command runs even if the first reports a miss. signoff sim judges every row at every crossing it runs, including the rows that the sign-off holds to named corners (typical_coverage, the three margin rows of the tuning window, buffer_swing_margin, supply_current and standby_current), so here those rows are stricter than in the sign-off. The VCO-gain row is a stretch row. It is printed as missed at every crossing but gates nothing, so the target ends with exit status 0. The code-step, mode-step and model benches and the mismatch run are not part of `make crossings`.

## Figures

The figures below come from `make crossings` on commit 981ed1a. The whole-circuit benches simulate Magic's extraction of the drawn vco_macro with its fingers merged and its bias strings joined (`make merged`), with tank_inductor on its schematic. The tail bench takes vco_tail alone, and the C-V bench vco_varactor with vco_bias, both on their schematics. The comparisons below are with the worst of the seven corners of the sign-off run of the same commit in the README (Results).

With two VTUNE points (0.2 V for 25 ns, then 1.6 V for 30 ns) the tune bench reads the band edges at the ends of the tuning range, as the sign-off's 29 points do, but its VCO gain is only the slope between the two points. The table gives the worse of the two modes at each crossing (high or low in parentheses).

| corner | f_low (GHz) | f_high (GHz) | overlap (%) |
|---|---|---|---|
| ss_cold_highv | 2.092 (high) | 2.590 (low) | 43.1 (low) |
| ff_hot_lowv | 2.273 (high) | 2.764 (low) | 48.0 (low) |
| ff_cold_lowv | 2.280 (high) | 2.778 (low) | 49.1 (low) |
| ss_passlow_cold_highv | 2.281 (high) | 2.792 (low) | 52.4 (low) |
| ss_passlow_hot_lowv | 2.282 (high) | 2.774 (low) | 48.4 (low) |
| ss_passlow_hot_highv | 2.278 (high) | 2.782 (low) | 51.6 (low) |
| ff_passhigh_hot_highv | 2.083 (high) | 2.575 (low) | 41.5 (low) |
| ff_passhigh_cold_lowv | 2.092 (high) | 2.580 (low) | 38.9 (high) |
| ff_passhigh_cold_highv | 2.088 (high) | 2.589 (low) | 42.7 (low) |
| sf_passlow_cold_lowv | 2.284 (high) | 2.788 (low) | 49.4 (low) |
| fs_passhigh_hot_lowv | 2.091 (high) | 2.566 (low) | 37.0 (high) |

The other benches run in the mode and at the codes where each is worst. Start-up runs in low-current mode. The wake-up bench, which gives tail_kick_high and wakeup_error, searches each corner for its worst VTUNE and is not run at the crossings. The buffer swing is taken in low-current mode, and the oxides in high-current mode at code 0 with VTUNE at 0 and at VDD and at code 3 with VTUNE at VDD. The power-up bench gives the slowest of VBV, VBB, VBOFF, VBON and the tail gate to settle within 1%, and the largest varactor or bank-switch oxide while VDD and IREF ramp up.

| corner | t90 (ns) | buffer swing (mV) | tail current, low and high (mA) | tail kick, low (%) | supply current, high (mA) | standby (uA) |
|---|---|---|---|---|---|---|
| ss_cold_highv | 7.4 | 547 | 2.036, 3.022 | -0.43 | 5.91 | 0.85 |
| ff_hot_lowv | 10.4 | 386 | 2.010, 2.986 | -0.20 | 5.69 | 1.01 |
| ff_cold_lowv | 6.4 | 468 | 2.008, 3.001 | -0.87 | 5.85 | 0.87 |
| ss_passlow_cold_highv | 6.4 | 468 | 2.033, 3.041 | -0.46 | 5.94 | 1.14 |
| ss_passlow_hot_lowv | 10.2 | 362 | 2.012, 2.987 | -0.22 | 5.51 | 0.88 |
| ss_passlow_hot_highv | 8.6 | 428 | 2.038, 3.031 | -0.41 | 5.89 | 1.07 |
| ff_passhigh_hot_highv | 11.8 | 462 | 2.031, 3.033 | -0.73 | 5.93 | 1.13 |
| ff_passhigh_cold_lowv | 7.2 | 560 | 2.007, 2.997 | -0.62 | 5.84 | 0.65 |
| ff_passhigh_cold_highv | 6.7 | 590 | 2.037, 3.042 | -0.92 | 5.97 | 0.80 |
| sf_passlow_cold_lowv | 6.8 | 453 | 2.006, 2.996 | -0.18 | 5.81 | 0.90 |
| fs_passhigh_hot_lowv | 13.2 | 404 | 1.998, 2.985 | -0.03 | 5.50 | 0.72 |

| corner | varactor oxide (V) | bank-switch oxide (V) | pair oxide (V) | tail filter (kHz) | C-V 10% and 90% (V) | bias settled (us) | oxide during the ramp (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_highv | 1.817 | 1.926 | 1.101 | 25.4 | 0.546, 0.913 | 156 | 1.498 |
| ff_hot_lowv | 1.562 | 1.578 | 1.030 | 37.0 | 0.359, 0.908 | 110 | 1.199 |
| ff_cold_lowv | 1.563 | 1.576 | 1.021 | 39.8 | 0.359, 0.717 | 102 | 1.199 |
| ss_passlow_cold_highv | 1.839 | 1.925 | 1.117 | 42.6 | 0.552, 0.917 | 96 | 1.465 |
| ss_passlow_hot_lowv | 1.562 | 1.579 | 1.071 | 39.6 | 0.337, 0.882 | 103 | 1.199 |
| ss_passlow_hot_highv | 1.840 | 1.925 | 1.103 | 39.6 | 0.538, 1.106 | 103 | 1.465 |
| ff_passhigh_hot_highv | 1.819 | 1.924 | 1.019 | 22.0 | 0.554, 1.129 | 180 | 1.515 |
| ff_passhigh_cold_lowv | 1.543 | 1.576 | 0.994 | 23.7 | 0.355, 0.713 | 167 | 1.233 |
| ff_passhigh_cold_highv | 1.824 | 1.921 | 1.019 | 23.7 | 0.568, 0.940 | 167 | 1.506 |
| sf_passlow_cold_lowv | 1.566 | 1.577 | 1.028 | 41.2 | 0.370, 0.730 | 99 | 1.199 |
| fs_passhigh_hot_lowv | 1.529 | 1.581 | 1.038 | 22.8 | 0.319, 0.865 | 174 | 1.237 |

At ff_passhigh_cold_highv the operating point of every whole-circuit run and of the tail bench converges only by source stepping, after both gmin stepping methods fail. The runs then complete normally.

## Rows

Every row of the sign-off configuration that these benches feed is met at all eleven crossings, and in both modes where the row runs in both. Only the stretch row vco_gain misses, in all 22 tune runs. The table gives the worst crossing of each row and the worst of the seven sign-off corners.

| row | limit | crossings | worst at | sign-off corners | every crossing |
|---|---|---|---|---|---|
| typical_coverage (%) | at least 100 | 100 | every crossing | 100 at tt | met |
| band_low (GHz) | at most 2.36 | 2.284 | sf_passlow_cold_lowv, high-current mode | 2.285 at ss_passlow_cold_lowv | met |
| band_low_margin (GHz) | at most 2.34 | 2.284 | sf_passlow_cold_lowv, high-current mode | 2.285 at ss_passlow_cold_lowv | met |
| band_high (GHz) | at least 2.52 | 2.566 | fs_passhigh_hot_lowv, low-current mode | 2.568 at ff_passhigh_hot_lowv | met |
| band_high_margin (GHz) | at least 2.54 | 2.566 | fs_passhigh_hot_lowv, low-current mode | 2.568 at ff_passhigh_hot_lowv | met |
| band_overlap (%) | at least 30 | 37.0 | fs_passhigh_hot_lowv, high-current mode | 37.7 at ss_hot | met |
| overlap_margin (%) | at least 35 | 37.0 | fs_passhigh_hot_lowv, high-current mode | 38.5 at ss_cold | met |
| startup (ns) | at most 150 | 13.2 | fs_passhigh_hot_lowv | 13.2 at ff_passhigh_hot_lowv | met |
| buffer_swing (mV) | at least 300 | 362 | ss_passlow_hot_lowv | 403 at ss_hot | met |
| buffer_swing_margin (mV) | at least 360 | 362 | ss_passlow_hot_lowv | 403 at ss_hot | met |
| supply_current (mA) | at most 12 | 5.97 | ff_passhigh_cold_highv | 5.86 at tt | met |
| standby_current (uA) | at most 2 | 1.14 | ss_passlow_cold_highv | 1.38 at ff_hot | met |
| tail_current_low (mA) | 1.94 to 2.06 | 1.998 to 2.038 | ss_passlow_hot_highv (highest) | 2.004 to 2.038 | met |
| tail_current_high (mA) | 2.91 to 3.09 | 2.985 to 3.042 | fs_passhigh_hot_lowv (lowest) | 2.979 to 3.041 | met |
| tail_kick (%) | -3 to 3 | -0.92 to -0.03 | ff_passhigh_cold_highv | -0.96 to 0.10 | met |
| varactor_oxide (V) | at most 1.98 | 1.840 | ss_passlow_hot_highv, code 0, VTUNE at VDD | 1.842 at ff_cold | met |
| switch_oxide (V) | at most 1.98 | 1.926 | ss_cold_highv, code 3 | 1.924 at ff_hot | met |
| pair_oxide (V) | at most 1.98 | 1.117 | ss_passlow_cold_highv | 1.086 at ss_passlow_cold_lowv | met |
| powerup_settle (us) | at most 200 | 180 | ff_passhigh_hot_highv | 180 at ff_passhigh_hot_lowv | met |
| powerup_oxide (V) | at most 1.98 | 1.515 | ff_passhigh_hot_highv | 1.465 at ff_cold and ff_hot | met |
| tail_filter (kHz) | at most 100 | 42.6 | ss_passlow_cold_highv | 42.6 at ss_passlow_cold_lowv | met |
| varactor_step_low (V) | at least 0.3 | 0.319 | fs_passhigh_hot_lowv | 0.330 at ss_cold and ss_hot | met |
| varactor_step_high (V) | at most 1.5 | 1.129 | ff_passhigh_hot_highv | 1.134 at ff_hot | met |
| vco_gain (MHz/V), stretch | at most 120 | 176 | ss_passlow_cold_highv, low-current mode | 543 at ss_passlow_cold_lowv | missed, gates nothing |

The window keeps 56 MHz inside band_low_margin and 26 MHz inside band_high_margin at every crossing. Its bottom is highest with the NMOS slow and the PMOS fast (sf_passlow_cold_lowv), 1 MHz below ss_passlow_cold_lowv, and its top is lowest with the NMOS fast and the PMOS slow (fs_passhigh_hot_lowv), 2 MHz below ff_passhigh_hot_lowv. The two sign-off crossings thus come within a few megahertz of the worst ends. The two-point VCO gain of 142 to 176 MHz/V is a slope over the whole of VTUNE, which is why it reads far below the sign-off's 29-point figure.

The buffer swing is lowest with slow transistors and low passives at 105 C and 1.62 V, 362 mV, which keeps only 2 mV over buffer_swing_margin, a row that the sign-off judges at ss_hot and ff_hot only; the drawn buffer's output capacitance and the centre tap's route took about 12 mV off it against the buffer's schematic with estimated loads. The C-V step's 10% point comes closest to its limit at fs_passhigh_hot_lowv, 19 mV above 0.3 V. The bank-switch oxide peaks at code 3 at every crossing, where an on switch has its gate at VDD, and reaches 1.926 V at the 1.98 V crossings with slow transistors. The varactor oxide peaks at code 0 with VTUNE at VDD at every crossing.

The tail filter corner runs from 22.0 kHz (ff_passhigh_hot_highv) to 42.6 kHz (ss_passlow_cold_highv), the same span as the sign-off corners, because it follows the passives and temperature and hardly the supply. After power-up VBB is the last bias to settle at every crossing, with VBV less than 1 us ahead of it. The slowest is 179.6 us with fast transistors and high passives at 105 C and 1.98 V, within the row's 200 us. The wait before ISS_EN is 300 us, set by the frequency that the bias still moves, which the wake-up bench measures at the sign-off corners only (README, Operation). There VBOFF and VBON settle within 141 and 145 us and the tail gate within 20 us, and the largest oxide during the ramp is 1.515 V on the varactor.

## Tuning window on the schematic

The first cut, on the schematic with estimated wire loads, missed band_low_margin in seven runs at five crossings (worst 2.348 GHz at ss_passlow_cold_lowv, high-current mode) and band_high_margin once (2.540 GHz at ff_passhigh_hot_lowv). At the locked corners the shifts of the MIMs and the varactor partly cancel, and at these crossings they add up. The window was widened. The fixed MIM became smaller, and the bank unit (10.85 to 11.6 um squares) and the varactor (84 to 96 fingers, coupling MIMs 22.15 to 23.65 um squares) grew by 14% together so the overlap held. The table gives the two-point tune runs at the crossings, on the schematic, before and after that change.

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

The fixed MIM was sized again once the core was drawn, from 14 to 12.3 um squares, because the extraction adds about 0.2 pF across the tank (Design failures, Layout).

## Cost

The points are counted from the ngspice logs of the run above, and the 29-point tune run from the sign-off run.

| bench | transient points per run | runs per crossing |
|---|---|---|
| tune, two VTUNE points | 44,080 (four codes) | 2 |
| tune, 29 VTUNE points (sign-off) | 132,080 (four codes) | 2 |
| startup | 26,048 | 1 |
| buffer | 12,040 | 1 |
| current | 12,040 | 1 |
| standby | 2,008 | 1 |
| oxide | 75,072 (three runs of the circuit) | 1 |
| powerup | 5,019 to 5,022 | 1 |
| tail | 701 AC points | 1 |
| cv | 34 to 41 AC points | 1 |

A crossing thus costs about 220,000 transient points. `make crossings` on commit 981ed1a took 2 min 40 s of wall time and 850 s of CPU time (13 min 55 s user and 15 s system, from bash's `time`) on 8 cores, `make merged` included.
