# Auxiliary OTA (aux_ota)

The auxiliary OTA drives the integrator's SCA and PC paths as a unity-gain buffer, one on each side. Its
input sits on the integrator's output, so it must hold its loop gain from 0.85 to 1.35 V, the range
after two equal steps from reset at vcmo = 1.1 V. It is a five-transistor OTA: an NMOS pair with a
PMOS current-mirror load and a mirrored tail.

Both halves use low-threshold devices. At 0.85 V and ss, -40 C a standard pair would leave the tail
under 0.1 V, and a standard PMOS mirror leaves saturation at the top of the range, where the loop gain
collapses above 1.1 V (review case 2). The loop gain falls most
at 1.35 V and 125 C, where the output device has 0.45 V across it.

| Device | Model | W/L (um) | Fingers | Current |
|---|---|---|---|---|
| MN1, MN2 (pair) | nfet_01v8_lvt | 5/0.5 | 4 each, common centroid | 34 uA each |
| MP1, MP2 (load) | pfet_01v8_lvt | 4/0.7 | 4 each, common centroid | 34 uA each |
| MT (tail) | nfet_01v8 | 6/1 | 7 | 68 uA |
| MD (reference diode) | nfet_01v8 | 6/1 | 1, in the middle of the tail fingers | 10 uA |

| Port | Meaning |
|---|---|
| inp | buffer input, the diode side of the mirror |
| inn | inverting input, tied to out in use |
| out | output |
| ibias | reference current into MD, 10 uA from one finger of fc_ota's PMOS mirror (iaux1 or iaux2) |
| vdda, vssa | supply and ground |

The layout has two ringed rows, 25.78 x 35.35 um (911.3 um2), with 34 transistors including dummies.

## Figures

aux_dc ties inn to out through a DC source that carries the AC injection. It sweeps the input from 0.85
to 1.35 V in 50 mV steps, and at each level runs an operating point and a 10 Hz AC point. Because the
gate of inn draws no current at DC, the voltage ratio across the source is the loop gain. The bench feeds
ibias from a source on its own supply, so current_ua is the cell's vdda current alone.

Figures on the extracted netlist (rc) from
`signoff sim signoff/sc_integrator.toml aux_dc -j 4`:

| Corner | Temp (C) | Least loop gain | Loop gain at 1.1 V | Least current (uA) | Greatest current (uA) |
|---|---|---|---|---|---|
| tt | -40 | 34.94 | 41.36 | 65.43 | 69.53 |
| tt | 27 | 32.02 | 40.94 | 66.43 | 69.99 |
| tt | 125 | 26.13 | 38.58 | 67.35 | 70.44 |
| ss | -40 | 35.21 | 41.26 | 64.90 | 69.25 |
| ss | 27 | 32.61 | 41.05 | 65.97 | 69.75 |
| ss | 125 | 27.11 | 39.02 | 66.95 | 70.21 |
| ff | -40 | 34.59 | 41.48 | 65.88 | 69.81 |
| ff | 27 | 31.30 | 40.80 | 66.82 | 70.24 |
| ff | 125 | 24.94 | 38.01 | 67.72 | 70.67 |

The least loop gain is always at 1.35 V and the least current always at 0.85 V, where the tail has the
least voltage. The worst figures are a loop gain of 24.94 at ff and 125 C against the row's 20, and a
current of 64.90 uA at ss and -40 C against the row's 60 uA. The greatest current, 70.67 uA,
is inside the plan's 80 uA.

## Checks

- At 1.1 V and tt on the schematic, the bench gives a loop gain of 40.96, and the operating point gives
  gm(MN2)/(gds(MN2) + gds(MP2)) = 41.54. tests/test_aux_dc.py repeats this comparison within 10 %.
- The bench's least and greatest picks, and its reading near 20 and 60 uA, are tested on a stand-in
  whose gain and current change linearly with the input (tests/cases/aux_ota_toy.sp), each with the
  worst at either end of the sweep.
- The cell passes drc, lvs and pex in `signoff run signoff/sc_integrator.toml --only drc,lvs,pex`, and the
  guard-ring check (`make rings`).

In the integrator the reference comes from fc_ota rather than an ideal source, so the tail follows that
mirror's spread over corners. The integrator's supply_current row covers the sum.
