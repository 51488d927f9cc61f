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
- p1e, an early copy of p1, holds Cs's summing plate at vcmi and falls 0.6 ns before p1. That plate
  then floats while S1 opens, so the channel charge of S1, which depends on the input level, goes
  back to the input rather than onto Cs (bottom-plate sampling).
- p2pc: the auxiliary buffer charges the load toward the output, before p2 joins the load to the
  main OTA.
- p2 (integrating): Cs steps from the input to vcmo, and its charge goes to Cint. The load is on the
  output.
- p2sca, the first 1.6 ns of p2: CA's input plate steps from the opposite input to vcmo and its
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
| S3 | csbp, vcmi | p1e | 8 / 24 | Cs | 1.2 | holds Cs's summing plate, opens first |
| S4 | csbp, sump | p2 | 8 / 24 | Cs | about 1.15 to 1.25 | joins Cs to the summing node |
| S5 | sump, vcmi | rst | 4 / 8 | Cint | 1.2 | reset |
| S6 | outp, vcmo | rst | 4 / 8 | Cint | 0.85 to 1.35 | reset |
| S7 | auxp, caop | p1 | 20 / 48 | CA | 0.85 to 1.35 | copies the output onto CA |
| S8 | inn, caip | p1 | 20 / 48 | CA | 0.85 to 1.35 | samples the opposite input onto CA |
| S9 | caop, outp | p2sca | 112 / 128 | CA | 0.85 to 1.35 | CA pushes the output |
| S10 | caip, vcmo | p2sca | 120 / 96 | CA | 0.85 to 1.35 | steps CA to vcmo |
| S11 | auxp, loadp | p2pc | 24 / 48 | load | 0.85 to 1.35 | pre-charges the load |
| S12 | outp, loadp | p2 | 24 / 48 | load | 0.85 to 1.35 | joins the load to the output |

The n side mirrors the p side. The estimates below were made for the first sizes, at ss and -40 C,
with the capacitor at the high-capacitance corner (a unit of 325.2 fF, doc/mim_array.md) and the
600 fF load. They come from per-um conductances of the two devices read from a schematic sweep of
the node voltage in 50 mV steps, run outside the repository as in the method of doc/switches.md, and
from 1.49 fF/um of own capacitance, scaled from the 143 fF of the extracted 32/64 um gate in
doc/switches.md. They are estimates, not a committed bench; switch_ron measures only the test cell.

| Switch | Worst on-resistance over 0.85 to 1.35 V | Own capacitance | Time constant |
|---|---|---|---|
| S1 to S4 | 502 ohm at 1.00 V | 48 fF | 0.187 ns |
| S11, S12 | 235 ohm at 1.05 V | 107 fF | 0.167 ns |

The redesign made four switch classes smaller or different, and their figures were not estimated
again. The benches measure what they give.

- S5 and S6 have one finger of each device. Each of the first six-finger reset switches kicked the
  summing nodes' common mode by about 150 mV when rst fell, and the main OTA turned part of that
  into a differential offset of about 4 mV in the first step. One finger has about six times the
  first estimate's 235 ohm, which is about 1 ns with Cint, against the 11.9 ns that rst is held.
- S7 and S8 have five NMOS and six PMOS fingers, a third of the first sizes. The auxiliary buffer,
  not the switch, limits the copy onto CA in p1, and a smaller switch puts less charge on CA when it
  opens.
- S9 and S10 have more NMOS and less PMOS than before. Their PMOS halves dominated the channel charge
  at these node voltages, so the output common mode rose when p2sca fell. S9 keeps 16 PMOS fingers,
  because part of the differential step at the end of p2sca is its charge, which rises with the
  output's level (see the attempts below).

## Layout

The integrator is one routed cell. Its two halves are mirror images about the cell's vertical axis,
so that each p net and its n partner see the same extracted capacitance.

- The main OTA's six ringed rows keep their order. The NMOS halves of the switches sit in its p-tap
  rows and the PMOS halves in its n-tap rows, the p side to the left and the n side to the right.
  Every n-side switch and auxiliary OTA item is the mirror image of its p-side partner
  (`route.mirrored`), not a copy.
- The auxiliary OTAs' tail mirrors sit beside the main OTA's input pair, their pairs beside its NMOS
  bias and their loads beside its PMOS bias, so that no row is much wider than the array.
