# SC integrator (sc_integrator)

The integrator is the fully differential, stray-insensitive SC integrator of the reference paper
(Zhao, Mak, Law and Martins, Sections II and IV), with its switched-current-assisting (SCA) and
pre-charge (PC) paths. fc_ota is the main OTA, and the integrator holds its switched-capacitor
common-mode feedback (doc/fc_ota.md). Each side has its own aux_ota as a unity-gain buffer of that
side's output, biased from fc_ota's iaux1 or iaux2. Cs is one 288 fF MIM unit and Cint two, so
Cs/Cint is 0.5 as in the paper's Section III. CA is seven units, and the CMFB's Cc and Cf one each.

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
  summing nodes a DC path, and ties cmfb to cmref, which starts Cc at vcmo - cmref. Benches assert
  it through the operating point and the first p1.
- CMFB: Cc joins each output to cmfb at all times. In p2 each Cf is charged to vcmo - cmref, and in
  p1 it is put across its side's Cc, so the main OTA's output common mode settles at vcmo within
  a few periods and is then held by Cc through p2.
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

| Switch | Nodes (p side) | Phase | NMOS / PMOS W, drawn (um) | Capacitor | Node voltage (V) | Purpose |
|---|---|---|---|---|---|---|
| S1 | inp, csap | p1 | 8 / 19.5 | Cs | 0.85 to 1.35 | samples the input |
| S2 | csap, vcmo | p2 | 8 / 19.5 | Cs | 0.85 to 1.35 | steps Cs to vcmo |
| S3 | csbp, vcmi | p1e | 8 / 19.5 | Cs | 1.2 | holds Cs's summing plate, opens first |
| S4 | csbp, sump | p2 | 8 / 19.5 | Cs | about 1.15 to 1.25 | joins Cs to the summing node |
| S5 | sump, vcmi | rst | 4 / 6.5 | Cint | 1.2 | reset |
| S6 | outp, vcmo | rst | 12 / 19.5 | Cint | 0.85 to 1.35 | reset |
| S7 | auxp, caop | p1 | 20 / 39 | CA | 0.85 to 1.35 | copies the output onto CA |
| S8 | inn, caip | p1 | 20 / 39 | CA | 0.85 to 1.35 | samples the opposite input onto CA |
| S9 | caop, outp | p2sca | 112 / 130 | CA | 0.85 to 1.35 | CA pushes the output |
| S10 | caip, vcmo | p2sca | 120 / 78 | CA | 0.85 to 1.35 | steps CA to vcmo |
| S11 | auxp, loadp | p2pc | 24 / 39 | load | 0.85 to 1.35 | pre-charges the load |
| S12 | outp, loadp | p2 | 24 / 39 | load | 0.85 to 1.35 | joins the load to the output |
| S13 | outp, cstp | p1 | 0.42 / 1.5 | Cf | 0.85 to 1.35 | puts Cf across Cc |
| S14 | csfp, cmfb | p1 | 0.42 / 1.5 | Cf | 0.56 to 0.87 | puts Cf across Cc |
| S15 | cstp, vcmo | p2 | 0.42 / 1.5 | Cf | 1.1 | refreshes Cf |
| S16 | csfp, cmref | p2 | 0.42 / 1.5 | Cf | 0.56 to 0.87 | refreshes Cf |
| S17 | cmfb, cmref | rst | 0.42 / 1.5 | Cc | 0.56 to 0.87 | starts Cc |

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

- S13 to S17 have one finger of each device, 0.42/0.15 um and 1.5/0.35 um, from their own size tables
  (cmfb_switch_nmos and cmfb_switch_pmos). Channel charge that S14 and S17 leave on cmfb when they
  open moves the output common mode by that charge over 2 Cc, until Cf takes it away. cmfb sits
  near cmref, 0.56 V at ss and -40 C, where the PMOS half is nearly off and the NMOS half carries
  the charge, so the NMOS half is the least width.
- S6 has three fingers of each device (class output_reset). While rst holds the outputs, cmfb is at
  cmref and the main OTA's common-mode current error flows in S6, whose on-resistance then sets the
  outputs a few mV off vcmo, and that offset is on Cc when rst falls. One finger left 4.2 to 5.4 mV.
- S5 has one finger of each device, as S6 had before the CMFB. Each of the first six-finger reset switches kicked the
  summing nodes' common mode by about 150 mV when rst fell, and the main OTA turned part of that
  into a differential offset of about 4 mV in the first step. One finger has about six times the
  first estimate's 235 ohm, which is about 1 ns with Cint, against the 11.9 ns that rst is held.
- S7 and S8 have five NMOS and six PMOS fingers, a third of the first sizes. The auxiliary buffer,
  not the switch, limits the copy onto CA in p1, and a smaller switch puts less charge on CA when it
  opens.
- S9 and S10 have more NMOS and less PMOS than before. Their PMOS halves dominated the channel charge
  at these node voltages, so the output common mode rose when p2sca fell. S9 has 20 PMOS fingers,
  because part of the differential step at the end of p2sca is its charge, which rises with the
  output's level (see the attempts below). With the CMFB's Cc on each output it went from 16 to 20
  (attempt 6 of Switched-capacitor CMFB).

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
  lies between CA's bus and the summing island's. With seven CA units the column beside the axis has
  no room left for the dummy unit that sat between CA and Cint. Cc and Cf sit in a row of their own
  above the core.
- S13 to S17 sit in the main OTA's input row (NMOS halves) and PMOS cascode row. With S15 and S16
  in the NMOS main row, Cf's plate csfp ran beside p2 for about 29 um in the channel above that row.
  Its 4.9 fF to p2 against 0.9 fF to p2b pumped about 6.6 fC a side onto cmfb every period, which
  held the output common mode 23 mV above vcmo at ss and 125 C (attempt 2 below).

The n-tap rings have a contact every 8 um instead of at the least pitch, because each contact is a
node of the n-well's resistance network and the extracted cell held 27349 resistors on vdda at the
least pitch and 2217 at 4 um, against 1266 at 8 um. At 8 um integrator_step at ff and -40 C took
121 s on one core against 156 s at 4 um, and its figures moved by at most 0.02 points (settling
1.135 against 1.125 %, gain 1.38 against 1.40 %), in `signoff sim` runs of the new bench outside CI. The rings are still closed and contacted on every side
(`make rings`).

