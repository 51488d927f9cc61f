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
| MN1, MN2 (pair) | nfet_01v8_lvt | 5/0.5 | 8 each, common centroid | 52 uA each |
| MP1, MP2 (load) | pfet_01v8_lvt | 4/0.7 | 4 each, common centroid | 52 uA each |
| MT (tail) | nfet_01v8 | 6/1 | 11 | 105 uA |
| MD (reference diode) | nfet_01v8 | 6/1 | 1, in the middle of the tail fingers | 10 uA |

| Port | Meaning |
|---|---|
| inp | buffer input, the diode side of the mirror |
| inn | inverting input, tied to out in use |
| out | output |
| ibias | reference current into MD, 10 uA from one finger of fc_ota's PMOS mirror (iaux1 or iaux2) |
| vdda, vssa | supply and ground |

The layout has two ringed rows, 30.90 x 35.35 um (1092.3 um2), with 46 transistors including dummies.

## Figures

aux_dc ties inn to out through a DC source that carries the AC injection. It sweeps the input from 0.85
to 1.35 V in 50 mV steps, and at each level runs an operating point and a 10 Hz AC point. Because the
gate of inn draws no current at DC, the voltage ratio across the source is the loop gain. The bench feeds
ibias from a source on its own supply, so current_ua is the cell's vdda current alone.

Figures on the extracted netlist (rc) from `signoff run signoff/sc_integrator.toml` on the design with
the integrator's redesign, run on eight cores before its commit:

| Corner | Temp (C) | Least loop gain | Loop gain at 1.1 V | Least current (uA) | Greatest current (uA) |
|---|---|---|---|---|---|
| tt | -40 | 35.80 | 44.64 | 103.02 | 109.33 |
| tt | 27 | 31.49 | 43.88 | 104.58 | 110.06 |
| tt | 125 | 23.80 | 40.31 | 106.05 | 110.76 |
| ss | -40 | 36.37 | 44.69 | 102.24 | 108.90 |
| ss | 27 | 32.41 | 44.18 | 103.91 | 109.67 |
| ss | 125 | 25.00 | 41.00 | 105.45 | 110.42 |
| ff | -40 | 35.07 | 44.59 | 103.69 | 109.76 |
| ff | 27 | 30.38 | 43.53 | 105.17 | 110.45 |
| ff | 125 | 22.41 | 39.49 | 106.58 | 111.12 |

The least loop gain is always at 1.35 V and the least current always at 0.85 V, where the tail has the
least voltage. The worst figures are a loop gain of 22.41 at ff and 125 C against the row's 20, and a
current of 102.24 uA at ss and -40 C against the row's 60 uA. The greatest current is 111.1 uA.

The tail and the pair were enlarged for the integrator's copy onto CA (doc/sc_integrator.md). The
wider pair and the larger tail cost loop gain at 1.35 V and 125 C, where it was 24.94 with seven tail
fingers and four pair fingers a side. The pair is drawn as eight 5 um fingers a side rather than four
of 10 um: in the integrator the taller fingers left 32929 resistors on vssa in the extracted cell,
against about 600, and each integrator run took three times as long.

## Checks

- At 1.1 V and tt on the schematic, tests/test_aux_dc.py compares the bench's loop gain with
  gm(MN2)/(gds(MN2) + gds(MP2)) from the operating point, within 10 %. With the first sizes they
  were 40.96 and 41.54; the test has been run on the present sizes, and its figures are not recorded
  here.
- The bench's least and greatest picks, and its reading near 20 and 60 uA, are tested on a stand-in
  whose gain and current change linearly with the input (tests/cases/aux_ota_toy.sp), each with the
  worst at either end of the sweep.
- The cell passes drc, lvs and pex in `signoff run signoff/sc_integrator.toml --only drc,lvs,pex`, and the
  guard-ring check (`make rings`).

In the integrator the reference comes from fc_ota rather than an ideal source, so the tail follows that
mirror's spread over corners. The integrator's supply_current row covers the sum.
