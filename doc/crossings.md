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

The figures below come from `make crossings` on the design of commit 8002c3e. The whole-circuit benches simulate Magic's extraction of the drawn vco_core with its fingers merged and its bias strings joined (`make merged`), with vco_buffer and tank_inductor on their schematics. The tail bench takes vco_tail alone, and the C-V bench vco_varactor with vco_bias, both on their schematics. The design is the one of the sign-off run of commit 2bdb9b8, and the comparisons below are with the worst of its seven corners in the README (Results).

With two VTUNE points (0.2 V for 25 ns, then 1.6 V for 30 ns) the tune bench reads the band edges at the ends of the tuning range, as the sign-off's 29 points do, but its VCO gain is only the slope between the two points. The table gives the worse of the two modes at each crossing (high or low in parentheses).

| corner | f_low (GHz) | f_high (GHz) | overlap (%) |
|---|---|---|---|
| ss_cold_highv | 2.103 (high) | 2.606 (low) | 43.2 (low) |
| ff_hot_lowv | 2.285 (high) | 2.783 (high) | 48.0 (low) |
| ff_cold_lowv | 2.292 (high) | 2.798 (low) | 49.1 (low) |
| ss_passlow_cold_highv | 2.293 (high) | 2.812 (low) | 52.2 (low) |
| ss_passlow_hot_lowv | 2.293 (high) | 2.793 (low) | 48.2 (low) |
| ss_passlow_hot_highv | 2.289 (high) | 2.802 (low) | 51.4 (low) |
| ff_passhigh_hot_highv | 2.092 (high) | 2.591 (low) | 41.6 (low) |
| ff_passhigh_cold_lowv | 2.102 (high) | 2.596 (low) | 39.1 (high) |
| ff_passhigh_cold_highv | 2.098 (high) | 2.605 (low) | 42.9 (low) |
| sf_passlow_cold_lowv | 2.297 (high) | 2.808 (low) | 49.4 (low) |
| fs_passhigh_hot_lowv | 2.101 (high) | 2.580 (low) | 36.9 (high) |

The other benches run in the mode and at the codes where each is worst. Start-up ran in low-current mode and again at code 3 in high-current mode for tail_kick_high, which the sign-off now reads from the wake-up bench at code 0. The wake-up bench searches each corner for its worst VTUNE and is not run at the crossings. The buffer swing is taken in low-current mode, and the oxides in high-current mode at code 0 with VTUNE at 0 and at VDD and at code 3 with VTUNE at VDD. The power-up bench gives the slowest of VBV, VBB, VBOFF, VBON and the tail gate to settle within 1%, and the largest varactor or bank-switch oxide while VDD and IREF ramp up.

| corner | t90 (ns) | buffer swing (mV) | tail current, low and high (mA) | tail kick, low and high (%) | supply current, high (mA) | standby (uA) |
|---|---|---|---|---|---|---|
| ss_cold_highv | 7.4 | 562 | 2.033, 3.037 | -0.71, 0.99 | 5.93 | 0.85 |
| ff_hot_lowv | 10.3 | 401 | 2.006, 2.989 | -0.84, 1.09 | 5.71 | 1.01 |
| ff_cold_lowv | 6.4 | 472 | 2.006, 3.002 | -0.23, 1.09 | 5.86 | 0.87 |
| ss_passlow_cold_highv | 6.4 | 474 | 2.039, 3.033 | -1.22, 0.95 | 5.93 | 1.14 |
| ss_passlow_hot_lowv | 10.6 | 374 | 2.004, 2.988 | 0.03, 1.25 | 5.53 | 0.88 |
| ss_passlow_hot_highv | 8.6 | 442 | 2.042, 3.024 | -0.27, 1.00 | 5.89 | 1.07 |
| ff_passhigh_hot_highv | 11.7 | 480 | 2.031, 3.039 | -0.61, 1.22 | 5.94 | 1.13 |
| ff_passhigh_cold_lowv | 7.2 | 572 | 2.008, 3.002 | -0.61, 1.24 | 5.85 | 0.65 |
| ff_passhigh_cold_highv | 6.7 | 601 | 2.036, 3.033 | -0.95, 1.10 | 5.97 | 0.80 |
| sf_passlow_cold_lowv | 6.8 | 463 | 2.003, 3.000 | -0.75, 1.42 | 5.83 | 0.90 |
| fs_passhigh_hot_lowv | 13.4 | 421 | 2.003, 2.982 | 0.06, 1.15 | 5.51 | 0.72 |

