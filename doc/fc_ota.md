# Main OTA (fc_ota)

The main OTA is a single-stage fully differential folded cascode with an NMOS input pair. Its
common-mode feedback is switched-capacitor: the capacitors and switches are clocked by the
integrator's phases and are drawn in sc_integrator, and the OTA holds the replica branch that sets
cmref and the PMOS sources that cmfb controls. It is drawn by `motcap build` from designs/fc_ota.toml,
and its schematic netlist is written from the same file, one instance a finger, with the drawn
junctions.

## Topology

We chose an NMOS input pair. Its drains fold into PMOS current sources at about 1.57 to 1.62 V, so the
pair has more than 0.9 V of drain headroom at every corner, and an NMOS pair gives the transconductance
that the integrator needs from far less gate area than a PMOS one. The price is the input common
mode. At ss and -40 C the pair needs about 0.81 V of VGS, so vcmi is 1.2 V, which leaves the tail
0.23 V above its saturation voltage there. vcmi is set by the integrator's bottom-plate switches and
is given once in benches/common.sp, with vcmo (1.1 V) and the 20 uA reference, for every bench.

- Input pair MIN1 and MIN2 on the tail MTAIL (160 uA). MIN1 (gate inp) drains into the fold node of
  outn.
- Each fold node is fed by a fixed PMOS source (MP1, MP2 on vbp, 40 uA) and a controlled one (MPC1,
  MPC2 on cmfb, 80 uA), so the CMFB sets two thirds of the current in each side.
- PMOS cascodes MPK1 and MPK2 (gate vbpc), NMOS cascodes MNK1 and MNK2 (gate vbnc), NMOS sinks MNS1
  and MNS2 on the reference gate.
- The 20 uA reference flows into ibias, a low-voltage cascode reference (MB1 under MB1K) whose gate
  node is ibias itself. MBD sets vbnc, the PMOS reference MPB1 under MPB1K sets vbp, and MPBD sets vbpc.
- MPA1 and MPA2 mirror vbp and source about 11 uA each from iaux1 and iaux2 into the diodes of the two
  auxiliary OTAs, so the main OTA receives the whole reference and is measured at its bias in the
  integrator.
- MST starts the bias. Without it the bias can sit with vbnc low and ibias at the supply, where
  MB1K and MB2K are off and only leakage pulls vbp down, for milliseconds when cold. MST is a source
  follower from vdda into vbnc with its gate on ibias, so in that state it lifts vbnc until the
  reference flows. At the operating point its gate sits 0.3 V or more below vbnc and it is off.

The output stack is split for the swing. At 1.35 V the PMOS source and cascode share 0.45 V, so the
sources run at 10 uA a finger with 44 to 59 mV of margin, and six cascode fingers take 40 uA at under
7 uA a finger. The short vbpc diode (2/0.5 um) puts the fold nodes high enough that MPK1 keeps 52 mV
at 1.35 V at ss and 125 C. At 0.85 V the NMOS side has far more room.

### Common-mode feedback

The loop is the customary switched-capacitor CMFB of an SC integrator. It senses the outputs
linearly, draws no static current from them, and its accuracy is set by a capacitor ratio and the
loop's gain rather than by sense pairs.

- In the integrator, Cc (one array unit a side) joins each output to cmfb, the gate node of MPC1 and
  MPC2, and holds the output common mode against cmfb. Cf (one unit a side) is charged to vcmo - cmref
  in p2 and put across Cc in p1, so over a few periods Cc takes the same voltage and the outputs settle
  where cmfb equals the gate voltage that the controlled sources need.
- cmref is that gate voltage. MCT1 and MCT2 each sink 20 uA, one finger of the NMOS mirror, through
  the cascodes MCK1 and MCK2 into MCD, a PMOS diode of four source fingers that MCDK on vbpc holds at
  the drain voltage of the controlled sources. MCD then carries 10 uA a finger, as MP and MPC do, so
  cmfb equals cmref when the fold nodes take exactly the tail and sink currents.