`make symmetry` extracts the cell and prints, for each p net and its partner, the total capacitance
and each coupling side by side (`motcap check symmetry`). A pair fails when its two sides differ by
more than both 2 fF and 10 % of the larger.

On the layout of this release (`signoff extract signoff/sc_integrator.toml sc_integrator`, then
`motcap check symmetry` on its netlist, outside CI) every pair's total is within 6.4 fF and 4.6 % of
its partner's: sump 108.62 against sumn 109.28 fF, csbp 72.39 against 72.37 fF, outp 274.55 against
268.20 fF, caop 244.54 against 240.82 fF, csfp 85.04 against csfn 84.64 fF. Cs's summing plates
match in every coupling. The report fails 7 of 16 pairs on 21 couplings, all of them to nets that
have no partner and are routed as before: the main OTA's bias nets, vcmo, vcmi, the supplies, and
now cmfb and cmref. The largest are outp to the PMOS cascode bias (23.17 against 1.39 fF), caop to
the PMOS bias (11.89 against 0 fF), outp to vcmo (7.75 against 18.42 fF) and caop to cmfb (9.44
against 15.36 fF). The summing nodes fail only on the input of the other side (0.05 against 2.50 fF).

## Benches

### integrator_step

The step bench (benches/integrator_step.sp) clocks the integrator from reset in two transients. The
first period is the regular one of the 25 ns clock: p1 is high from 0 to 11.9 ns, p2pc from 12.5 ns
(t0) to 14.4 ns, and p2 from 15.0 ns to 24.4 ns, with p2sca for its first 1.6 ns. p1e rises with p1
and falls 0.6 ns ahead of it. Edges take 0.1 ns and every gap between phases is 0.5 ns. Every later
period k starts at Tk = 25 + 45.6 (k - 2) ns with the same edges up to p2's rise at Tk + 15.0 ns, and
keeps p2 high for 30 ns, so that the value each step settles to is reached. rst is high through the
operating point and the first p1. The input of each period changes 1 ns into its p1, as from a
previous stage, with its common mode at vcmo.

| Run | Samples, V | Output after each step, V | Paths |
|---|---|---|---|
| 1 | +0.5 +0.5 -0.5 -0.5 +0.5 +0.5 -0.25 +0.25 -0.5 -0.5 | 0.25 0.5 0.25 0 0.25 0.5 0.375 0.5 0.25 0 | off in periods 2 and 4 |
| 2 | -0.5 -0.5 +0.25 -0.25 +0.5 | -0.25 -0.5 -0.375 -0.5 -0.25 | on |

Each kind of step is taken at both sizes from held outputs of both signs: at 0.5 V, up and down from
+0.25 and +0.5 V and from -0.25 and -0.5 V; at 0.25 V, down from +0.5 V, up from +0.375 V, up from
-0.5 V and down from -0.375 V. The 0.25 V steps start from the largest held outputs, where a part of
the error that follows the held output is largest against the step. Periods 2 and 4 of run 1 are
the steps with the paths off; periods 6 and 10 are the same steps with the paths on.

| Figure | Taken over | Definition |
|---|---|---|
| settling_error_pct | periods 6 to 10 of run 1 and 2 to 5 of run 2 | largest error of outp - outn or loadp - loadn from t0 + 10 ns to the fall of p2, over the output's step |
| settling_error_large_pct, settling_error_small_pct | the same, 0.5 V or 0.25 V steps only | the same |
| settling_error_off_pct | periods 2 and 4 of run 1 | the same |
| assist_ratio | periods 2 and 4 against 6 and 10 | least of the error with the paths off over that with them on |
| gain_error_pct | every step with the paths on, 13 in all | largest magnitude of (Vout(final) - Vout(before)) / (Vin Cs/Cint) - 1 |
| window_cm_error_mv | the same 13 steps | largest magnitude of (V(outp) + V(outn))/2 - vcmo from t0 + 10 ns to the fall of p2 |
| input_capacitance_ff | the changes at 71.6 ns (inp falls 0.5 V) and 162.8 ns (inp rises) of run 1 | charge drawn from each input source from its edge to the end of p1, over its change, the larger side |
| current_ua | run 1, 12.5 to 37.5 ns | mean current of the supply source over the regular first period, the reference included |
| offset_per_step_mv | run 1 | differential output at its end over 10; its ten inputs sum to zero |
| first_shift_mv | the first steps of runs 1 and 2 | half the difference of their gain errors, times the output step of 0.25 V |

The first step of each run, and periods 3 and 5 of run 1, which follow a step with the paths off,
count for the gain and the window but not for settling. Vout is read 50 ps before p2 falls, and
Vout(before) of the first step at the end of the first p1, while rst holds the outputs. Vin is read
from the sources at the end of p1. Cs/Cint is the drawn ratio, which `motcap build` writes to
build/spice/sc_integrator.params.sp from the design file. A measure that finds nothing leaves a
preset value, and the run then prints no figure.

Against the earlier bench, which ran three transients of four steps at 0.5 V with measured p2 of
100 ns, this one measures four steps of 0.25 V more and repeats no step: the earlier third run
simulated its first step a second time. The regular clock's p2 of 9.4 ns is kept in the first period
only, as in the earlier bench, and for the supply current.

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
tests/test_integrator_step.py follows a first-order integrator through both runs of the step bench,
and tests/test_integrator_run.py follows the summing island's charge over sixteen periods (99.77 mV
by hand for Cs's summing plate held at vcmo).

integrator_step runs at reltol 2e-4, with steps that may grow to 5 ns where nothing moves and a time
point every 1 ns from each rise of p2 to t0 + 10 ns. At ff and -40 C on the extracted landed design,
with its n-tap contacts at 8 um, `signoff sim signoff/sc_integrator.toml integrator_step --corner ff
--at temp=-40` with the bench's reltol set in a copy, outside CI, gave:

| reltol | settling_error_pct | gain_error_pct | offset_per_step_mv | first_shift_mv |
|---|---|---|---|---|
| 1e-5 | 1.157 | 1.386 | 0.360 | 0.970 |
| 1e-4 | 1.136 | 1.379 | 0.346 | 0.935 |
| 2e-4 (the bench) | 1.123 | 1.361 | 0.317 | 0.941 |
| 3e-4 | 1.113 | 1.443 | 0.503 | 1.009 |

2e-4 stays within 0.04 points and 0.05 mV of 1e-5; 3e-4 moved the gain error by 0.06 points and the
offset by 0.14 mV, and was rejected.

The measured p2 lasts 30 ns, and the bench reads a step's final value at t0 + 32.45 ns. To show that
it is reached by then, the earlier bench, whose measured p2 lasted 100 ns, was run with its output
written out (a copy of the deck with wrdata, `signoff sim` at ff and ss, -40 and 125 C, steps of 0.25
and 0.5 V, outside CI). From t0 + 32.45 ns to t0 + 102.45 ns the output of a step with the paths on
moved by at most 0.015 % of the step (ff, 125 C), and from t0 + 42.5 ns on it moves along a straight
line, a drift of the held outputs at 125 C. With that line, fitted from t0 + 42.5 to t0 + 102.45 ns,
taken off, the output at t0 + 32.45 ns differs from it by at most 0.0055 % of the step in every step
with the paths on (ss, -40 C), and by 0.13 % in the steps with them off (ss, 125 C), whose settling
errors are 16 to 47 %.

integrator_run runs at the default reltol of 1e-3 with time steps of at most 2 ns. At ff and -40 C
the drift was 5.342 mV with steps of at most 0.5 ns and 5.272 mV with 2 ns.

Runs of the same deck on the same extracted netlist repeat byte for byte. Two extractions of the same
layout do not: Magic numbers the pieces of each net and the wiring elements differently from one
extraction to the next. Of two extractions of the integrator made one after the other with `signoff
extract` (this release), every line differed in its names, and the two were the same once the piece
suffixes and element names were stripped and the lines sorted. ngspice orders its matrix by those
names, so the same circuit is solved in another order, which moved summing_drift_mv by up to 0.09 mV
between runs, and input_capacitance_ff by 0.7 fF in the step bench (2338.4 and 2337.7 fF at tt,
-40 C, in the nine-point run and the sign-off run of this release).

### Run time