| corner | varactor oxide (V) | bank-switch oxide (V) | pair oxide (V) | tail filter (kHz) | C-V 10% and 90% (V) | bias settled (us) | oxide during the ramp (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_highv | 1.826 | 1.927 | 1.104 | 25.4 | 0.546, 0.913 | 156 | 1.499 |
| ff_hot_lowv | 1.566 | 1.580 | 1.038 | 37.0 | 0.359, 0.908 | 110 | 1.199 |
| ff_cold_lowv | 1.567 | 1.577 | 1.029 | 39.8 | 0.359, 0.717 | 102 | 1.199 |
| ss_passlow_cold_highv | 1.841 | 1.927 | 1.121 | 42.6 | 0.552, 0.917 | 96 | 1.465 |
| ss_passlow_hot_lowv | 1.564 | 1.581 | 1.077 | 39.6 | 0.337, 0.882 | 103 | 1.199 |
| ss_passlow_hot_highv | 1.842 | 1.927 | 1.109 | 39.6 | 0.538, 1.106 | 103 | 1.465 |
| ff_passhigh_hot_highv | 1.829 | 1.924 | 1.027 | 22.0 | 0.554, 1.129 | 179 | 1.515 |
| ff_passhigh_cold_lowv | 1.551 | 1.576 | 1.000 | 23.7 | 0.355, 0.713 | 167 | 1.233 |
| ff_passhigh_cold_highv | 1.835 | 1.921 | 1.025 | 23.7 | 0.568, 0.940 | 167 | 1.507 |
| sf_passlow_cold_lowv | 1.571 | 1.579 | 1.036 | 41.2 | 0.370, 0.730 | 99 | 1.199 |
| fs_passhigh_hot_lowv | 1.532 | 1.583 | 1.042 | 22.8 | 0.319, 0.865 | 174 | 1.237 |

At ff_passhigh_cold_highv the operating point of every whole-circuit run and of the tail bench converges only by source stepping, after both gmin stepping methods fail. The runs then complete normally.

## Rows

Every row of the sign-off configuration that these benches feed is met at all eleven crossings, and in both modes where the row runs in both. Only the stretch row vco_gain misses, in all 22 tune runs. The table gives the worst crossing of each row and the worst of the seven sign-off corners.

| row | limit | crossings | worst at | sign-off corners | every crossing |
|---|---|---|---|---|---|
| typical_coverage (%) | at least 100 | 100 | every crossing | 100 at tt | met |
| band_low (GHz) | at most 2.36 | 2.297 | sf_passlow_cold_lowv, high-current mode | 2.296 at ss_passlow_cold_lowv | met |
| band_low_margin (GHz) | at most 2.34 | 2.297 | sf_passlow_cold_lowv, high-current mode | 2.296 at ss_passlow_cold_lowv | met |
| band_high (GHz) | at least 2.52 | 2.580 | fs_passhigh_hot_lowv, low-current mode | 2.584 at ff_passhigh_hot_lowv | met |
| band_high_margin (GHz) | at least 2.54 | 2.580 | fs_passhigh_hot_lowv, low-current mode | 2.584 at ff_passhigh_hot_lowv | met |
| band_overlap (%) | at least 30 | 36.9 | fs_passhigh_hot_lowv, high-current mode | 37.8 at ss_hot | met |
| overlap_margin (%) | at least 35 | 36.9 | fs_passhigh_hot_lowv, high-current mode | 38.4 at ss_cold | met |
| startup (ns) | at most 150 | 13.4 | fs_passhigh_hot_lowv | 13.2 at ff_passhigh_hot_lowv | met |
| buffer_swing (mV) | at least 300 | 374 | ss_passlow_hot_lowv | 420 at ss_hot | met |
| buffer_swing_margin (mV) | at least 360 | 374 | ss_passlow_hot_lowv | 420 at ss_hot | met |
| supply_current (mA) | at most 12 | 5.97 | ff_passhigh_cold_highv | 5.86 at tt | met |
| standby_current (uA) | at most 2 | 1.14 | ss_passlow_cold_highv | 1.38 at ff_hot | met |
| tail_current_low (mA) | 1.94 to 2.06 | 2.003 to 2.042 | ss_passlow_hot_highv (highest) | 2.002 to 2.042 | met |
| tail_current_high (mA) | 2.91 to 3.09 | 2.982 to 3.039 | fs_passhigh_hot_lowv (lowest) | 2.984 to 3.047 | met |
| tail_kick (%) | -3 to 3 | -1.22 to 0.06 | ss_passlow_cold_highv | -1.49 to -0.02 | met |
| tail_kick_high (%) | -3 to 3 | 0.95 to 1.42 | sf_passlow_cold_lowv | 0.85 to 1.30 | met |
| varactor_oxide (V) | at most 1.98 | 1.842 | ss_passlow_hot_highv, code 0, VTUNE at VDD | 1.846 at ff_cold | met |
| switch_oxide (V) | at most 1.98 | 1.927 | ss_passlow_hot_highv, code 3 | 1.925 at ff_hot | met |
| pair_oxide (V) | at most 1.98 | 1.121 | ss_passlow_cold_highv | 1.090 at ss_passlow_cold_lowv | met |
| powerup_settle (us) | at most 200 | 179 | ff_passhigh_hot_highv | 179 at ff_passhigh_hot_lowv | met |
| powerup_oxide (V) | at most 1.98 | 1.515 | ff_passhigh_hot_highv | 1.465 at ff_cold and ff_hot | met |
| tail_filter (kHz) | at most 100 | 42.6 | ss_passlow_cold_highv | 42.6 at ss_passlow_cold_lowv | met |
| varactor_step_low (V) | at least 0.3 | 0.319 | fs_passhigh_hot_lowv | 0.330 at ss_cold and ss_hot | met |
| varactor_step_high (V) | at most 1.5 | 1.129 | ff_passhigh_hot_highv | 1.134 at ff_hot | met |
| vco_gain (MHz/V), stretch | at most 120 | 179 | ss_passlow_cold_highv, low-current mode | 548 at ss_passlow_cold_lowv | missed, gates nothing |

The window keeps 43 MHz inside band_low_margin and 40 MHz inside band_high_margin at every crossing. Its bottom is highest with the NMOS slow and the PMOS fast (sf_passlow_cold_lowv), 0.5 MHz above ss_passlow_cold_lowv, and its top is lowest with the NMOS fast and the PMOS slow (fs_passhigh_hot_lowv), 4 MHz below ff_passhigh_hot_lowv. The two sign-off crossings thus come within a few megahertz of the worst ends. The two-point VCO gain of 143 to 179 MHz/V is a slope over the whole of VTUNE, which is why it reads far below the sign-off's 29-point figure.

The buffer swing is lowest with slow transistors and low passives at 105 C and 1.62 V, 374 mV, which keeps 14 mV over buffer_swing_margin, a row that the sign-off judges at ss_hot and ff_hot only. The C-V step's 10% point comes closest to its limit at fs_passhigh_hot_lowv, 19 mV above 0.3 V. The bank-switch oxide peaks at code 3 at every crossing, where an on switch has its gate at VDD, and reaches 1.927 V at the three 1.98 V crossings with slow transistors. The varactor oxide peaks at code 0 with VTUNE at VDD at every crossing.

The tail filter corner runs from 22.0 kHz (ff_passhigh_hot_highv) to 42.6 kHz (ss_passlow_cold_highv), the same span as the sign-off corners, because it follows the passives and temperature and hardly the supply. After power-up VBB is the last bias to settle at every crossing, with VBV less than 1 us ahead of it. The slowest is 179.4 us with fast transistors and high passives at 105 C and 1.98 V, within the row's 200 us. The wait before ISS_EN is 300 us, set by the frequency that the bias still moves, which the wake-up bench measures at the sign-off corners only (README, Operation). There VBOFF and VBON settle within 141 and 145 us and the tail gate within 20 us, and the largest oxide during the ramp is 1.515 V on the varactor.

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
| startup | 26,048 | 2 |
| buffer | 12,040 | 1 |
| current | 12,040 | 1 |
| standby | 2,008 | 1 |
| oxide | 75,072 (three runs of the circuit) | 1 |
| powerup | 26,071 to 26,598 | 1 |
| tail | 701 AC points | 1 |
| cv | 34 to 41 AC points | 1 |

A crossing thus cost about 268,000 transient points. The power-up bench has since stopped at 250 us with steps of up to 50 ns, about 5,000 points, and the start-up bench runs in low-current mode alone. `make crossings JOBS=3` took 6 min 10 s of wall time and 1,025 s of CPU time (1,009 s user and 16 s system, from `/usr/bin/time -v`) on 8 cores that other work shared. `make merged` took about 10 s of that, the tune runs about 2 minutes and the other benches about 4 minutes.
