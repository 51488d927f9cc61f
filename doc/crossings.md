# Crossings

The sign-off corners pair slow transistors with high resistor and capacitor values and fast ones
with low values, at 1.8 V. The crossings below pair them the other way, skew the two transistor
types, and move the supply by 5 %. The shortest bench of each block was run once on the extracted
cells at each crossing, with signoff/crossings.toml, which has the sign-off's cells, benches, models
and extraction but no rows:

    make crossings

which runs `signoff sim signoff/crossings.toml ota_ac aux_dc switch_ron integrator_step --corner
sf_cold,sf_hot,fs_cold,fs_hot,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,supply_low,supply_high -j 3`.
The figures are from that run on the tree of commit 7045172, on three cores, outside CI (12 minutes).
The points at ss and -40 C and at ff and 125 C are sign-off points and are in the design notes. A
figure in bold misses its row's limit.

## fc_ota

| Crossing | dc_gain (>= 55 dB) | unity_gain_frequency (>= 120 MHz) | phase_margin (>= 60 deg) | cmfb_phase_margin (>= 45 deg) | p1_phase_margin (>= 45 deg) | output_common_mode_error (<= 20 mV) | swing_gain (>= 50 dB) | main_ota_current (<= 440 uA) |
|---|---|---|---|---|---|---|---|---|
| sf, typical passives, -40 C (`sf_cold`) | 64.90 | 194.4 | 70.52 | 61.12 | 73.04 | 0.23 | 62.95 | 351.4 |
| sf, typical passives, 125 C (`sf_hot`) | 62.79 | 144.5 | 72.36 | 62.78 | 74.63 | 1.09 | 55.79 | 350.4 |
| fs, typical passives, -40 C (`fs_cold`) | 64.42 | 191.9 | 71.23 | 62.98 | 73.67 | 0.93 | 62.51 | 350.4 |
| fs, typical passives, 125 C (`fs_hot`) | 62.36 | 142.9 | 73.11 | 64.69 | 75.30 | 1.91 | 55.92 | 349.4 |
| ss, low passives, -40 C (`ss_low_cold`) | 65.44 | 198.3 | 69.99 | 62.18 | 71.77 | 0.90 | 63.33 | 350.0 |
| ss, low passives, 125 C (`ss_low_hot`) | 63.10 | 147.2 | 71.88 | 63.84 | 73.48 | 1.87 | 55.42 | 349.1 |
| ff, high passives, -40 C (`ff_high_cold`) | 63.88 | 187.9 | 71.77 | 62.03 | 74.82 | 0.25 | 62.10 | 352.0 |
| ff, high passives, 125 C (`ff_high_hot`) | 62.05 | 140.2 | 73.58 | 63.73 | 76.33 | 1.12 | 56.20 | 350.8 |
| tt, 1.71 V, 27 C (`supply_low`) | 62.72 | 168.3 | 71.68 | 62.89 | 74.05 | 0.82 | 50.82 | 350.0 |
| tt, 1.89 V, 27 C (`supply_high`) | 65.22 | 170.2 | 71.58 | 62.47 | 73.96 | 1.04 | 63.86 | 350.8 |

Every row is met at every crossing. The swing gain is least at 1.71 V (50.82 dB against 50 dB),
where the outputs at 0.85 and 1.35 V leave the output cascodes the least headroom.

## aux_ota

| Crossing | aux_loop_gain (>= 20) | aux_current (>= 60 uA) |
|---|---|---|
| sf, typical passives, -40 C (`sf_cold`) | 35.70 | 104.0 |
| sf, typical passives, 125 C (`sf_hot`) | 25.45 | 106.8 |
| fs, typical passives, -40 C (`fs_cold`) | 35.06 | 101.9 |
| fs, typical passives, 125 C (`fs_hot`) | 21.35 | 105.2 |
| ss, low passives, -40 C (`ss_low_cold`) | 36.37 | 102.2 |
| ss, low passives, 125 C (`ss_low_hot`) | 25.00 | 105.5 |
| ff, high passives, -40 C (`ff_high_cold`) | 35.07 | 103.7 |
| ff, high passives, 125 C (`ff_high_hot`) | 22.41 | 106.6 |
| tt, 1.71 V, 27 C (`supply_low`) | 22.10 | 104.6 |
| tt, 1.89 V, 27 C (`supply_high`) | 38.18 | 104.6 |

Every row is met. The loop gain is least when hot with fast PMOS (21.35 at fs and 125 C) and at
1.71 V (22.10).

## sc_integrator

