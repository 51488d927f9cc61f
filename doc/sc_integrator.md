# SC integrator (sc_integrator)

The integrator is the fully differential, stray-insensitive SC integrator of the reference paper
(Zhao, Mak, Law and Martins, Sections II and IV), with its switched-current-assisting (SCA) and
pre-charge (PC) paths. fc_ota is the main OTA, with its common-mode sense ports tied to the outputs.
Each side has its own aux_ota as a unity-gain buffer of that side's output, biased from fc_ota's
iaux1 or iaux2. Cs is one 288 fF MIM unit and Cint two, so Cs/Cint is 0.5 as in the paper's Section III.
CA is six units.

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
a standard NMOS switch, which is for nodes below 0.6 V. The switches have no end dummies
(`end_dummies = false`). In a schematic trial at tt of the first layout's sizes, with half its
extracted wiring capacitance added as capacitors to vssa and run outside the repository, leaving them
out took the error from 3.41 to 2.58 %.

| Switch | Nodes (p side) | Phase | NMOS / PMOS W (um) | Capacitor | Node voltage (V) | Purpose |
|---|---|---|---|---|---|---|
| S1 | inp, csap | p1 | 8 / 24 | Cs | 0.85 to 1.35 | samples the input |
| S2 | csap, vcmo | p2 | 8 / 24 | Cs | 0.85 to 1.35 | steps Cs to vcmo |
| S3 | csbp, vcmi | p1 | 8 / 24 | Cs | 1.2 | holds Cs's summing plate |
| S4 | csbp, sump | p2 | 8 / 24 | Cs | about 1.15 to 1.25 | joins Cs to the summing node |
| S5 | sump, vcmi | rst | 24 / 48 | Cint | 1.2 | reset |
| S6 | outp, vcmo | rst | 24 / 48 | Cint | 0.85 to 1.35 | reset |
| S7 | auxp, caop | p1 | 56 / 136 | CA | 0.85 to 1.35 | copies the output onto CA |
| S8 | inn, caip | p1 | 56 / 136 | CA | 0.85 to 1.35 | samples the opposite input onto CA |
| S9 | caop, outp | p2sca | 80 / 128 | CA | 0.85 to 1.35 | CA pushes the output |
| S10 | caip, vcmo | p2sca | 88 / 128 | CA | 0.85 to 1.35 | steps CA to vcmo |
| S11 | auxp, loadp | p2pc | 24 / 48 | load | 0.85 to 1.35 | pre-charges the load |
| S12 | outp, loadp | p2 | 24 / 48 | load | 0.85 to 1.35 | joins the load to the output |

The n side mirrors the p side. Estimated time constants at ss and -40 C, with the capacitor at the
high-capacitance corner (a unit of 325.2 fF, doc/mim_array.md) and the 600 fF load:

| Switch | Worst on-resistance over 0.85 to 1.35 V | Own capacitance | Time constant |
|---|---|---|---|
| S1 to S4 | 502 ohm at 1.00 V | 48 fF | 0.187 ns |
| S5, S6 | 235 ohm at 1.05 V | 107 fF | 0.178 ns |
| S7, S8 | 84 ohm at 1.05 V | 286 fF | 0.189 ns |
| S9 | 86 ohm at 1.05 V | 310 fF | 0.195 ns |
| S10 | 85 ohm at 1.05 V | 322 fF | 0.194 ns |
| S11, S12 | 235 ohm at 1.05 V | 107 fF | 0.167 ns |

The on-resistance comes from per-um conductances of the two devices at ss and -40 C, read from a
schematic sweep of the node voltage in 50 mV steps that was run outside the repository, as in the
method of doc/switches.md. The own capacitance is scaled by total width from the 143 fF of the
extracted 32/64 um gate in doc/switches.md, 1.49 fF/um. These are estimates, not a committed bench;
switch_ron measures only the test cell. S10's NMOS is wider than its PMOS needs, because its channel
charge offsets the PMOS's at the end of p2sca.

## Layout

