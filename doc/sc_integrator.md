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

## Figures

integrator_step (benches/integrator_step.sp) is described in the plan, with one change: the load's
error is taken against the output's step, not the load's own change. The load is reset to vcmo before
t0, so after a step opposite to the first its own change is zero and the ratio has no value.

The figures below are from the CI run of commit cb95b51 (`signoff run signoff/sc_integrator.toml` on a clean clone with an empty HOME, 8 cores, 1609 s in all; spec 261 s, faults 1190 s), on the extracted netlist, one ngspice thread a run:

| Corner | Temp (C) | settling_error_pct | settling_error_off_pct | assist_ratio | current_ua |
|---|---|---|---|---|---|
| tt | -40 | 0.38 | 33.90 | 26.00 | 527.7 |
| tt | 27 | 0.29 | 41.88 | 41.17 | 527.5 |
| tt | 125 | 0.96 | 53.19 | 46.17 | 529.5 |
| ss | -40 | 0.98 | 34.28 | 11.49 | 524.5 |
| ss | 27 | 0.95 | 42.45 | 14.57 | 525.1 |
| ss | 125 | 1.49 | 53.88 | 17.78 | 526.7 |
| ff | -40 | 0.37 | 34.11 | 23.49 | 530.8 |
| ff | 27 | 0.35 | 41.88 | 31.11 | 530.7 |
| ff | 125 | 1.36 | 52.73 | 28.85 | 531.8 |

The settling_error row (at most 1 %) is missed at ss and 125 C (1.49 %) and ff and 125 C (1.36 %),
and met at the other seven points; it stays in signoff/pending. assist_ratio (at least 3) is met
with 11.49 at worst (ss, -40 C), and supply_current (at most 650 uA) with 531.8 uA at worst (ff,
125 C). The first layout gave 4.45 % at tt and 27 C.

One integrator_step run on the extracted netlist (four transients) took 84 s of ngspice on one core
with the machine otherwise idle (`signoff sim signoff/sc_integrator.toml integrator_step --corner tt
--at temp=27 -j 1`, 97 s with the extraction), and 97 to 120 s a run in the CI run above, eight at a
time beside the other benches. The same transient took from 19 to 35 s on this machine at different
hours, so the 90 s of the plan holds only on an unloaded machine.

### Bench accuracy

The bench takes steps of 0.1 ns that may grow to 0.5 ns, with reltol 1e-4 and a breakpoint at
t0 + 10 ns. In single transients of the measured positive step at tt and 27 C, run outside the
repository, the error at t0 + 10 ns was 1.172 % with these settings and 1.169 % with 10 ps steps
at the default reltol on the schematic, and -0.108 against -0.130 % (20 ps steps, reltol 1e-4) and
-0.135 % (10 ps steps, default reltol) on the extracted netlist. The breakpoint matters: without it
the first-order stand-in of tests/test_integrator_step.py read 16.96 % against its 18.25 % by hand,
because the first time point after t0 + 10 ns came up to 0.5 ns late; with it, 18.17 %.

### What holds the error at 125 C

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
  keeps the p2sca and p2pc ports on two small gates that join nothing else. The CI run caught it by spec:assist_ratio, 0.996 at worst (tt, 125 C) against at least 3.
- The crossed pre-charge case (tests/cases/crossed_precharge.patch) on the schematic at tt gives
  3.0 % against 24.1 % with both paths off: the SCA path still carries the output, so the crossed
  case is not worse than no assistance. It stays a listed miss in tests/test_sc_integrator.py.