- The router is given each net's partner (`sc_integrator.partner`). A terminal whose mirror image lies
  on the partner net gets the mirror image of its stub, partner nets get mirrored columns, and they
  take the same track in every channel. Nets without a partner, such as the clocks and vcmo, are
  routed as before.
- The summing nodes and Cs's summing plates, which form the summing island in p2, are routed with two
  free slots either side of their columns and a free track either side of their own (`spaced`).
  Before this, sump ran beside inp for about 20 um, and the 8.9 fF between them moved the output by
  the input's step whenever the input changed in p1.
- The MIM array is the top row (`mirrored_array`, doc/mim_array.md), without a ring. Its dummy bus
  lies between CA's bus and the summing island's, and in each half a dummy unit lies between CA and
  Cint in the column beside the axis.

The n-tap rings have a contact every 4 um instead of at the least pitch, because each contact is a
node of the n-well's resistance network and the extracted cell held 27349 resistors on vdda at the
least pitch, against 3135 at 4 um. The rings are still closed and contacted on every side
(`make rings`).

`make symmetry` extracts the cell and prints, for each p net and its partner, the total capacitance
and each coupling side by side (`motcap check symmetry`). A pair fails when its two sides differ by
more than both 2 fF and 10 % of the larger.

On the committed layout (`signoff extract signoff/sc_integrator.toml sc_integrator`, then
`motcap check symmetry` on its netlist) every pair's total is within 7.6 fF and 3.4 % of its
partner's: sump 104.14 against sumn 105.67 fF, csbp 72.76 against 72.70 fF, outp 236.23 against
228.73 fF, caop 226.45 against 218.84 fF. Cs's summing plates match in every coupling. The report
still fails 6 of 16 pairs on 19 couplings, all of them to nets that have no partner and are routed
as before: the main OTA's bias nets, vcmo, vcmi and the supplies. The largest are outp to the PMOS
cascode bias (21.59 against 1.48 fF), caop to the PMOS bias (12.72 against 0 fF) and outp to vcmo
(4.83 against 15.72 fF). The summing nodes fail only on vcmo (0.21 against 3.03 fF) and the supplies.

## Benches

### integrator_step

The step bench (benches/integrator_step.sp) clocks the integrator at 25 ns from reset. In a regular
period starting at T, p1 is high from T to T + 11.9 ns, p2pc from T + 12.5 ns (t0) to T + 14.4 ns,
and p2 from T + 15.0 ns to T + 24.4 ns, with p2sca for its first 1.6 ns. p1e rises with p1 and falls
at T + 11.3 ns. Edges take 0.1 ns and every gap between phases is 0.5 ns. rst is high through the operating point and the first p1. Each run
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
then clocks sixteen regular 25 ns periods, with the step bench's regular edges. The periods sample +, +, -, -, -, -, +, + twice at 0.5 V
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
extracted netlist of the design before the redesign, outside CI, the worst error was:

| Settings | settling_error_pct | gain_error_pct | Time points, run 1 |
|---|---|---|---|
| steps to 0.5 ns, a time point at t0 + 10 ns | 5.295 | 4.009 | 1480 |
| steps to 2 ns, a time point at t0 + 10 ns | 5.246 | 4.018 | 985 |
| steps to 5 ns, time points every 1 ns to t0 + 10 ns (the bench) | 5.299 | 4.046 | 981 |

reltol 1e-3 was rejected: at ss and 125 C it gave 5.404 against 5.296 %, and at tt and 27 C a gain
error of 4.535 against 4.281 %.

integrator_run runs at the default reltol of 1e-3. On the same design at ss and 125 C the drift was 5.455 mV at reltol
1e-4, 5.531 mV at 1e-3, 5.056 mV at 3e-3 and 5.154 mV at 1e-2, each run outside CI with `signoff sim`.
Runs with the same settings did not repeat exactly: another run at 1e-4 gave 5.505 mV, and two more
at 1e-3 gave 5.515 and 5.529 mV (the last in CI). We have not found why.

### Run time

One run at ss and 125 C on the extracted netlist of the committed design, with `signoff sim ... -j 1`
pinned to one core while a CI run used two others, took 158.7 s for integrator_step and 141.2 s for
integrator_run, extraction included. Before the redesign they took 140.6 and 123.3 s. integrator_step
is over its 150 s, and integrator_run's ngspice part, about 120 s, is at its 120 s.