`CI=true bash .ci/run` on a clean clone of commit 87fffe4, pinned to two cores (`taskset -c 0,1`)
with an empty HOME, took 2388 s: unit tests 190 s, spec 1055 s, faults 1102 s, and the rest
building, the ring check, DRC, LVS, extraction and the datasheets. `make signoff` alone took about
2190 s, which is over the 35 minutes that the plan gives the integrator's sign-off on two cores. The
locked list of open items has no row for a budget, so the miss is written here and not in
signoff/pending. The previous release's sign-off took 1572 s (spec 771 s and faults
799 s). The time of each run on one core, from the run folders of spec in that run (run.sp written to
run.log's last line, with the two workers side by side):

| Bench | Runs in spec | Runs in faults | One run, previous release (s) | One run, now (s) |
|---|---|---|---|---|
| integrator_step | 9 | 9 (no_assist_path) | 74 to 89 | 110 to 131 |
| integrator_run | 9 | 9 (cs_summing_plate_at_vcmo) | 46 to 66 | 71 to 104 |
| ota_ac | 9 | 27 (half_input_pair, wide_cmfb_load, long_cascode_bias) | 17 to 29 | 18 to 25 |
| ota_startup | 9 | 9 (no_startup) | 5.5 to 8.8 | 7 to 10 |
| ota_offset | 30 | | 0.4 to 0.7 | under 1 |
| aux_dc | 9 | | 0.3 to 0.5 | under 1 |

The integrator's benches are slower because the CMFB's five switches a side, its capacitors and
their wiring are in the extracted cell. Three changes kept the rest in hand:

- The OTA benches build the CMFB's level from four linear sources, where one B source had taken a
  start-up run at 125 C from 10 to 383 s, at 12 Newton iterations a time point against 2.
- no_assist_path keeps CA and its copy switches. Its earlier form, which removed them too, extracted
  20174 resistors (17371 on vssa) against 6462 for the sound cell, and its step runs took about
  twice as long as the sound cell's. Its faults took 1931 s in the CI run of commit 7045172.
- The unit tests run each pair of simulations side by side (190 s, 335 s before).

## Figures

The figures below are from the sign-off run of `CI=true bash .ci/run` on a clean clone of commit
7045172, pinned to two cores, on the extracted netlist with one ngspice thread a run. settling_error_pct is the larger of the two sizes' columns.

| Corner | Temp (C) | settling, 0.5 V (%) | settling, 0.25 V (%) | settling_error_off_pct | assist_ratio | gain_error_pct | window_cm_error_mv | current_ua | offset_per_step_mv | first_shift_mv | summing_drift_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.59 | 1.02 | 27.83 | 43.95 | 1.67 | 13.23 | 615.1 | -0.34 | 0.47 | 3.58 |
| tt | 27 | 0.52 | 0.71 | 28.28 | 56.76 | 1.70 | 11.02 | 615.0 | -0.38 | 0.50 | 3.97 |
| tt | 125 | 0.11 | 0.61 | 34.54 | 965.9 | 1.71 | 8.40 | 616.1 | -0.46 | 0.59 | 4.03 |
| ss | -40 | 0.63 | 0.95 | 34.48 | 13.46 | 1.53 | 13.88 | 609.9 | -0.31 | 0.34 | 3.51 |
| ss | 27 | 0.65 | 0.93 | 34.74 | 18.70 | 1.57 | 12.16 | 610.7 | -0.35 | 0.41 | 3.12 |
| ss | 125 | 0.73 | 1.99 | 37.42 | 29.41 | 1.56 | 8.57 | 612.2 | -0.42 | 0.48 | 3.44 |
| ff | -40 | 0.67 | 1.31 | 21.41 | 25.42 | 1.90 | 12.42 | 620.3 | -0.44 | 0.57 | 4.58 |
| ff | 27 | 0.61 | 1.12 | 24.57 | 37.25 | 1.93 | 9.59 | 619.5 | -0.45 | 0.67 | 5.05 |
| ff | 125 | 0.27 | 0.24 | 32.83 | 104.8 | 1.91 | 10.20 | 619.9 | -0.49 | 0.73 | 3.05 |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| settling_error | at most 1 % | 1.99 % | ss, 125 C | 0.5 V steps met at every point (0.73 % at worst); 0.25 V steps miss at four points; pending |
| integrator_gain_error | at most 2 % | 1.93 % | ff, 27 C | met at every point |
| window_output_common_mode | at most 20 mV | 13.88 mV | ss, -40 C | met at every point |
| output_common_mode_mismatch | at most 15 mV | 9.07 mV | tt, 30 samples | met |
| summing_node_drift | at most 20 mV | 5.05 mV | ff, 27 C | met |
| assist_ratio | at least 3 | 13.46 | ss, -40 C | met |
| supply_current | at most 650 uA | 620.3 uA | ff, -40 C | met |
| area | at most 30000 um2 | 29713 um2 | | met |
| aux_loop_gain | at least 20 | 22.41 | ff, 125 C | met |
| input_capacitance (stretch) | measured | 2601.2 fF at tt, -40 C | | 2430.1 to 2731.8 fF |

Against the previous release the window common mode went from 17.9 to 36.8 mV to 8.4 to 13.9 mV and
the mismatch row from 40.7 to 9.07 mV. The settling error of the 0.25 V steps went from 1.70 to
1.99 % at ss and 125 C, and the gain error's worst from 1.39 to 1.93 % (ff, 27 C), in both releases a
step after a step with the paths off (period 3 of run 1 here). The input capacitance reads 237 to
243 fF more at the two ends of its range, and we have not probed why. The attempts that led here are in Switched-capacitor CMFB.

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

### Steps of two sizes

With a step of 0.25 V the landed design missed the settling row at four points, where the 0.5 V step
met it at all nine (before, from `signoff sim signoff/sc_integrator.toml integrator_step --at
step=0.25` on the extracted design of 586d0cc with the earlier bench, outside CI): 1.19 % at ss and
-40 C, 1.11 % at ss and 27 C, 1.09 % at ff and -40 C and 1.03 % at ff and 27 C, against 0.54 to
0.60 % at those points for 0.5 V.

We split the error of the three measured steps of the earlier bench's first run into a part that
follows the held output and a part that follows the step, by least squares over the three steps, on
waveforms of the output 10 ns after t0 (probe decks run with `signoff sim` on a copy of the bench
that writes the nodes out, outside the repository). At ff and -40 C with 0.25 V steps the error is
0.50 % of the held output and -0.07 % of the step on the extracted cell, and 0.49 % and 0.47 % on the
schematic. The held part is made when p2sca falls: just after it, at t0 + 4.5 ns, it is 6.4 % of the
held output on the schematic, and the main OTA then takes it away with a time constant of about
2.8 ns. We replaced one switch class at a time in the schematic by an ideal switch and ran the same
deck:

| Schematic at ff, -40 C | Held part at t0 + 10 ns (% of held output) | Step part (% of step) |
|---|---|---|
| as drawn | 0.49 | 0.47 |
| S9 ideal | -0.14 | 0.07 |
| S10 ideal | 0.10 | 0.07 |
| auxiliary OTAs as ideal unity buffers | 0.52 | 0.47 |
| S7 to S12 and both buffers ideal | 0.00 | 0.16 |

The held part is the channel charge of S9 and S10 when p2sca falls, not the buffer's copy. Each
device's channel charge grows with the voltage of the node it leaves, so the part that S9 leaves on
the output follows the output's level. S10 opens first, as its nodes sit at vcmo, which leaves CA
floating while S9 still conducts, so S9's charge goes mostly to the output.

Each attempt below was built on a copy of the tree and run with the earlier bench at two step sizes
(`signoff sim signoff/sc_integrator.toml integrator_step --corner ff,ss --at temp=-40,125 --at
step=0.25,0.5`, on the extracted cell, outside CI). Figures are settling error at 0.25 / 0.5 V, in %.

| Attempt | Change | ff, -40 C | ff, 125 C | ss, -40 C | ss, 125 C | Gain error, worst (%) |
|---|---|---|---|---|---|---|
| landed | | 1.09 / 0.60 | 0.68 / 0.51 | 1.19 / 0.54 | 0.79 / 0.44 | 1.22 |
| 1 | S10 on p2, so that S9 opens first with CA's other plate held; a dummy S13 of 3/2 fingers on each output, gated by the opposite phase | 1.15 / 0.95 | 2.76 / 2.54 | 1.35 / 0.85 | 2.67 / 2.30 | 3.31 |
| 2 | S10 on p2, no dummy | 0.71 / 0.56 | 1.62 / 1.68 | 0.90 / 0.52 | 1.41 / 1.35 | 1.27 |
| 3 | attempt 2 with p2sca of 2.0 ns | 0.88 / 0.57 | 1.40 / 1.46 | 0.60 / 0.35 | 0.73 / 0.74 | 1.29 |
| 4 | attempt 2 with CA of 7 units | 1.14 / 1.07 | 1.34 / 1.78 | 0.62 / 0.84 | 0.97 / 1.09 | 1.80 |
| 5 | S10 on a phase of its own, p2scr, which falls 0.4 ns after p2sca, so that S9 opens first and S10 still kicks | 0.26 / 0.54 | 3.50 / 1.65 | 0.51 / 0.50 | 3.55 / 1.33 | 1.68 |

- **Attempt 1.** On the schematic at ff and -40 C the dummy and the later S10 took the held part to
  0.04 % and the step part to -0.09 %, and the settling error to 0.19 %. On the extracted cell the
  wider rows moved the routing of Cs's plates: their coupling fell from 16.9 to 12.9 fF a side, and
  the worst gain error went to 2.4 to 3.3 % at the twelve points run (tt as well); at ff and -40 C
  every step's gain error was negative. The dummy's share of S9's charge also changes
  with temperature: at ff and 125 C on the schematic it overcompensated, -0.62 % of the held output.
- **Attempt 2.** S9 opens first with CA's other plate held at vcmo, so its charge splits between
  the output and CA. The low temperatures improve; at 125 C the steps up from +0.25 V miss. In both
  designs the output is still about 86 mV short of a 250 mV step when p2sca falls at ff and 125 C;
  in the landed design the kick of S10 opening made up 10 mV more of it within 0.4 ns, which
  attempt 2 lacks.
- **Attempt 3.** A longer p2sca lets CA finish its transfer at ss, and every ss point meets the row
  at both sizes, but ff and 125 C still misses.
- **Attempt 4.** More CA delivers more of the step but loads the output; worse at three points.
- **Attempt 5.** Two new ports, p2scr and p2scrb, and their sources in the bench of this release,
  whose step lines give the figures of this row. At -40 C S9 now opens with CA's plate held and S10's
  kick comes after it, and both sizes meet the row with room. At 125 C the steps toward the output's
  ends miss by more than in the landed design: the kick that S10 gave while S9 still conducted had
  made up part of those steps, which are slow at 125 C (attempt 2).

The bench of this release starts its 0.25 V steps from the largest held outputs (+-0.375 and +-0.5
V), where the part that follows the held output is largest against the step. On the landed design it
reads (`signoff sim signoff/sc_integrator.toml integrator_step -j 2`, this release, outside CI; the
same figures stand in the sign-off run of the Figures below):

| Point | 0.25 V steps, worst (%) | Which step | 0.5 V steps, worst (%) |
|---|---|---|---|
| tt, -40 C | 1.10 | +0.375 to +0.5 V and -0.375 to -0.5 V | 0.59 |
| tt, 27 C | 0.71 | +0.375 to +0.5 V | 0.47 |
| tt, 125 C | 0.90 | -0.375 to -0.5 V | 0.25 |
| ss, -40 C | 0.83 | +0.5 to +0.375 V | 0.53 |
| ss, 27 C | 0.61 | +0.5 to +0.375 V | 0.43 |
| ss, 125 C | 1.68 | -0.375 to -0.5 V | 0.38 |
| ff, -40 C | 1.12 | +0.5 to +0.375 V | 0.59 |
| ff, 27 C | 0.72 | +0.5 to +0.375 V | 0.58 |
| ff, 125 C | 1.07 | -0.375 to -0.5 V | 0.47 |

The 0.5 V steps meet the row at all nine points, and the 0.25 V steps miss it at four. Two causes
remain, one for each temperature: at -40 C the channel charge of S9, which follows the held output
(attempt 5 removes it there), and at 125 C the slow steps toward the output's ends, each output then
0.25 V from vcmo, which attempt 5 makes worse. We have not probed the second; the auxiliary buffer's
specified range ends there (aux_dc reads its loop gain from 0.85 to 1.35 V, doc/aux_ota.md).
integrator_gain_error is met at all nine points with both sizes, 1.39 % at worst (ff, 27 C).

None of the five attempts meets the settling row at all points at both sizes, so the design keeps
the landed switches and phases, and settling_error keeps its pending row with the figures above.
The clock has no temperature, so attempt 5's phase and the landed one cannot each serve where it is
better. The next attempt is the 125 C cause: a probe of the steps toward the output's ends, the
buffer's copy onto CA and the main OTA's cascodes there.

### The disabled mode

With the paths held low, a step ends 1.4 to 1.9 points further from Cs/Cint than the same step with
them on, and the step after it is off by 1.2 to 1.4 points as well. At ff and 27 C in the earlier
bench's run at 0.25 V (`--at step=0.25`, before), the +0.25 V step from +0.125 V gained 2.22 % with
the paths off against 0.29 % on, and the step back to the centre 1.31 % against -0.35 %; at ss and
125 C, 1.28 against -0.29 % and 1.06 against -0.31 %. The new bench at ff and -40 C gives 1.97 and
1.48 % for its two steps with the paths off, and 1.22 and 1.40 % for the steps that follow them,
against -0.53 to 0.32 % for every other step (`signoff sim` at ff and -40 C on the
landed design, n-tap contacts at 4 um, reltol 1e-4).

The schematic shows none of it (0.34 and -0.36 % with the paths off at ff and -40 C), so it comes
from the wiring. The summing island couples to CA's plates: 4.58 fF to each output plate (caop,
caon) and 1.67 and 1.04 fF to the input plates (caip, cain) in the extraction of the landed design.
With the paths on, the output plate follows the output in p2sca and the input plate steps from the
other input to vcmo, so in every step these couplings move charge onto the island in p2, as a
slightly larger Cint and a slightly smaller Cs. With the paths off both plates float through p2, and
the same charge arrives only in the next p1, when S7 and S8 copy the new levels onto CA; the output
keeps it, so it shows in the gain of the step that follows. By hand the off step is larger by
4.58 / 576 + 1.36 / 288 = 0.80 + 0.47 = 1.27 % (the mean of the two input-plate couplings), against
the 1.4 to 1.9 points measured; the rest we have not traced.