The integrator is one routed cell, 120.97 x 230.09 um (27835 um2, the area row's figure in the
signoff run below). The main OTA's six ringed rows keep their order. The NMOS halves of the switches
sit in its p-tap rows and the PMOS halves in its n-tap rows, the p side to the left and the n side
to the right in mirror order. The auxiliary OTAs sit beside its bias rows.

The MIM array is the top row, drawn with `buses = "below"` (doc/mim_array.md): every plate's bus
lies below the array and drops to a met4 pad, p-side nets left of the dummy nets and n-side nets
right of them in mirror order, so no wiring passes beside or above the array. Its row has no ring,
because nothing of it lies in the substrate; a ring's met3 stub beside the top dummies broke the
capm spacing rules. Its core is five units high and four wide, 18 units and 2 more dummies, in a
ring of 22 dummies. The dummies sit between vdda and vssa.

The n-tap rings have a contact every 4 um instead of at the least pitch. Each contact is a node of
the n-well's resistance network, and after the signoff command reduces that network the nodes
become a dense mesh: at the least pitch the extracted cell held 27349 resistors on vdda, at 4 um
3135. The rings are still closed and contacted on every side (`make rings`).

Extracted wiring capacitance of the sensitive nodes, p side, summed over every capacitor that
touches the net (`signoff extract signoff/sc_integrator.toml sc_integrator` of the first layout and
of this one):

| Net | First layout | This layout |
|---|---|---|
| sump | 184 fF | 146 fF |
| csbp | 135 fF | 94 fF |
| caop | 318 fF | 277 fF |
| caip | 304 fF | 303 fF |
| outp | 254 fF | 266 fF |

The first layout had the top-plate buses above the array, CA of five units and end dummies on every
switch. The largest couplings into sump are now outp (29.7 fF), csbp (27.0 fF) and caop (14.0 fF,
30.1 fF before), and 11.6 fF between the two summing nodes.

`signoff run signoff/sc_integrator.toml` passes drc (the KLayout deck and Magic), lvs (the schematic
lists fc_ota and aux_ota as subcircuits) and pex for the cell.

## Benches

### integrator_step

The step bench (benches/integrator_step.sp) clocks the integrator at 25 ns from reset. In a regular
period starting at T, p1 is high from T to T + 11.9 ns, p2pc from T + 12.5 ns (t0) to T + 14.4 ns,
and p2 from T + 15.0 ns to T + 24.4 ns, with p2sca for its first 1.1 ns. Edges take 0.1 ns and every
gap between phases is 0.5 ns. rst is high through the operating point and the first p1. Each run
integrates four steps of 0.5 V differential. The first is regular and unmeasured. Steps 2 to 4 are
measured, and their p2 stays high for 100 ns, so that the value they settle to is reached. Each of
them has the regular period's edges in the 25 ns before its t0. The bench file gives every edge time.

| Run | Samples | Assist paths | Measured steps |
|---|---|---|---|
| 1 | +, +, -, - | on | 2 (from +0.25 V), 3 (from +0.5 V), 4 (from +0.25 V) |
| 2 | -, -, +, + | on | 2 (from -0.25 V), 3 (from -0.5 V), 4 (from -0.25 V) |
| 3 | +, +, -, - | off in steps 2 and 4 | 2 and 4, both from +0.25 V |

The figures are taken as follows.

| Figure | Taken over | Definition |
|---|---|---|
| settling_error_pct | steps 2 to 4 of runs 1 and 2 | largest error of outp - outn or loadp - loadn from t0 + 10 ns to the fall of p2, over the output's step |
| settling_error_off_pct | steps 2 and 4 of run 3 | the same |
| assist_ratio | steps 2 and 4 | least of the error of run 3 over that of run 1 |
| gain_error_pct | every step with the paths on: runs 1 and 2, steps 1 and 3 of run 3 | largest magnitude of (Vout(final) - Vout(before)) / (Vin Cs/Cint) - 1 |
| window_cm_error_mv | the same ten steps | largest magnitude of (V(outp) + V(outn))/2 - vcmo from t0 + 10 ns to the fall of p2 |
| input_capacitance_ff | the third p1 of runs 1 and 2 | charge drawn from each input source from its edge to the end of p1, over its change, the larger side |
| current_ua | run 1, 12.5 to 37.5 ns | mean current of the supply source, the reference included |