The run of the nine-point table took 459 s for spec and 1077 s for faults on eight cores, where the
CI run before the redesign took 411 and 1204 s. On two pinned cores that CI run took 3245 s, about
53 minutes against the budget of 40. The redesign adds 13 to 15 % to each integrator run and nothing
else, so signoff run on two cores is still over its budget. Twelve integrator_step runs stand in
spec (the nine points and three more at 27 C for the input_capacitance row, which has no
temperatures of its own), nine integrator_run runs, and nine more of each in the faults no_assist_path
and cs_summing_plate_at_vcmo. Every corner, temperature and fault stays.

## Figures

The figures below are from `signoff run signoff/sc_integrator.toml` on the committed design, run on
eight cores before the commit, on the extracted netlist with one ngspice thread a run:

| Corner | Temp (C) | settling_error_pct | settling_error_off_pct | assist_ratio | gain_error_pct | window_cm_error_mv | current_ua | summing_drift_mv |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.76 | 31.38 | 25.51 | 1.12 | 17.1 | 615.0 | 4.56 |
| tt | 27 | 0.64 | 37.86 | 36.99 | 1.16 | 22.8 | 616.6 | 3.76 |
| tt | 125 | 0.21 | 47.00 | 114.5 | 1.19 | 35.7 | 622.2 | 4.16 |
| ss | -40 | 0.58 | 32.99 | 30.87 | 1.01 | 18.4 | 611.1 | 3.60 |
| ss | 27 | 0.55 | 39.84 | 52.70 | 1.03 | 23.2 | 613.6 | 3.21 |
| ss | 125 | 0.17 | 49.32 | 305.3 | 1.03 | 37.8 | 619.8 | 2.23 |
| ff | -40 | 0.81 | 30.36 | 10.28 | 1.31 | 18.3 | 619.3 | 5.07 |
| ff | 27 | 0.77 | 36.45 | 12.85 | 1.37 | 22.5 | 620.0 | 4.46 |
| ff | 125 | 0.71 | 45.21 | 20.61 | 1.38 | 33.9 | 624.6 | 6.35 |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| settling_error | at most 1 % | 0.81 % | ff, -40 C | met at every point |
| integrator_gain_error | at most 2 % | 1.38 % | ff, 125 C | met at every point |
| window_output_common_mode | at most 20 mV | 37.8 mV | ss, 125 C | met at -40 C only (17.1 to 18.4 mV) |
| summing_node_drift | at most 20 mV | 6.35 mV | ff, 125 C | met |
| assist_ratio | at least 3 | 10.28 | ff, -40 C | met |
| supply_current | at most 650 uA | 624.6 uA | ff, 125 C | met |
| area | at most 30000 um2 | 27888 um2 | | met |
| aux_loop_gain | at least 20 | 22.41 | ff, 125 C | met |
| input_capacitance (stretch) | measured | 2164 fF at tt | | 2054 to 2260 fF |

The main OTA's worst figures in the same run match doc/fc_ota.md within 0.1 dB, 0.1 MHz, 0.1 deg
and 0.1 mV. The worst settling points are now at -40 C and at ff, not at ss and 125 C. We have not
probed why.

Each step at ss and 125 C, from the same run:

| Run | Step | From (V) | Sample | settling error (%) | gain error (%) | window common mode (mV) |
|---|---|---|---|---|---|---|
| 1 | 1 | 0 | + | 0.33 | 0.81 | 17.0 |
| 1 | 2 | +0.25 | + | 0.05 | -0.58 | 31.7 |
| 1 | 3 | +0.5 | - | 0.12 | -0.22 | 35.1 |
| 1 | 4 | +0.25 | - | 0.05 | -0.12 | 37.8 |
| 2 | 1 | 0 | - | 0.36 | 0.11 | 21.5 |
| 2 | 2 | -0.25 | - | 0.06 | -0.70 | 37.0 |
| 2 | 3 | -0.5 | + | 0.17 | -0.09 | 31.7 |
| 2 | 4 | -0.25 | + | 0.11 | -0.01 | 33.5 |
| 3 | 2, paths off | +0.25 | + | 49.32 | | |
| 3 | 3 | +0.5 | - | 1.17 | 1.03 | 33.1 |
| 3 | 4, paths off | +0.25 | - | 15.99 | | |