- MCK1 and MCK2 hold MCT1 and MCT2 at the drain voltage of the sinks. Without them the replica sank
  its current at 0.8 V against the sinks' 0.25 V, and in the step bench on the schematic at ss and
  125 C cmfb sat 4.4 to 5.3 mV from cmref with the outputs apart.
- During rst, S17 ties cmfb to cmref while S6 holds the outputs at vcmo, so Cc starts each run at
  vcmo - cmref.

Mismatch of the replica branch, of the sinks and of the tail reaches the output common mode through
the controlled sources alone, because there is no sense pair. Over 30 extracted samples at tt
(ota_offset) its sigma is 2.8 mV in the sign-off run of Figures after extraction, against 12.9 mV with the
earlier differential difference CMFB.

| Port | Meaning |
|---|---|
| inp, inn | inputs, common mode vcmi |
| outp, outn | outputs |
| cmfb | gate of the controlled PMOS sources, driven by the integrator's CMFB capacitors |
| cmref | replica gate voltage, the CMFB's reference |
| ibias | 20 uA reference current, flowing in |
| iaux1, iaux2 | bias currents for the auxiliary OTAs, flowing out into their diodes |
| vdda, vssa | supply and ground |

## Devices

Every device of one table of the design file shares one finger size, so that mirror ratios are set
by finger counts (20 uA a finger in the NMOS mirror, 10 uA a finger in the PMOS sources). The finger
widths of the PMOS sources, PMOS cascodes and NMOS output cascodes are from the sizing loop
(doc/sizing.md), and the input pair's width was raised from 3 to 4.5 um with the tail for the
unity-gain frequency, which Cc's load on each output had cut to 114 MHz at tt and 125 C on the schematic. Currents
are from the operating point at ss and -40 C (run below).

| Device | Type | Finger W/L (um) | Fingers | Current (uA) |
|---|---|---|---|---|
| MIN1, MIN2 | nfet_01v8 | 4.5/0.35 | 4 each | 80.9 |
| MTAIL | nfet_01v8 | 6/1 | 8 | 162 |
| MP1, MP2 | pfet_01v8 | 7/0.5 | 4 each | 39.9 |
| MPC1, MPC2 | pfet_01v8 | 7/0.5 | 8 each | 80.6 |
| MPK1, MPK2 | pfet_01v8 | 5.5/0.5 | 6 each | 39.6 |
| MNK1, MNK2 | nfet_01v8 | 5/0.5 | 1 each | 39.6 |
| MNS1, MNS2 | nfet_01v8 | 6/1 | 2 each | 39.6 |
| MB1, MB1K | nfet_01v8 | 6/1, 5/0.5 | 1, 1 | 20.0 |
| MB2, MB2K | nfet_01v8 | 6/1, 5/0.5 | 1, 1 | 20.0 |
| MB3 | nfet_01v8 | 6/1 | 1 | 20.3 |
| MBD | nfet_01v8 | 1/3 | 1 | 10.9 |
| MPB1, MPB1K | pfet_01v8 | 7/0.5, 5.5/0.5 | 2, 3 | 20.0 |
| MPB3 | pfet_01v8 | 7/0.5 | 1 | 10.9 |
| MPBD | pfet_01v8 | 2/0.5 | 1 | 20.3 |
| MPA1, MPA2 | pfet_01v8 | 7/0.5 | 1 each | 11.4 |
| MCT1, MCT2 | nfet_01v8 | 6/1 | 1 each | 20.0 |
| MCK1, MCK2 | nfet_01v8 | 5/0.5 | 1 each | 20.0 |
| MCD | pfet_01v8 | 7/0.5 | 4 | 40.0 |
| MCDK | pfet_01v8 | 5.5/0.5 | 6 | 40.0 |
| MST | nfet_01v8 | 0.42/1 | 1 | off |

The input pair is a two-row common-centroid quad (A B over B A), with a dummy finger at each end of
each row. Every other differential pair of devices is drawn as the mirror image of its partner about
the cell's axis.

## Operating point

