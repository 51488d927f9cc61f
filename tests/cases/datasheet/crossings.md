# Crossings

## sc_integrator

| Crossing | settling_error_pct |
|---|---|
| sf_cold | 0.81 |
| ff_high_hot | 0.93 |

## fc_ota

| Crossing | dc_gain_db |
|---|---|
| sf_cold | 64.2 |

## aux_ota

| Crossing | loop_gain_min |
|---|---|
| sf_cold | 30.1 |

## switch_tg

| Crossing | ron_ohm |
|---|---|
| sf_cold | 410 |