| Crossing | settling_error (<= 1 %) | integrator_gain_error (<= 2 %) | window_output_common_mode (<= 20 mV) | assist_ratio (>= 3) | supply_current (<= 650 uA) | input_capacitance (measured fF) |
|---|---|---|---|---|---|---|
| sf, typical passives, -40 C (`sf_cold`) | 0.48 | 1.70 | 15.28 | 22.62 | 616.5 | 2532.3 |
| sf, typical passives, 125 C (`sf_hot`) | 0.85 | 1.75 | 9.46 | 119.15 | 617.1 | 2562.0 |
| fs, typical passives, -40 C (`fs_cold`) | **1.35** miss | 1.65 | 10.82 | 29.95 | 613.9 | 2641.7 |
| fs, typical passives, 125 C (`fs_hot`) | 0.74 | 1.67 | 10.33 | 124.35 | 614.9 | 2666.4 |
| ss, low passives, -40 C (`ss_low_cold`) | 0.87 | 1.91 | 16.09 | 8.82 | 610.1 | 2366.5 |
| ss, low passives, 125 C (`ss_low_hot`) | **2.16** miss | 1.93 | 9.06 | 15.15 | 612.2 | 2398.0 |
| ff, high passives, -40 C (`ff_high_cold`) | **1.85** miss | 1.49 | 10.69 | 23.60 | 620.1 | 2835.9 |
| ff, high passives, 125 C (`ff_high_hot`) | **1.11** miss | 1.67 | 10.04 | 20.50 | 620.0 | 2823.9 |
| tt, 1.71 V, 27 C (`supply_low`) | 0.56 | 1.67 | 10.35 | 34.29 | 612.8 | 2585.8 |
| tt, 1.89 V, 27 C (`supply_high`) | **1.15** miss | 1.75 | 11.31 | 37.98 | 617.1 | 2615.0 |

The settling error misses at five crossings:

| Crossing | 0.5 V steps (%) | 0.25 V steps (%) |
|---|---|---|
| fs, typical passives, -40 C | 0.82 | 1.35 |
| ss, low passives, 125 C | 1.10 | 2.16 |
| ff, high passives, -40 C | 1.21 | 1.85 |
| ff, high passives, 125 C | 1.11 | 0.72 |
| tt, 1.89 V, 27 C | 0.76 | 1.15 |

At the sign-off points only the 0.25 V steps miss (1.99 % at worst, ss and 125 C) and the 0.5 V
steps meet the row everywhere (0.73 % at worst). At three crossings the 0.5 V steps miss as well, so
the crossings are the harder case for the larger step. The row is pending at the sign-off points, and
its row in signoff/pending carries the crossings' misses with these figures. Every other row is met at every crossing.

At 1.89 V the 0.25 V steps settle to 1.15 % and at 1.71 V to 0.56 %. The specification names 1.8 V,
so the supply points are a study and no row of ours holds them, but a filter that runs from 1.89 V
should expect the settling error of the fast corners.

## switch_tg

switch_tg has no rows. Its figures set the integrator's switch sizes (doc/sc_integrator.md).

| Crossing | tg_ron_mid_ohm (ohm) | tg_ron_high_ohm (ohm) | nmos_ron_low_ohm (ohm) | tg_tau_600ff_ns (ns) | nmos_tau_600ff_ns (ns) |
|---|---|---|---|---|---|
| sf, typical passives, -40 C (`sf_cold`) | 364.4 | 290.0 | 144.7 | 0.248 | 0.089 |
| sf, typical passives, 125 C (`sf_hot`) | 323.0 | 317.9 | 193.4 | 0.221 | 0.119 |
| fs, typical passives, -40 C (`fs_cold`) | 290.5 | 217.9 | 179.5 | 0.198 | 0.111 |
| fs, typical passives, 125 C (`fs_hot`) | 298.5 | 272.3 | 232.9 | 0.204 | 0.144 |
| ss, low passives, -40 C (`ss_low_cold`) | 440.4 | 277.4 | 185.5 | 0.301 | 0.114 |
| ss, low passives, 125 C (`ss_low_hot`) | 362.2 | 322.9 | 242.8 | 0.248 | 0.150 |
| ff, high passives, -40 C (`ff_high_cold`) | 251.5 | 219.3 | 138.5 | 0.171 | 0.085 |
| ff, high passives, 125 C (`ff_high_hot`) | 266.3 | 263.7 | 183.7 | 0.182 | 0.113 |
| tt, 1.71 V, 27 C (`supply_low`) | 347.0 | 263.5 | 220.6 | 0.237 | 0.136 |
| tt, 1.89 V, 27 C (`supply_high`) | 275.0 | 264.9 | 158.3 | 0.187 | 0.097 |