Vout is read 50 ps before p2 falls, and Vout(before) of the first step at the end of the first p1,
while rst holds the outputs. Vin is read from the sources at the end of p1. Cs/Cint is the drawn
ratio, which `motcap build` writes to build/spice/sc_integrator.params.sp from the design file, so a
re-size carries over. The inputs change once, 1 ns into the third p1, after Cs has taken the held
input, so that the charge drawn after the edge is the input's load. A measure that finds nothing
leaves a preset value, and the run then prints no figure.

Step 3 of run 3 keeps the paths on, so that step 4 starts as in run 1. In a trial of the bench with
step 3 off as well (`signoff sim ... integrator_step` at six points, run outside CI on the extracted
netlist), that step, a step back toward the centre from +0.5 V, gave 1.46 % (ff, 27 C) to 4.66 % (ss,
125 C) with the paths off, against 42 to 54 % for step 2. The load, reset to vcmo, then pulls the
output toward its final value, so the ratio for such a step says little about what the paths carry.

### integrator_run

The run bench (benches/integrator_run.sp) asserts rst through the operating point and the first p1,
then clocks sixteen regular 25 ns periods. The periods sample +, +, -, -, -, -, +, + twice at 0.5 V
differential, which walks the output from 0 to +0.5 V, back through 0 to -0.5 V and back to 0, twice.
The pattern +, +, -, - alone would keep it between 0 and +0.5 V. summing_drift_mv is the magnitude
of the change of (V(sump) + V(sumn))/2 from the end of the first p1, while rst still holds the
summing nodes at vcmi, to the end of p2 in the sixteenth period. The bench reads the summing nodes as
inner nets of the cell, which the generator labels in the top cell so that they keep their names
in every extraction. It also prints the signed change, the output common mode against vcmo at the
same two points and the final differential output.

### Bench accuracy

Both benches were checked against stand-ins whose answers are worked out by hand in the tests:
tests/test_integrator_step.py follows a first-order integrator through all four steps of each run
(errors within 1 % of the hand values, gain error within 0.003 points), and
tests/test_integrator_run.py follows the summing island's charge over sixteen periods (99.77 mV by
hand for Cs's summing plate held at vcmo).

integrator_step runs at reltol 1e-4, with steps that may grow to 5 ns where nothing moves and a time
point every 1 ns from each rise of p2 to t0 + 10 ns. In `signoff sim` runs at ss and 125 C on the
extracted netlist, outside CI, the worst error was:

| Settings | settling_error_pct | gain_error_pct | Time points, run 1 |
|---|---|---|---|
| steps to 0.5 ns, a time point at t0 + 10 ns | 5.295 | 4.009 | 1480 |
| steps to 2 ns, a time point at t0 + 10 ns | 5.246 | 4.018 | 985 |
| steps to 5 ns, time points every 1 ns to t0 + 10 ns (the bench) | 5.299 | 4.046 | 981 |

reltol 1e-3 was rejected: at ss and 125 C it gave 5.404 against 5.296 %, and at tt and 27 C a gain
error of 4.535 against 4.281 %.

integrator_run runs at the default reltol of 1e-3. At ss and 125 C the drift was 5.455 mV at reltol
1e-4, 5.531 mV at 1e-3, 5.056 mV at 3e-3 and 5.154 mV at 1e-2, each run outside CI with `signoff sim`.
Runs with the same settings did not repeat exactly: another run at 1e-4 gave 5.505 mV, and two more
at 1e-3 gave 5.515 and 5.529 mV (the last in CI). We have not found why.

### Run time