The margins below are VDS minus VDSAT of one finger, from the schematic, because device parameters
cannot be read in the renumbered extracted netlist. They were made by
`signoff sim signoff/sc_integrator.toml ota_op --schematic --corner ss --at temp=-40` and the same at
ff and 125 C. The balanced columns hold the outputs at vcmo by level-shifted unity feedback. The apart
columns hold outp at 1.35 V and outn at 0.85 V as ota_ac does.

| Node | ss, -40 C (V) | ff, 125 C (V) |
|---|---|---|
| tail | 0.349 | 0.448 |
| fp, fn | 1.621 | 1.575 |
| np, nn | 0.242 | 0.322 |
| vbp | 0.569 | 0.872 |
| vbpc | 0.369 | 0.615 |
| vbnc | 1.124 | 1.126 |
| cmref | 0.569 | 0.872 |
| cmfb | 0.568 | 0.871 |
| ibias | 0.787 | 0.692 |

| Device | Balanced, ss -40 C (mV) | Balanced, ff 125 C (mV) | Apart, ss -40 C (mV) | Apart, ff 125 C (mV) |
|---|---|---|---|---|
| MPK1 (outp) | 399 | 317 | 150 | 68 |
| MP1, MPC1 (outp) | 47, 46 | 55, 55 | 45, 44 | 52, 51 |
| MNK2 (outn) | 733 | 575 | 484 | 325 |
| MNS2 (outn) | 119 | 132 | 117 | 129 |
| MTAIL | 226 | 258 | | |
| MB1, MB1K | 158, 410 | 183, 160 | | |
| MB2, MB2K | 156, 193 | 186, 339 | | |
| MB3 | 246 | 425 | | |
| MPB1, MPB1K | 50, 928 | 57, 544 | | |
| MCT1, MCK1 | 156, 193 | 186, 339 | | |
| MCD, MCDK | 50, 928 | 57, 544 | | |

MCT1 and MCK1 sit exactly where MB2 and MB2K do, and MCD and MCDK where MPB1 and MPB1K do, because
each pair carries the same current a finger at the same cascode gate. cmfb sits within 0.6 mV of
cmref in both runs. At ss and 125 C MPK1 keeps 52 mV at 1.35 V, the least margin of the output
stacks, and each input finger gives 253.5 uS, so each input device gives 1014 uS. The supply current
is 373 to 375 uA with the reference.

## Testbench

ota_ac holds eleven copies of the cell, each with its own supply and reference. Figures that no row
reads are printed too (ugf_open_mhz, cmfb_pm_load_deg, cmfb_pm_sample_deg, the gain and common mode of
each swing sign).

| Figure | Copy |
|---|---|
| dc_gain_db, ugf_open_mhz, current_ua | open loop, inputs at vcmi through 1 GH and driven through 1 F, gain at 10 Hz |
| ugf_mhz, phase_margin_deg | differential unity-gain feedback, each output to the opposite input through a vcmo-to-vcmi shift, 600 fF on each output |
| cmfb_phase_margin_deg | the lower of two common-mode loops broken between the outputs and cmsp, cmsn: one with 600 fF and the inputs at vcmi, one with the sampling-phase network |
| p1_phase_margin_deg | differential loop in the sampling-phase network (150 fF of wiring, Cint of 576 fF to a floating input node with 100 fF), broken at the input gates |
| output_cm_error_mv | the unity-gain copy at its operating point |
| swing_gain_db | open-loop gain at 10 Hz with outp - outn held at 0.5 V and then -0.5 V by a source in series with 1 GH, the lower of the two |

The OTA's benches run no clock. Each copy of the cell sits in a wrapper that stands for the
integrator's CMFB in its time average: Cc as one cap_mim_m3_1 unit from each sense input (cmsp, cmsn)
to cmfb, and Cf's refresh as 86.8 kOhm (T/Cf for the 25 ns period and the 288 fF unit) from a source
at cmref plus the sensed common mode less vcmo. ota_hold is the p2 state, with Cc alone. ota_sample
is the p1 state, with Cf across Cc, and serves the copies with the sampling-phase network. The
resistor also gives cmfb its operating point. ota_offset, ota_op and ota_startup use ota_hold. The
wrapper's source and resistor are parts of the benches, never of a cell. The step bench on the
integrator runs the clocked CMFB itself, and its output common mode (window_output_common_mode)
is the check that the two agree in the integrator.

