# SC integrator (sc_integrator)

The integrator is the fully differential, stray-insensitive SC integrator of the reference paper
(Zhao, Mak, Law and Martins, Sections II and IV), with its switched-current-assisting (SCA) and
pre-charge (PC) paths. fc_ota is the main OTA, with its common-mode sense ports tied to the outputs.
Each side has its own aux_ota as a unity-gain buffer of that side's output, biased from fc_ota's
iaux1 or iaux2. Cs is one 288 fF MIM unit and Cint two, so Cs/Cint is 0.5 as in the paper's Section III.
CA is five units.

## Operation

- p1 (sampling): Cs holds the input against vcmi. The auxiliary buffer copies the output onto the
  output plate of CA while its other plate samples the opposite input. The next stage resets its load
  to vcmo.
- p2pc: the auxiliary buffer charges the load toward the output, before p2 joins the load to the
  main OTA.
- p2 (integrating): Cs steps from the input to vcmo, and its charge goes to Cint. The load is on the
  output.
- p2sca, the first 1.1 ns of p2: CA's input plate steps from the opposite input to vcmo and its
  output plate is on the output. It delivers most of the charge that Cint needs, so the summing node
  hardly moves, and the main OTA corrects the rest.
- rst ties both summing nodes to vcmi and both outputs to vcmo, because neither phase gives the
  summing nodes a DC path. Benches assert it through the operating point and the first p1.
- p2sca and p2pc held low disable both paths. The step bench uses this mode for the assist ratio.

Cs steps to vcmo rather than vcmi. The input comes from a stage whose common mode is vcmo, so the
sampled charge then has no common-mode part, and the summing nodes stay at vcmi. With vcmi in that
place they would settle at 2 vcmi - vcmo = 1.3 V.

## Switches

Every switched node stays between 0.85 and 1.35 V (inputs and outputs at 1.1 V +- 0.25 V, summing
nodes at vcmi = 1.2 V, which dipped to 1.16 V at the start of p2 in a schematic probe at tt), so every switch is a low-threshold transmission gate: nfet_01v8_lvt at
L = 0.15 um gated by the phase and pfet_01v8_lvt at L = 0.35 um gated by its complement. None needs
a standard NMOS switch, which is for nodes below 0.6 V. Each half has a dummy finger at each end.

| Switch | Nodes (p side) | Phase | NMOS / PMOS W (um) | Capacitor | Node voltage (V) | Purpose |
|---|---|---|---|---|---|---|
| S1 | inp, csap | p1 | 8 / 24 | Cs | 0.85 to 1.35 | samples the input |
| S2 | csap, vcmo | p2 | 8 / 24 | Cs | 0.85 to 1.35 | steps Cs to vcmo |
| S3 | csbp, vcmi | p1 | 8 / 24 | Cs | 1.2 | holds Cs's summing plate |
| S4 | csbp, sump | p2 | 8 / 24 | Cs | about 1.15 to 1.25 | joins Cs to the summing node |
| S5 | sump, vcmi | rst | 24 / 48 | Cint | 1.2 | reset |
| S6 | outp, vcmo | rst | 24 / 48 | Cint | 0.85 to 1.35 | reset |
| S7 | auxp, caop | p1 | 40 / 88 | CA | 0.85 to 1.35 | copies the output onto CA |
| S8 | inn, caip | p1 | 40 / 88 | CA | 0.85 to 1.35 | samples the opposite input onto CA |
| S9 | caop, outp | p2sca | 56 / 88 | CA | 0.85 to 1.35 | CA pushes the output |
| S10 | caip, vcmo | p2sca | 64 / 88 | CA | 0.85 to 1.35 | steps CA to vcmo |
| S11 | auxp, loadp | p2pc | 24 / 48 | load | 0.85 to 1.35 | pre-charges the load |
| S12 | outp, loadp | p2 | 24 / 48 | load | 0.85 to 1.35 | joins the load to the output |

The n side mirrors the p side. The sizes come from a schematic exploration of on-resistance (ss,
-40 C, 0.8 to 1.4 V, run outside the repository) and of the step response. In that exploration the
time constants were 0.145 ns (S1 to S4 with Cs), 0.136 ns (S5, S6), 0.195 ns (S7, S8 with CA), about
0.19 ns (S9, S10) and 0.141 ns (S11, S12 with 600 fF), all under the plan's 0.2 ns. The committed
measurement of the switch primitive is switch_ron (doc/switches.md). S10's NMOS is wider than its PMOS
needs, because its channel charge offsets the PMOS's at the end of p2sca.

## Layout

The integrator is one routed cell. The main OTA's six ringed rows keep their order. The NMOS halves of
the switches sit in its p-tap rows and the PMOS halves in its n-tap rows, the p side to the left and the
n side to the right in mirror order. The auxiliary OTAs sit beside its bias rows. The MIM array is a
row of its own on top, with its met4 top-plate buses rising to the channel above and its met3
bottom-plate buses dropping on met4 to the channel below. No met3 column crosses the array. Its dummy
units sit between vdda and vssa.

`signoff run signoff/sc_integrator.toml --only drc,lvs,pex -j 3` passes drc (the KLayout deck and
Magic), lvs (the schematic lists fc_ota and aux_ota as subcircuits) and pex. The cell is 143.2 x
220.2 um, 31531 um2, over the 30000 um2 row. The array alone is 126.0 x 89.4 um for 16 units and 20
dummies, and the columns that must pass beside it add 17 um to the width.

## Figures

integrator_step (benches/integrator_step.sp) is described in the plan, with one change: the load's
error is taken against the output's step, not the load's own change. The load is reset to vcmo before
t0, so after a step opposite to the first its own change is zero and the ratio has no value. Its schematic runs use the
built netlists with every junction area and the kit's models at each corner, through a deck made of
the bench, benches/common.sp and the three netlists (one ngspice thread each).

| Corner | Temp (C) | settling_error_pct | settling_error_off_pct | assist_ratio | current_ua |
|---|---|---|---|---|---|
| tt | -40 | 0.45 | 19.85 | 9.43 | 530.8 |
| tt | 27 | 0.52 | 25.97 | 11.46 | 529.9 |
| tt | 125 | 1.10 | 34.66 | 15.25 | 530.2 |
| ss | -40 | 0.76 | 22.11 | 7.19 | 526.4 |
| ss | 27 | 1.17 | 29.57 | 8.35 | 526.1 |
| ss | 125 | 2.07 | 39.42 | 10.23 | 526.9 |
| ff | -40 | 0.36 | 19.05 | 10.04 | 536.4 |
| ff | 27 | 0.42 | 24.38 | 12.36 | 535.0 |
| ff | 125 | 0.70 | 31.88 | 18.63 | 534.7 |

The schematic runs took 111 to 198 s each, three at a time on this machine.

The error row is missed on the schematic at tt and 125 C, ss and 27 C, and ss and 125 C. In an
exploration with ideal capacitors and no layout junctions the same sizes and timing gave 0.40 % at
worst, so the junctions and end dummies of the drawn switches cost most of the margin.

On the extracted netlist at tt and 27 C (the bench added to a copy of the configuration and run with
`signoff sim signoff/sc_integrator.toml integrator_step --corner tt --at temp=27 -j 1`), the error is
4.45 % with the paths on and 43.3 % with them off, the assist ratio 6.53 and the current 526.9 uA. The
wiring therefore costs far more than the devices, and the run took 1306 s on one core against the
plan's 90 s. The extracted cell has 29662 resistors, 24349 of them on vdda. The bench is
therefore not listed in the configuration, and the integrator rows stay in signoff/pending.