One run at ss and 125 C on the extracted netlist, with `signoff sim ... -j 1` pinned to one core
while the CI run below used two others, took 140.6 s for integrator_step and 123.3 s for
integrator_run, extraction included (about 17 s of each). integrator_step is within its 150 s. The
ngspice part of integrator_run, about 106 s, is within its 120 s. The whole run is not.

The CI run below took 3245 s on two pinned cores: unit tests 124 s, drc 12 s, lvs 18 s, pex 67 s,
spec 1350 s and faults 1736 s. signoff run thus took about 53 minutes against its budget of 40. At
the third review it was 565 s for spec and 1247 s for faults. Nine integrator_step runs and nine
integrator_run runs stand in spec, and nine more of each in the faults no_assist_path and
cs_summing_plate_at_vcmo, which by the single-run times above come to about 30 CPU minutes in
each group. The budget is
missed, and every corner, temperature and fault stays.

## Figures

The figures below are from the CI run of commit 970d6bb on a clean clone with an empty HOME, pinned
to two cores (`taskset -c 0,1`), on the extracted netlist, one ngspice thread a run:

| Corner | Temp (C) | settling_error_pct | settling_error_off_pct | assist_ratio | gain_error_pct | window_cm_error_mv | current_ua | summing_drift_mv |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.56 | 34.02 | 10.11 | 4.47 | 21.5 | 528.4 | 1.02 |
| tt | 27 | 2.18 | 41.92 | 8.87 | 4.31 | 34.0 | 528.7 | 3.07 |
| tt | 125 | 4.22 | 53.15 | 6.25 | 4.08 | 54.0 | 531.7 | 4.32 |
| ss | -40 | 2.22 | 34.44 | 6.05 | 4.65 | 17.5 | 525.1 | 2.22 |
| ss | 27 | 2.94 | 42.56 | 5.71 | 4.40 | 28.7 | 525.8 | 2.94 |
| ss | 125 | 5.31 | 53.81 | 4.80 | 4.04 | 46.9 | 529.1 | 5.53 |
| ff | -40 | 1.65 | 34.20 | 11.80 | 4.75 | 26.9 | 532.1 | 0.29 |
| ff | 27 | 2.20 | 41.91 | 10.15 | 4.68 | 38.8 | 532.0 | 2.00 |
| ff | 125 | 4.00 | 52.80 | 6.64 | 4.57 | 60.8 | 534.5 | 3.04 |

The rows stand as follows in that run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| settling_error | at most 1 % | 5.31 % | ss, 125 C | missed at every point |
| integrator_gain_error | at most 2 % | 4.75 % | ff, -40 C | missed at every point |
| window_output_common_mode | at most 20 mV | 60.8 mV | ff, 125 C | missed at eight points, 17.5 mV at ss, -40 C |
| summing_node_drift | at most 20 mV | 5.53 mV | ss, 125 C | met |
| assist_ratio | at least 3 | 4.80 | ss, 125 C | met |
| supply_current | at most 650 uA | 534.5 uA | ff, 125 C | met |
| input_capacitance (stretch) | measured | 2602 fF at tt, 27 C | | 2569 to 2612 fF at tt |

With the 40 ns bench and the held output always positive the same design gave 1.49 % at worst (ss,
125 C) and 0.29 % at tt and 27 C, with an assist ratio of 11.49 or more.

Each step at ss and 125 C, from the same run:

| Run | Step | From (V) | Sample | settling error (%) | gain error (%) | window common mode (mV) |
|---|---|---|---|---|---|---|
| 1 | 1 | 0 | + | 0.14 | -1.74 | 46.9 |
| 1 | 2 | +0.25 | + | 5.31 | 0.61 | 41.4 |
| 1 | 3 | +0.5 | - | 3.23 | -2.05 | 35.4 |
| 1 | 4 | +0.25 | - | 3.43 | -3.25 | 36.1 |
| 2 | 1 | 0 | - | 0.05 | -4.04 | 41.4 |
| 2 | 2 | -0.25 | - | 4.58 | -3.14 | 35.2 |
| 2 | 3 | -0.5 | + | 3.96 | 1.04 | 40.6 |
| 2 | 4 | -0.25 | + | 4.27 | -0.18 | 42.4 |
| 3 | 2, paths off | +0.25 | + | 53.81 | | |
| 3 | 3 | +0.5 | - | 5.79 | 1.79 | 35.3 |
| 3 | 4, paths off | +0.25 | - | 16.45 | | |

