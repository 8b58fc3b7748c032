# Corner crossings

The five sign-off corners pair slow transistors with high passives at 1.62 V and fast transistors with low passives at 1.98 V. The specification's ranges (1.62 to 1.98 V, -40 to 105 C, any process corner, resistors and capacitors together at low or high) also allow the crossings of these. In the tank they matter most where the passives move against the transistors, because the MIMs move by about 11% with the passives while the varactor, an NMOS, moves with the transistors. Each block's shortest bench runs once at every crossing below, outside CI.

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

ss_passlow_cold_lowv and ff_passhigh_hot_lowv closed the tuning window of the first cut (below), so they are corners of the sign-off configuration and every bench runs there in CI. The other eleven are defined in benches/crossings.toml, which includes the sign-off configuration, and `make crossings` runs them:

```
signoff sim benches/crossings.toml tune --corner CORNERS --samples 0 --at iss1_en=0,1 --at vtune_points=2 --out build/crossings/tune
signoff sim benches/crossings.toml startup buffer current standby oxide tail cv powerup --corner CORNERS --samples 0 --out build/crossings/blocks
```

The target ends with an error every time, because the VCO-gain stretch row misses at every corner; the other rows are read from the output.

## Figures

Every figure in this section is from the extracted core (Magic's extraction of the drawn vco_core with its fingers merged, `make merged`), with the buffer and the inductor on their schematics. They were made by `make crossings` on the design as committed with this document, except the buffer swing, which was run again after the buffer loads were raised (`signoff sim benches/crossings.toml buffer --corner CORNERS --samples 0`). The tank route resistance in these runs was 0.118 ohm a side, from an earlier draw of the bank, against the 0.116 ohm now written by the layout script. The README gives the figures at the seven sign-off corners from the sign-off run.

With two VTUNE points (0.2 and 1.6 V, 60 ns apart) the tune bench reads the band edges exactly, but its VCO gain is only an average over the band and is not given here. The table gives the worse of the two modes at each crossing (high or low in parentheses).

| corner | f_low (GHz) | f_high (GHz) | overlap (%) |
|---|---|---|---|
| ss_cold_highv | 2.100 (high) | 2.610 (low) | 44.0 |
| ff_hot_lowv | 2.285 (high) | 2.780 (high) | 48.5 |
| ff_cold_lowv | 2.290 (high) | 2.795 (high) | 49.5 |
| ss_passlow_cold_highv | 2.292 (high) | 2.816 (low) | 53.0 |
| ss_passlow_hot_lowv | 2.294 (high) | 2.795 (high) | 48.8 |
| ss_passlow_hot_highv | 2.290 (high) | 2.803 (high) | 52.1 |
| ff_passhigh_hot_highv | 2.091 (high) | 2.595 (low) | 41.7 |
| ff_passhigh_cold_lowv | 2.099 (high) | 2.599 (low) | 39.2 |
| ff_passhigh_cold_highv | 2.095 (high) | 2.608 (low) | 42.8 |
| sf_passlow_cold_lowv | 2.295 (high) | 2.808 (high) | 49.9 |
| fs_passhigh_hot_lowv | 2.100 (high) | 2.585 (low) | 37.8 |

The margin rows ask for f_low at most 2.34 GHz and f_high at least 2.54 GHz in both modes, and every crossing meets them with at least 45 MHz to spare. The lowest overlap is 37.8%, against 30%.

The other benches, in the mode and at the codes where each is worst: start-up and buffer swing in low-current mode, the oxides in high-current mode at code 0 with VTUNE at 0 and at VDD, the C-V step on vco_varactor with vco_bias, and the power-up settling time of the slowest of VBV, VBB and the tail gate.

| corner | t90 (ns) | buffer swing (mV) | varactor oxide (V) | bank-switch oxide (V) | tail current, low and high (mA) | standby (uA) | tail filter (kHz) | C-V 10% and 90% (V) | bias settled (us) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_highv | 7.4 | 553 | 1.860 | 1.814 | 2.045, 3.039 | 0.42 | 26.1 | 0.546, 0.913 | 164 |
| ff_hot_lowv | 9.6 | 395 | 1.604 | 1.579 | 1.990, 2.966 | 0.60 | 38.3 | 0.359, 0.908 | 115 |
| ff_cold_lowv | 6.3 | 464 | 1.605 | 1.579 | 1.994, 2.979 | 0.43 | 41.3 | 0.359, 0.717 | 107 |
| ss_passlow_cold_highv | 6.5 | 468 | 1.890 | 1.854 | 2.042, 3.041 | 0.56 | 44.2 | 0.552, 0.917 | 100 |
| ss_passlow_hot_lowv | 9.0 | 370 | 1.609 | 1.583 | 1.988, 2.971 | 0.44 | 41.0 | 0.337, 0.882 | 108 |
| ss_passlow_hot_highv | 8.5 | 438 | 1.891 | 1.857 | 2.028, 3.028 | 0.54 | 41.0 | 0.538, 1.106 | 108 |
| ff_passhigh_hot_highv | 11.4 | 481 | 1.855 | 1.816 | 2.037, 3.046 | 0.76 | 22.7 | 0.554, 1.129 | 188 |
| ff_passhigh_cold_lowv | 7.1 | 558 | 1.575 | 1.543 | 1.984, 2.980 | 0.32 | 24.4 | 0.355, 0.713 | 175 |
| ff_passhigh_cold_highv | 6.6 | 595 | 1.860 | 1.816 | 2.032, 3.042 | 0.39 | 24.4 | 0.569, 0.940 | 175 |
| sf_passlow_cold_lowv | 6.8 | 449 | 1.610 | 1.585 | 1.986, 2.965 | 0.44 | 42.7 | 0.370, 0.730 | 103 |
| fs_passhigh_hot_lowv | 11.9 | 414 | 1.562 | 1.537 | 1.992, 2.970 | 0.41 | 23.5 | 0.319, 0.865 | 182 |

Every row and margin row is met. The buffer swing was 351 mV with slow transistors and low passives at 105 C and 1.62 V before its loads went from 195 to 217 ohm, which missed the 360 mV of buffer_swing_margin there (that row binds at ss_hot and ff_hot only). The bias takes longest to settle with fast transistors and high passives at 105 C and 1.98 V, 188 us against the 200 us wait that the macro needs after power-up. The varactor oxide peaks at 1.891 V with slow transistors and low passives at 1.98 V.

## Tuning window on the schematic

The first cut, on the schematic with estimated wire loads, missed band_low_margin in seven runs at five crossings (worst 2.348 GHz at ss_passlow_cold_lowv, high-current mode) and band_high_margin once (2.540 GHz at ff_passhigh_hot_lowv). At the locked corners the shifts of the MIMs and the varactor partly cancel, and at these crossings they add up. The window was widened: the fixed MIM became smaller, and the bank unit (10.85 to 11.6 um squares) and the varactor (84 to 96 fingers, coupling MIMs 22.15 to 23.65 um squares) grew by 14% together so the overlap held. The table gives the tune runs above, on the schematic, before and after that change.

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

A crossing thus costs about 304,000 transient points, and `make crossings` took about 9 minutes of wall time on 8 cores that other runs shared.