Every loop is broken at one point in each path and measured twice, with a series voltage source and
with a shunt current source, and the loop gain is (Tv Ti - 1)/(Tv + Ti + 2). The open-loop crossing
read 5 % above the closed-loop one, because in a loop the outputs also drive the input gates. The
swing copy leaves the common mode to the CMFB, so a loop that loses its grip shows there. A DC servo
on the inputs gave the same gains within 0.02 dB on the schematic, but stalled gmin stepping on the
extracted netlist at -40 C (both on the first design).

ota_startup ramps the supply from 0 to 1.8 V in 1 us with the cell in level-shifted unity feedback.
Its reference gives out within about 50 mV of the supply, so ibias can rise there as it would from a
real bias generator. startup_us is the last time at which the cell takes less than 98 % of the
reference or the output common mode is more than 20 mV from vcmo. The own row bias_startup holds it at
5 us or less. It does not compare with the operating point, because on the extracted netlist an
operating point found the state in which the bias never starts. ota_offset prints the output common
mode of each mismatch sample beside the offset, for the stretch row output_common_mode_sigma.

tests/test_benches.py runs the deck on a behavioural stand-in (tests/cases/fc_ota_toy.sp) with
input capacitance, a series output resistance and a cmfb port that moves its output current with
cmfb - cmref, and a stand-in for the MIM unit (tests/cases/mim_standin.sp). Its loop gains are
worked out in numpy, and in every case the closed-loop crossing lies more than 5 % from the open-loop
one. One case has gates so large that voltage injection alone would be more than 5 deg out. The swing gain and the common-mode error are compared
with hand values on a stand-in whose outp side conducts more or less with level. ota_startup runs on a
stand-in whose bias and outputs start at set times, either one the later, and whose bias in one case
never starts.

## Figures after extraction

Every figure below comes from the extracted netlist with wire resistance, in the sign-off run of
`CI=true bash .ci/run` on a clean clone of commit 7045172, pinned to two cores. The values are in
build/signoff/sc_integrator/spec/values.csv of that run.