It is no fault of the assisted design: in normal operation the same charge moves in every p2 and
is part of the gain that integrator_gain_error reads, 1.2 % at worst over the on-steps. The gain row
reads every step with the paths on, so its worst figure is a step that follows a step with the
paths off (periods 3 and 5 of run 1). A mode with the paths held low should hold CA's plates, or
take the next period as lost; the bench keeps those steps in the row as before.

### Offset

The figures of this section are of the previous release. Switched-capacitor CMFB below gives them
again for this one.

Run 1's ten inputs sum to zero, so the differential output at its end over ten is the offset a step
(offset_per_step_mv). The first steps of the two runs, +0.5 and -0.5 V after rst, give the shift of
the first step (first_shift_mv), half the difference of their gain errors times the output step.
Nominally, in the sign-off run of the Figures, the offset is 0.05 to 0.33 mV a step and the first
step's shift 0.75 to 0.95 mV, both positive at every point. Two extractions of the same layout gave
0.20 and 0.29 mV a step and 0.84 and 1.03 mV at tt and 27 C (Bench accuracy), so the nominal figures
are known to about 0.1 and 0.2 mV.

The main OTA's input offset Vos sets both, by hand. rst holds the summing nodes at vcmi, not at the
offset, so when it falls the output moves by Vos (1 + Cp/Cint) to bring the island to Vos, and every
p2 then joins Cs's plate, held at vcmi in p1, to an island at Vos and moves Cs Vos more. The first
step is therefore shifted by about Vos (1 + (Cs + Cp)/Cint), 1.6 Vos, and every step by Vos Cs/Cint,
half of Vos, a ratio of 3.2. With the main OTA's offset sigma of 3.48 mV (30 samples at tt in the
sign-off run) that is 5.6 mV for the first step and 1.7 mV a step.