The two runs now agree within 0.15 points of settling error and gain error step for step, where
before the first steps of the two signs gained -1.7 and -4.0 %. Step 3 of run 3 follows a step with
the paths off, so CA still holds the copy from before that step. Its gain error of 1.03 % is the
largest but one of the ten steps the row reads at this point.

The input capacitance differs by edge direction as before: 2327 to 2344 fF for an input that falls
and 1859 to 1865 fF for one that rises, at ss and 125 C.

The figures above are of the design before the sizing loop, which took the switches' PMOS finger
from 8 to 6.5 um and narrowed four device groups of the main OTA. The signoff run of that design is
in doc/sizing.md.

## Redesign

We worked the causes that the review named one at a time, on the extracted netlist, and ran
integrator_step and integrator_run at ss and 125 C, ff and 125 C, and tt and 27 C after each attempt
(`signoff sim signoff/sc_integrator.toml BENCH --corner C --at temp=T -j 1`, each attempt on a copy
of the tree, outside CI). Attempts 1 to 3 keep the attempt 4 benches but drive p1e as p1 where the
early phase had not been made yet, and p2sca for 1.1 ns where it had not been lengthened.

| Attempt | Cause removed | Change |
|---|---|---|
| before | | the design of the last release, from its 2-core CI run |
| 1 | the halves differ, and the summing island couples to CA and the input | mirrored array, mirrored switch and auxiliary cells, routing of partner nets in mirror image, the island routed with free slots and tracks beside it, the dummy bus between CA's and the island's |
| 2 | the auxiliary buffer's copy onto CA has not settled when p1 ends, and rst's fall kicks the summing nodes | auxiliary tail from 7 to 11 fingers (70 to 106 uA), its pair twice as wide, S7 and S8 from 14/17 to 5/6 fingers, S5 and S6 from 6/6 to 1/1 |
| 3 | S1 and S3 open together, so S1's channel charge lands on Cs | S3 on the early phase p1e (bottom-plate sampling) |
| 4 | the PMOS halves of S9 and S10 kick the output common mode, and CA's transfer has not ended when p2sca falls | S9 from 20/16 to 28/16 fingers and S10 from 22/16 to 30/12, p2sca from 1.1 to 1.6 ns |

| Attempt | Settling error (%) ss 125 / ff 125 / tt 27 | Gain error (%) | Window common mode (mV) | Drift (mV) |
|---|---|---|---|---|
| before | 5.31 / 4.00 / 2.18 | 4.04 / 4.57 / 4.31 | 46.9 / 60.8 / 34.0 | 5.53 / 3.04 / 3.07 |
| 1 | 4.34 / 2.98 / 1.62 | 1.92 / 3.17 / 2.09 | 43.7 / 47.6 / 24.8 | 2.83 / 8.07 / 4.00 |
| 2 | 1.13 / 0.52 / 0.38 | 1.27 / 1.44 / 1.45 | 37.7 / 37.6 / 24.4 | 7.98 / 15.3 / 9.59 |
| 3 | 1.11 / 0.46 / 0.38 | 1.05 / 1.34 / 1.18 | 37.1 / 37.2 / 24.0 | 2.23 / 6.46 / 3.69 |
| 4 | 0.17 / 0.71 / 0.64 | 1.03 / 1.38 / 1.16 | 37.8 / 33.9 / 22.8 | 2.23 / 6.35 / 3.76 |

What each attempt showed:

- **Attempt 1.** Runs of the two signs now give the same errors within 0.1 points. On the way, with
  the halves mirrored but before the island was spaced, sump ran beside inp and the gain error was
  about -3 %. Lumped-capacitance trials on the schematic, with the extracted wiring capacitance of an
  intermediate layout added between the same nets and run outside the repository, put almost all of
  it on the island's couplings to CA's plates, the output and the input: removing every coupling of
  the island took the gain error at tt and 27 C from 3.95 to 0.62 %. The spaced columns, the bus
  order and the dummy unit took most of them off.
- **Attempt 2.** In a probe at ss and 125 C of the design with the 11-finger tail and the first pair,
  the copy onto CA followed the output with a time constant of about 4.5 ns and ended 13 % short
  when p1 fell. With the pair twice as wide it ended 10 % short. The smaller S7 and S8 load the buffer
  less. In the lumped trials the one-finger reset switches took away the first step's offset of
  about 4 mV. The auxiliary loop gain falls to 22.41 at ff and 125 C against its row's 20.