| Corner | DC gain (dB) | UGF (MHz) | UGF open loop (MHz) | Phase margin (deg) | CMFB margin, 600 fF / sampling (deg) | p1 margin (deg) | CM error (mV) | Swing gain, up / down (dB) | Current (uA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 64.67 | 193.3 | 204.9 | 70.86 | 70.19 / 62.02 | 73.34 | 0.57 | 62.74 / 62.74 | 351.0 | 1.07 |
| tt, 27 C | 64.16 | 169.4 | 179.4 | 71.62 | 70.87 / 62.64 | 74.00 | 0.94 | 61.00 / 61.00 | 350.4 | 1.07 |
| tt, 125 C | 62.59 | 143.7 | 152.1 | 72.72 | 71.69 / 63.70 | 74.96 | 1.48 | 55.89 / 55.89 | 349.9 | 1.08 |
| ss, -40 C | 65.44 | 184.7 | 195.3 | 71.31 | 69.42 / 61.07 | 74.41 | 0.90 | 63.33 / 63.33 | 350.0 | 1.07 |
| ss, 27 C | 64.81 | 161.5 | 170.6 | 72.05 | 70.13 / 61.72 | 75.02 | 1.29 | 61.27 / 61.27 | 349.5 | 1.09 |
| ss, 125 C | 63.10 | 136.9 | 144.5 | 73.10 | 70.99 / 62.84 | 75.90 | 1.87 | 55.43 / 55.42 | 349.1 | 1.10 |
| ff, -40 C | 63.88 | 201.9 | 214.6 | 70.46 | 70.97 / 63.08 | 72.23 | 0.25 | 62.10 / 62.10 | 352.0 | 1.06 |
| ff, 27 C | 63.47 | 177.3 | 188.3 | 71.24 | 71.62 / 63.68 | 72.93 | 0.61 | 60.65 / 60.65 | 351.3 | 1.06 |
| ff, 125 C | 62.05 | 150.6 | 159.8 | 72.39 | 72.39 / 64.68 | 73.97 | 1.12 | 56.20 / 56.20 | 350.8 | 1.06 |

With the outputs held apart the common mode stayed within 1.9 mV of vcmo at every point.

| Row | Limit | Worst | Where |
|---|---|---|---|
| dc_gain | at least 55 dB | 62.05 dB | ff, 125 C |
| unity_gain_frequency | at least 120 MHz | 136.9 MHz | ss, 125 C |
| phase_margin | at least 60 deg | 70.46 deg | ff, -40 C |
| cmfb_phase_margin | at least 45 deg | 61.07 deg | ss, -40 C |
| output_common_mode_error | at most 20 mV | 1.87 mV | ss, 125 C |
| swing_gain | at least 50 dB | 55.42 dB | ss, 125 C |
| main_ota_current | at most 440 uA | 352.0 uA | ff, -40 C |
| p1_phase_margin | at least 45 deg | 72.23 deg | ff, -40 C |
| bias_startup | at most 5 us | 1.10 us | ss, 125 C |
| output_common_mode_mismatch | at most 15 mV | 9.07 mV | tt, 30 samples |
| offset_sigma (stretch) | measured | 3.25 mV | tt, 30 samples |
| output_common_mode_sigma (stretch) | measured | 2.81 mV | tt, 30 samples |

The current is that of the vdda pin with both bias outputs loaded by 0.7 V, without the reference.
The common-mode margin is set by the sampling-phase loop, where Cf lies in parallel with Cc. The
integrator's own load is about 750 fF a side, so its unity-gain frequency there is about a fifth
lower than in ota_ac.

## Layout

The cell is 26.34 by 103.78 um (2734 um2). Six rows are stacked from the bottom: the NMOS bias
mirror with MST, the NMOS sinks, tails and cascodes with MCT and MCK at the ends, the input pair, the
PMOS cascodes with MCDK, the PMOS sources, and the PMOS bias with MCD between two dummies. Each row
sits in its own guard ring, which is its only body tie, and the n-wells of neighbouring PMOS rows are
merged. Every terminal rises on met3 to a met2 track in the channel above its row, and nets that span
rows join through met3 columns. The CMFB capacitors and their switches are not in this cell; they
are drawn in sc_integrator.

A supply bus rises at a stub every fourth free slot along its length, and each supply gets a column
at both ends of its stubs as well as in the middle. With one stub and one column, the NMOS sinks sat
6.5 mV above the reference and the output common mode was 25.6 mV from vcmo at ss and 125 C.

## Planted faults

The figures are from the sign-off run of Figures after extraction.

| Fault | Patch | Caught by | Figure with the fault |
|---|---|---|---|
| half_input_pair | halves the input-pair finger width that the generator reads | unity_gain_frequency | 108.8 MHz at ss, 125 C and 115.5 MHz at tt, 125 C |
| wide_cmfb_load | doubles the width of MCD, the replica diode that sets cmref | output_common_mode_error | 41.9 to 60.4 mV at the nine points |
| no_startup | leaves MST out of the layout and netlist | bias_startup | 9.4 to 10 us at -40 and 27 C (1.4 to 1.7 us at 125 C) |
| long_cascode_bias | doubles the vbnc diode length that the generator reads | not caught | swing_gain 54.75 dB at ss, 125 C (55.42 clean) |

wide_cmfb_load still tests the CMFB's load ratio. With MCD twice as wide, cmref no longer equals the
gate voltage that the controlled sources need for the tail and sink currents, and the loop still
holds cmfb at cmref, so the output common mode moves. long_cascode_bias raises vbnc, and with the
outputs held at 0.85 and 1.35 V the swing gain falls by only 0.67 dB at ss and 125 C, so no row
catches it. The patch is a [[fault]] entry, and its miss is listed in signoff/pending.