The first step's error is read at t0 + 10 ns, 1.9 ns before its regular p2 falls, and it is not
judged. Its gain is read at that fall, so it includes the unsettled part.

### What the figures show

- The two halves differ. At ss and 125 C the first step gains 1.7 % too little when positive and
  4.0 % when negative, and the positive step from +0.25 V has 5.31 % error against 4.58 % for the
  negative step from -0.25 V.
- The gain depends on the sample's sign. At ss and 125 C the steps of a negative sample gain 2.0 to
  4.0 % too little, those of a positive sample -1.7 to +1.0 %.
- The output common mode is 35 to 47 mV above vcmo at t0 + 10 ns at ss and 125 C, and largest
  after the first step from reset.
- The input capacitance differs by edge direction. An input that falls from 1.35 to 0.85 V draws
  2734 fF at ss and 125 C, one that rises 1904 fF. We have not probed the cause. CA's output plate
  is held by the auxiliary buffer during p1, and a buffer that does not recover from the coupled
  step within p1 in one direction would give this.
- The summing nodes drift by 0.3 to 5.5 mV in sixteen periods, upward at every point, and the output
  common mode ends 15 to 49 mV above vcmo at the end of the sixteenth p2. After the pattern, which
  should bring the output back to 0, it is 35 to 76 mV positive.

### What held the error at 125 C with the 40 ns clock

In transients of the positive step at ss and at ff, 125 C, run outside the repository on the
extracted netlist before the n-tap contacts were spread, the differential error at t0 + 10 ns is
about 1.3 % and then falls slowly (ff, 125 C: -0.51 % at t0 + 20 ns, -0.25 % at t0 + 40 ns). The
output common mode is then still 34 mV (ff) and 22 mV (ss) above its final value and settles with
the common-mode loop. The common mode is kicked at the end of p1, when S7 and S8 open (both outputs
rise by about 90 mV), and at the end of p2sca, when S9 and S10 open (about 110 mV). Their PMOS
halves dominate the channel charge at these node voltages. The same charge also carries about a
third of the differential step at the end of p2sca, which CA is sized with. A half-size
compensating device on each output, tried on the extracted netlist, removed that charge and left
the SCA path 23 % short at tt, so CA would have to grow again. Raising the main OTA's tail to eight
fingers and its fixed sources to six, tried the same way, made ss and 125 C worse (2.4 % for the
positive step). Both trials were run outside the repository and neither design was kept.

### Faults and cases

- no_assist_path (tests/faults/no_assist_path.patch) removes S7 to S11 and CA from the generator and
  keeps the p2sca and p2pc ports on two small gates that join nothing else. It is caught by
  spec:assist_ratio, 0.996 at worst (tt, 125 C) against at least 3, in the CI run above.
- cs_summing_plate_at_vcmo (tests/faults/cs_summing_plate_at_vcmo.patch) holds Cs's summing plate at
  vcmo in p1. It is caught by spec:summing_node_drift, 93.0 to 97.8 mV at the nine points against at most 20 mV, in the CI run above.
- The crossed pre-charge case (tests/cases/crossed_precharge.patch) on the schematic at tt gives
  4.76 % against 24.05 % with both paths off, in tests/test_sc_integrator.py. The SCA path still
  carries the output, so the crossed case is not worse than no assistance, and that test stays a
  listed miss (motcap:cases:crossed_precharge_worse_than_off in signoff/pending). A second test
  asserts that the crossed case misses the 1 % settling row, which it does. Until the redesign the
  clean integrator misses that row at tt too, so the second test does not yet tell them apart.