- **Attempt 3.** With S3 on p1e the gain no longer depends on the input level through S1's charge.
  The drift fell from 7.98 to 2.23 mV at ss and 125 C and from 15.3 to 6.46 mV at ff and 125 C, and
  the gain error by 0.1 to 0.3 points. We have not probed how the drift depends on the order of the
  two switches.
- **Attempt 4.** In probes at ss and 125 C, CA's charge moved the output with a time constant of
  about 0.4 ns in p2sca, which at 1.1 ns left the output 30 to 34 % short of its step when p2sca fell.
  S9's channel charge then made up most of it, and that charge follows the output's level, not the
  step. At 1.6 ns the transfer ends first. In a trial with p2sca at 1.1 ns, S9 at 28/12 and S10 at
  30/12 took the window common mode at ss and 125 C from 35.7 to 24.1 mV. S9 keeps four more PMOS
  fingers for the settling row's margin at ff and 125 C (1.18 % without them), and they put it back
  to 37.8 mV. Attempt 4 took the worst settling error over the three points from 1.11 to 0.71 %,
  though at ff, 125 C and at tt, 27 C it rose. Its row of the table is the committed design's run
  above, with the auxiliary pair in 5 um fingers.

Attempts 2 to 4 drew the auxiliary pair's doubled width as four 10 um fingers a side. The extracted
integrator then held 32929 resistors on vssa, against about 600 with the same width in eight 5 um
fingers, and integrator_step at ss and 125 C took 429 s on one core against 140 s. The committed
design draws eight 5 um fingers, and the nine-point table above is its own run.

### Window common mode

window_output_common_mode stays unmet at six points, at 27 and 125 C. It has two parts:

- A static part. At tt and 125 C the output common mode is still 21.6 mV above vcmo 100 ns after t0,
  with the outputs at +-0.25 V. On an intermediate layout at ss and 125 C the extracted netlist gave
  18.7 mV there and the schematic with the extracted wiring capacitance added gave 2.3 mV, so it
  comes from the extracted main OTA and its wiring resistance. The main OTA alone, extracted, sits
  8.1 mV above vcmo at its operating point at ss and 125 C (output_common_mode_error), and the error
  grows with the outputs apart.
- A kick. The common mode rises by about 50 mV when S9 and S10 open and decays with the common-mode
  loop, which at tt and 125 C leaves about 8 mV above the static part at t0 + 10 ns.

The attempts above each took part of it off (60.8 to 33.9 mV at ff and 125 C), but none reached the
static part, which is the next cause to work. We have not declared the row out of reach, and it keeps
its pending row with the best figures.

### Faults and cases

Both integrator fault patches were written again for the redesigned generator. The results are from
the run of the nine-point table above.

- no_assist_path (tests/faults/no_assist_path.patch) removes S7 to S11 and CA from the generator and
  keeps the p2sca and p2pc ports on two small gates that join nothing else. It is caught by
  spec:assist_ratio, 0.998 to 1.004 at the nine points against at least 3.
- cs_summing_plate_at_vcmo (tests/faults/cs_summing_plate_at_vcmo.patch) holds Cs's summing plate at
  vcmo in p1e. It is caught by spec:summing_node_drift, 100.6 to 104.1 mV at the nine points against
  at most 20 mV.
- half_input_pair, wide_cmfb_load, no_startup and no_guard_ring are caught as before. long_cascode_bias
  is still not caught and keeps its pending row.
- The crossed pre-charge case (tests/cases/crossed_precharge.patch) on the schematic at tt gives
  8.93 % against 22.18 % with both paths off, in tests/test_sc_integrator.py. The SCA path still
  carries the output, so the crossed case is not worse than no assistance, and that test stays a
  listed miss (motcap:cases:crossed_precharge_worse_than_off in signoff/pending). A second test
  asserts that the crossed case misses the 1 % settling row, which it does. CA is now sized with the
  extracted wiring, and the clean integrator on the schematic at tt gives 1.72 %
  (`signoff sim signoff/sc_integrator.toml integrator_step --schematic --corner tt`), so the second
  test still does not tell the two apart.