Over 20 mismatch samples at tt and 27 C (`signoff sim signoff/sc_integrator.toml integrator_step
--corner tt --at temp=27 --samples 20`, this release, outside CI), we fitted each sample's thirteen
measured steps (kind 4) with a shift per step S and a gain error e that scales with the step:

| Figure over 20 samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| first_shift_mv | 0.95 | 5.80 | -10.75 | 10.23 |
| shift a step S (mV), fitted | 0.26 | 2.20 | | |
| offset_per_step_mv | 0.20 | 2.94 | -5.97 | 4.90 |
| gain error e that scales with the step (%), fitted | -0.15 | 0.03 | | 0.23 in magnitude |
| gain_error_pct | 2.26 | 0.93 | 1.21 | 4.30 |

The first step's shift and S move together (correlation 0.997, first_shift_mv = 2.57 S + 0.28 mV),
so one offset sets both, and the first steps of the two signs have equal and opposite gain errors
within 0.13 points in every sample. 11 of the 20 samples read over 2 % of gain error, all of it the
offset's shift: the part that scales with the step stays at 0.23 % or less. The measured shifts are
about 1.0 and 1.3 times the hand values from the OTA's sigma alone, and their ratio is 2.57 against
3.2, so some of the shift a step comes from elsewhere; the auxiliary buffers' offsets, copied onto CA
every p1, would add a shift a step and none at rst, but we have not separated them. S5 and S6 are
mirror images on the two sides, so their charge when rst falls is common mode but for the layout's
small differences and the samples' mismatch; we did not separate their share either. No row of the
specification bounds these shifts. A reset that stores the main OTA's offset on Cint, or sampling
with the offset on Cs (correlated double sampling), would remove most of both; they are design work
for the mismatch issue that follows.

### Window common mode with the continuous-time CMFB

This section describes the previous release, whose main OTA had a differential difference CMFB.
There window_output_common_mode stayed unmet at six points, at 27 and 125 C. It had
two parts:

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

Probes for the common-mode work that follows, on the landed design (this release, decks outside the
repository run with `signoff sim` on the schematic and the extracted fc_ota):

- The main OTA alone with its outputs 0.5 V apart and the common-mode loop closed (level-shifted
  unity feedback, as ota_offset, with 0.25 V more and less in the two shifts) sits -5.8 to 1.6 mV from
  vcmo on the schematic and 0.0 to 8.8 mV on the extracted cell over the nine points, 8.8 mV at ss
  and 125 C. The extracted cell alone therefore explains about 7 mV of the static part, not the 21.6
  mV that the integrator shows. Inside the extracted OTA at ss and 125 C the pieces of vdda span
  6.1 mV (1.7926 to 1.7986 V), vssa 2.4 mV, vbp 3.4 mV and vcmfb 2.3 mV. vbp and vcmfb are gate lines
  of mirrors that also carry their diode's drain current (20 and 40 uA), so the PMOS sources see
  gate voltages a few millivolts apart from their reference diodes.
- The output common mode follows each device's threshold with the sensitivities below (1 mV on one
  finger's gate, schematic at tt and 27 C, operating point of ota_offset). The largest come from the
  bias devices, not from the sense pair: MB2 2.89 mV, MCT2 and MCT4 1.97 mV, MPB1 1.39 mV and MCD
  1.06 mV per mV, against 0.24 mV for MC1 to MC4. The CMFB's transconductance is set by its
  degeneration (about I / 0.25 V, to keep both pairs alive with the outputs apart), so a current error
  of any source reaches the output common mode at 5 to 10 mV per uA. Weighting each finger by
  3.36 mV um / sqrt(W L) gives a sigma of 8.8 mV against the 9.9 mV of 30 schematic samples of
  ota_offset (12.9 mV extracted).
- With the CMFB replaced by the steady state of a switched-capacitor one (vcmfb equal to a replica
  diode's gate plus the output common mode's error, as a controlled source), the same weighting gives
  2.1 mV, four times less, with the same devices leading.
- Inside the extracted integrator at ss and 125 C, 100 ns into a p2 with the outputs at +-0.25 V
  (the earlier bench's step, written out at that instant), the output common mode is 27.8 mV above
  vcmo, and the sense devices' gates sit within 0.1 mV of the output ports. The same netlist with
  every resistor between pieces of vdda and of vssa set to 1 milliohm gives 3.1 mV; with only vdda's so
  set 19.0 mV, with only vssa's 11.6 mV. The static part is therefore the supply wiring's drop: the
  NMOS sinks, tail and CMFB tails in the main row sit at 6.1 to 6.6 mV on vssa, while the reference
  and bias devices MB1, MB2 and MB3 in the bias row sit at 3.2 mV, so the sinks carry less than their
  ratio; on vdda the PMOS sources sit 1.4 to 2.0 mV above their reference MPB1. Each uA of such an
  error moves the common mode by 5 to 10 mV (above).

Attempt 1 of the common-mode work: supply stubs every 2 slots instead of 4 (route.py), so that each
supply bus rises to its track at twice as many points. On a copy of the tree (`signoff sim
signoff/sc_integrator.toml integrator_step ota_ac ota_offset --samples 30`, this release, outside
CI) the static probe at ss and 125 C fell from 27.8 to 23.0 mV and the window common mode from 36.8
to 31.6 mV (14.96 to 31.60 mV over the nine points, met at four of them, ss at 27 C at 19.97
mV), but the extra stubs moved the routing of the integrator's signal nets: settling error 1.50 % at
ff and -40 C and over 1 % at seven points, gain error 1.59 to 2.01 % (2.01 % at ff and 125 C), and
output_common_mode_mismatch 43.7 mV. The design keeps the stubs every 4 slots. The next attempts are
the bias devices on the sinks' rail, and the switched-capacitor CMFB, which lowers the weight of
every such current error about four times (above).

In 20 mismatch samples of integrator_step at tt and 27 C (the run of Offset above) the window common
mode has a mean of 28.7 mV, a sigma of 13.4 mV and a worst of 56.9 mV, 15 samples over 20 mV; the
gain error a mean of 2.26 %, a sigma of 0.93 % and a worst of 4.30 %, 11 samples over 2 %, all but
0.23 points of it the offset's shift (Offset).

### Switched-capacitor CMFB

This release replaces the main OTA's differential difference CMFB with the switched-capacitor one
of doc/fc_ota.md, and works its window common mode and its common mode under mismatch. Every
attempt ran on a copy of the tree, on the extracted netlist, with `signoff sim
signoff/sc_integrator.toml integrator_step` at the points named (`-j 5` for the nine points), and
ota_offset with `--corner tt --samples 30`, outside CI. Probes wrote the output common mode, cmfb
and cmref of those runs' decks with wrdata and read them period by period.

| Attempt | Change | Cause removed |
|---|---|---|
| before | the previous release, from its sign-off run (Figures of that release) | |
| 1 | the switched-capacitor CMFB (Cc and Cf of one unit a side, S13 to S17), MTAIL from 6 to 8 fingers and MPC from 6 to 8 a side | the sense pairs, whose current errors moved the common mode by 5 to 10 mV a uA; Cc's load had cut the unity-gain frequency to 114 MHz at tt and 125 C on the schematic |
| 2 | csfp, csfn and cmfb routed with free slots and tracks beside them (`spaced`), the input pair from 3 to 4.5 um | csfp ran beside p2, whose coupling pumped charge onto cmfb every period |
| 3 | instead of 2's routing, the NMOS halves of S15 and S16 moved from the NMOS main row to the input row, so that csfp keeps out of the channel beside p2; replica cascodes MCK1 and MCK2 | the same pumping, and MCT sinking at 0.8 V against the sinks' 0.25 V |
| 4 | the NMOS halves of S13 to S17 from 1 to 0.42 um, S6 from one to three fingers | the first period after rst |
| 5 | CA from six to seven units | CA's push fell short once Cc loaded the output |
| 6 | S9's PMOS half from 16 to 20 fingers | the same, at 125 C |

| Attempt | Window common mode (mV) | Settling error (%) | Gain error (%) | output_common_mode_mismatch (mV) | Points |
|---|---|---|---|---|---|
| before | 17.9 to 36.8 | 0.71 to 1.70 | 0.93 to 1.39 | 40.7 | nine |
| 1 | 35.7 | 5.95 | 3.09 | | ss, 125 C |
| 2 | 28.4 | 4.92 | 3.18 | 13.5 | ss, 125 C |
| 3 | 8.3 to 18.9 | 0.79 to 4.45 | 1.29 to 1.72 | 9.07 | nine |
| 4 | 5.3 to 12.7 | 0.86 to 4.35 | 1.35 to 1.79 | 9.07 | nine |
| 5 | 5.9 to 12.9 | 0.30 to 2.77 | 1.47 to 1.87 | 9.07 | nine (`signoff run`) |
| 6 | 8.4 to 13.9 | 0.24 to 1.99 | 1.53 to 1.93 | 9.07 | nine (sign-off run of Figures) |

What each attempt showed:

- **Attempt 1.** At ss and 125 C the output common mode sat 33 mV above vcmo in every period, with
  cmfb 9 to 10 mV above cmref, so Cc held 23.5 mV more than the vcmo - cmref that Cf brings it. In
  the extraction csfp had 4.89 fF to p2 and 0.87 fF to p2b, 1.42 fF to p1 and 1.05 fF to p1b. Cf's
  plate on cmfb's side moves from cmref to cmfb between p2 and p1 while those clocks swing 1.8 V, so
  each period it brings about 6.6 fC a side onto cmfb, which Cf must carry away. By hand, 13.1 fC over
  2 Cf (576 fF) is 22.8 mV, against the 23.5 mV seen.
- **Attempt 2.** Routed spaced, csfp's net pumping fell from 6.6 to -0.26 fC a side and the window
  common mode at ss and 125 C to 28.4 mV. The columns pushed the cell to 138.3 by 238.0 um (32915
  um2, over the 30000 um2 area row), so it was not kept. The 4.5 um input pair was kept: with it the
  extracted unity-gain frequency at ss and 125 C went from 121.6 to 136.8 MHz.
- **Attempt 3.** With S15 and S16 in the input row csfp no longer enters the channel above the NMOS
  main row, and the cell stays 127.8 by 232.5 um. The net pumping of csfp fell to -0.17 fC a side.
  With MCK1 and MCK2 the schematic's cmfb sits within 0.9 mV of cmref at ss and 125 C (4.4 to 5.3 mV
  before), and the extracted one 4.7 to 6.9 mV. The window row was met at every point, the worst
  (18.9 mV, ss and -40 C) in the first period after rst. Removing every coupling between cmfb and
  the clocks from that extraction took it to 14.6 mV only.
- **Attempt 4.** In the first period at ss and -40 C, 16.5 to 17.1 mV, the outputs sat 4.7 mV above
  vcmo while rst held them, because S6 carries the main OTA's common-mode current error while cmfb
  is tied to cmref, and cmfb sat 3.5 mV above cmref. The rest, about 9 mV, is the charge of S14 and
  S17 and cmfb's coupling to rst and p1 when they fall. cmref is 0.56 V there, so the NMOS halves carry
  the charge. The smaller NMOS halves and the wider S6 took the nine-point worst to 12.7 mV. Moving
  MCD into the PMOS source row beside MPC, tried with attempts 3 and 4, made it worse (21.8 and
  30.1 mV at ss and -40 C) and was not kept. Six fingers of S6 gave 15.6 mV at ss and -40 C with
  attempt 6 and were not kept either.
- **Attempt 5.** From attempt 1 on, the settling error was worse than in the previous release. At ss
  and 125 C, in the 0.25 V step from -0.375 to -0.5 V, CA's push ended 17 mV short of the step and
  the main OTA then closed the rest with a time constant of about 4 ns, where the previous release's
  push ended 5 mV over. Cc adds 288 fF to each output. With seven CA units the 0.25 V steps at ss and
  125 C went from 4.35 to 2.78 % and at ss and -40 C from 1.53 to 0.65 %. Eight units do not fit two
  columns of five, and the array's sixth row would take the cell over the area row. The common-mode
  kick when p2sca falls now swings the output common mode by -16 to +10 mV and is under 1 mV at
  t0 + 10 ns (ss and 125 C), so it no longer sets the window. Removing the extracted couplings of the
  outputs and CA to vbp and vbpc (47 fF) took the settling error at ss and 125 C from 2.78 to 2.56 %
  only.
- **Attempt 6.** More PMOS in S9 puts more of its level-dependent charge into the step, which helps
  when hot and hurts when cold. With 12, 16, 20 and 24 fingers the 0.25 V steps gave 3.70, 2.78,
  1.97 and 1.11 % at ss and 125 C, and 1.18, 0.65, 0.95 and 1.32 % at ss and -40 C. At ff and -40 C
  20 and 24 fingers gave 1.32 and 1.84 %, with a gain error of 1.90 and 1.96 %. 20 fingers is the
  least worst settling error that keeps the gain row's margin.

The settling row is still not met, and worse than the previous release's 1.70 %. Its pending row
gives the figures. The window and mismatch rows are met, and the guard row window_common_mode_guard
has left signoff/sc_integrator.toml.

Over 20 mismatch samples at tt and 27 C (`signoff sim signoff/sc_integrator.toml integrator_step
--corner tt --at temp=27 --samples 20 -j 3` on a copy of the tree, outside CI) we split each
sample's gain error by the first steps of the two runs, +0.5 and -0.5 V after rst: half the
difference of their gain errors is the offset's share, which flips with the step, and half their sum
the part that scales with the step.

| Figure over 20 samples | Before: mean | sigma | worst | over the limit | After: mean | sigma | worst | over the limit |
|---|---|---|---|---|---|---|---|---|
| window_cm_error_mv | 28.7 | 13.4 | 56.9 | 15 over 20 mV | 10.4 | 3.8 | 16.6 | none |
| gain_error_pct | 2.26 | 0.93 | 4.30 | 11 over 2 % | 2.93 | 1.18 | 5.90 | 17 |
| offset's share of the first steps' gain error (%) | | | | | -0.70 | 2.10 | 4.82 in magnitude | |
| part of the first steps' gain error that scales with the step (%) | | | | | -1.08 | 0.02 | 1.12 in magnitude | |
| first_shift_mv | 0.95 | 5.80 | 10.75 in magnitude | | -1.74 | 5.26 | 12.04 in magnitude | |
| offset_per_step_mv | 0.20 | 2.94 | 5.97 in magnitude | | -1.43 | 2.37 | 6.20 in magnitude | |
| settling_error_pct | | | 0.83 | | 0.96 | 0.25 | 1.47 | 8 over 1 % |

The before columns are the previous release's run of Offset. There the first steps of the two
signs had equal and opposite gain errors within 0.13 points in every sample, and a fit over the
thirteen measured steps left at most 0.23 % that scales with the step. In every sample of this release the part that scales with the step stays between
-1.03 and -1.12 %, and the rest of the gain error, which reaches 5.90 %, is the offset's shift: the
main OTA's offset (sigma 3.25 mV over 30 samples of ota_offset) and what the layout and the switches
add to it. No row bounds the gain error over mismatch, and the locked integrator_gain_error row is met
at the nine points. The offset's share grew against attempt 5's run of the same command, whose
sigma was 1.45 % with 10 samples over 2 %. The draws are not the same samples, because the design
has more devices, and we have not separated S9's part of it.

### Faults and cases

The fault results are from the sign-off run of Figures (commit 7045172), except no_assist_path's,
which are from the run of Run time (commit 87fffe4).

- no_assist_path (tests/faults/no_assist_path.patch) removes S9, S10 and S11 from the generator and
  keeps the p2sca and p2pc ports on the gates of the S18 and S19 dummies, which join nothing else.
  CA and S7 and S8 stay, so CA is still charged in p1 but never reaches the output, and the array
  keeps its shape. It is caught by spec:assist_ratio, 0.966 to 1.007 at the nine points of the run of Run time
  against at least 3. The earlier form of the fault also removed S7, S8
  and CA, which gave 0.987 to 0.996, but its extracted cell held 20174 resistors, 17371 of them on
  vssa, against 6462 for the sound design. The present form holds 4130.
- cs_summing_plate_at_vcmo (tests/faults/cs_summing_plate_at_vcmo.patch) holds Cs's summing plate at
  vcmo in p1e. It is caught by spec:summing_node_drift, 94.3 to 96.1 mV at the nine points against at most
  20 mV.
- half_input_pair, wide_cmfb_load, no_startup and no_guard_ring are described in the main OTA's note.
  long_cascode_bias is still not caught (swing_gain 54.75 dB at ss and 125 C against 55.42 dB
  clean) and keeps its pending row.
- The main OTA's common-mode reference on vcmi (tests/cases/ota_reference_at_vcmi.patch), the mutant
  of design review case 54, takes the window common mode to 99.8 mV on the schematic at tt in
  tests/test_sc_integrator.py, against 1.3 mV for the sound design there, and the test asserts that
  it misses the window row's 20 mV. It stays a case of the tests and not a [[fault]], because the
  sign-off's row reads the extracted netlist and the case is a schematic one. The guard row
  window_common_mode_guard has left, because the locked window row is met.
- The crossed pre-charge case (tests/cases/crossed_precharge.patch) on the schematic at tt gives
  9.16 % (5.00 % for the 0.5 V steps) against 14.88 % with both paths off, in
  tests/test_sc_integrator.py. The SCA path still carries the output, so the crossed case is not
  worse than no assistance, and that test stays a listed miss
  (motcap:cases:crossed_precharge_worse_than_off in signoff/pending). A second test asserts that the
  crossed case misses the 1 % settling row, which it does; the clean integrator on the schematic
  at tt and 27 C misses it too, 1.94 % (1.19 % for the 0.5 V steps; `signoff sim
  signoff/sc_integrator.toml integrator_step --schematic --corner tt --at temp=27`, this release),
  because CA is sized with the extracted wiring, so that test still does not tell the two apart.
