# Main OTA (fc_ota)

The main OTA is a single-stage fully differential folded cascode with an NMOS input pair and a
continuous-time common-mode feedback loop. It is drawn by `motcap build` from designs/fc_ota.toml, and
its schematic netlist is written from the same file, one instance a finger, with the drawn junctions.

## Topology

We chose an NMOS input pair. Its drains fold into PMOS current sources at about 1.56 to 1.63 V, so the
pair has more than 0.9 V of drain headroom at every corner, and an NMOS pair gives the 615 uS that the
integrator needs from far less gate area than a PMOS one. The price is the input common mode. At ss
and -40 C the pair needs about 0.81 V of VGS, so vcmi is 1.2 V, which leaves the tail 0.21 V above
its saturation voltage there. vcmi is set by the integrator's bottom-plate switches and is given once
in benches/common.sp, with vcmo (1.1 V) and the 20 uA reference, for every bench.

- Input pair MIN1 and MIN2 on the tail MTAIL. MIN1 (gate inp) drains into the fold node of outn.
- Each fold node is fed by a fixed PMOS source (MP1, MP2 on vbp, 40 uA) and a controlled one (MPC1,
  MPC2 on vcmfb, 60 uA), so the CMFB sets 60 % of the current in each side.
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
sources run at 10 uA a finger of 8/0.5 um with 47 to 80 mV of margin, and six cascode fingers take
40 uA at under 7 uA a finger. The short vbpc diode (2/0.5 um) puts the fold nodes high enough that
MPK1 keeps 51 mV at 1.35 V at ss and 125 C. At 0.85 V the NMOS side has far more room.

### Common-mode feedback

The CMFB is a differential difference amplifier whose two pairs stay linear with the outputs
0.25 V either side of vcmo. A plain pair steers fully well before that, and the common-mode loop then
loses its gain. When cold, the common mode wandered by 85 to 110 mV with the outputs held apart. When
hot, the loop kept enough gain to make the differential gain follow the weaker output.

- MC1 (gate cmsp) and MC3 (gate cmsn) drain into cmx, and MC2 and MC4 (gate vcmo) into vcmfb.
  They are nfet_01v8_lvt, because a sense gate at 0.85 V leaves a standard device's source too little
  room for its tail at ss and -40 C.
- Each sense device sits on its own 20 uA tail (MCT1 to MCT4), and the two sources of each pair are
  joined by two triode devices in parallel. MCR1 and MCR2 are gated by vdda, and MCS1 and MCS2 by
  the sensed output of their pair. The vdda-gated device loses conductance as its sources rise with
  a high output, and the output-gated one makes up part of it. With the sense inputs 0.5 V apart
  the CMFB keeps 69 % of its transconductance at ff and -40 C, 76 % at tt and sf and -40 C, and
  all of it at ss and 125 C.
- The vcmo-side currents flow in the PMOS diode MCD, cascoded by MCDK on vbpc so that MCD sits at the
  same drain voltage as the controlled sources that mirror it. MPC1 and MPC2 have 1.5 times its
  width. When the output common mode rises, MCD carries less current, vcmfb rises, and MPC1 and MPC2
  give less.
- MCX, a pfet_01v8_lvt diode, loads the sense side, so that the sense drains stay above 1 V with a
  sense gate at 1.35 V.

Wire resistance sets the accuracy that the CMFB needs. In the first layout the sinks sat 6.5 mV above
their reference and the supply current fell by 14 uA, and the controlled sources then had to make up a
few uA. The CMFB now sets 60 % of each side's current, against 20 % in the first design, and the
supply routing has more stubs and columns (see Layout).

| Port | Meaning |
|---|---|
| inp, inn | inputs, common mode vcmi |
| outp, outn | outputs |
| cmsp, cmsn | CMFB sense inputs, tied to outp and outn in use |
| vcmo | output common-mode reference, 1.1 V |
| ibias | 20 uA reference current, flowing in |
| iaux1, iaux2 | bias currents for the auxiliary OTAs, flowing out into their diodes |
| vdda, vssa | supply and ground |

## Devices

Every device of one table of the design file shares one finger size, so that mirror ratios are set
by finger counts (20 uA a finger in the NMOS mirror, 10 uA a finger in the PMOS sources). Currents are
from the operating point at ss and -40 C (run below).

| Device | Type | Finger W/L (um) | Fingers | Current (uA) |
|---|---|---|---|---|
| MIN1, MIN2 | nfet_01v8 | 3/0.35 | 4 each | 60.4 |
| MTAIL | nfet_01v8 | 6/1 | 6 | 121 |
| MP1, MP2 | pfet_01v8 | 8/0.5 | 4 each | 39.9 |
| MPC1, MPC2 | pfet_01v8 | 8/0.5 | 6 each | 60.2 |
| MPK1, MPK2 | pfet_01v8 | 6/0.5 | 6 each | 39.7 |
| MNK1, MNK2 | nfet_01v8 | 6/0.5 | 1 each | 39.7 |
| MNS1, MNS2 | nfet_01v8 | 6/1 | 2 each | 39.7 |
| MB1, MB1K | nfet_01v8 | 6/1, 6/0.5 | 1, 1 | 20.0 |
| MB2, MB2K | nfet_01v8 | 6/1, 6/0.5 | 1, 1 | 20.0 |
| MB3 | nfet_01v8 | 6/1 | 1 | 20.2 |
| MBD | nfet_01v8 | 1/3 | 1 | 10.9 |
| MPB1, MPB1K | pfet_01v8 | 8/0.5, 6/0.5 | 2, 3 | 20.0 |
| MPB3 | pfet_01v8 | 8/0.5 | 1 | 10.9 |
| MPBD | pfet_01v8 | 2/0.5 | 1 | 20.2 |
| MPA1, MPA2 | pfet_01v8 | 8/0.5 | 1 each | 11.4 |
| MC1 to MC4 | nfet_01v8_lvt | 8/0.5 | 2 each | 20.1 to 20.6 |
| MCT1 to MCT4 | nfet_01v8 | 6/1 | 1 each | 20.4 |
| MCR1, MCR2, MCS1, MCS2 | nfet_01v8_lvt | 0.42/1 | 1 each | triode |
| MCD | pfet_01v8 | 8/0.5 | 4 | 40.2 |
| MCDK | pfet_01v8 | 6/0.5 | 6 | 40.2 |
| MCX | pfet_01v8_lvt | 8/0.5 | 4 | 41.3 |
| MST | nfet_01v8 | 0.42/1 | 1 | off |

The figures of this note are of these hand sizes. The sizing loop has since set the finger widths
of MP, MPC, MPA, MPB1, MPB3, MCD and MCX to 7 um, of MPK, MPB1K and MCDK to 5.5 um, and of MNK,
MB1K and MB2K to 5 um. The signoff run of that design is in doc/sizing.md.

The input pair is a two-row common-centroid quad (A B over B A), with a dummy finger at each end of
each row. Every other differential pair of devices is drawn as the mirror image of its partner about
the cell's axis.

## Operating point

The margins below are VDS minus VDSAT of one finger, from the schematic, because device parameters
cannot be read in the renumbered extracted netlist. They were made by
`signoff sim signoff/sc_integrator.toml ota_op --schematic --corner ss,ff --at temp=-40,125`.
The balanced columns hold the outputs at vcmo by level-shifted unity feedback. The apart columns hold
outp at 1.35 V and outn at 0.85 V as ota_ac does.

| Node | ss, -40 C (V) | ff, 125 C (V) |
|---|---|---|
| tail | 0.332 | 0.431 |
| fp, fn | 1.618 | 1.570 |
| np, nn | 0.257 | 0.338 |
| vbp | 0.578 | 0.884 |
| vbpc | 0.370 | 0.616 |
| vbnc | 1.123 | 1.125 |
| vcmfb | 0.578 | 0.884 |
| cmx | 1.055 | 1.487 |
| ibias | 0.786 | 0.692 |

| Device | Balanced, ss -40 C (mV) | Balanced, ff 125 C (mV) | Apart, ss -40 C (mV) | Apart, ff 125 C (mV) |
|---|---|---|---|---|
| MPK1 (outp) | 404 | 318 | 154 | 70 |
| MP1, MPC1 (outp) | 58, 58 | 69, 69 | 56, 55 | 65, 65 |
| MNK2 (outn) | 726 | 574 | 477 | 325 |
| MNS2 (outn) | 134 | 148 | 132 | 145 |
| MTAIL | 209 | 241 | | |
| MB1, MB1K | 169, 405 | 195, 159 | | |
| MB2, MB2K | 167, 198 | 197, 351 | | |
| MB3 | 247 | 426 | | |
| MPB1, MPB1K | 61, 920 | 70, 532 | | |
| MC1, MC2 | 573, 96 | 838, 236 | 364, 73 | 627, 220 |
| MC3, MC4 | | | 764, 105 | 1038, 245 |
| MCT1, MCT2 | 296, 293 | 358, 353 | | |
| MCD, MCDK, MCX | 60, 920, 638 | 70, 532, 96 | | |

At ss and 125 C, MPK1 keeps 51 mV at 1.35 V, the least margin of the output stacks. The PMOS sources
are the tightest devices, at 47 to 80 mV, because they give their headroom to the cascodes, and the
vcmo-side sense devices MC2 and MC4 come next when cold (52 to 105 mV at -40 C). At ss and 125 C each
input finger gives 181.9 uS, so the pair gives 727 uS against the 615 uS that the budget asks for. The supply current is 373 to 378 uA with the reference.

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
input and sense capacitance and a series output resistance. Its loop gains are worked out in numpy,
and the closed-loop crossing lies 8 to 21 % below the open-loop one. One case has gates so large that
voltage injection alone would be 9 deg out. The swing gain and the common-mode error are compared
with hand values on a stand-in whose outp side conducts more or less with level. ota_startup runs on a
stand-in whose bias and outputs start at set times, either one the later, and whose bias in one case
never starts.

## Figures after extraction

Every figure below comes from the extracted netlist with wire resistance (Magic, 612.7 fF and 3716
resistors of wiring) in `signoff run signoff/sc_integrator.toml -j 6` on this design file. The values
are in build/signoff/sc_integrator/spec/values.csv.

| Corner | DC gain (dB) | UGF (MHz) | UGF open loop (MHz) | Phase margin (deg) | CMFB margin, 600 fF / sampling (deg) | p1 margin (deg) | CM error (mV) | Swing gain, up / down (dB) | Current (uA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 65.01 | 199.4 | 210.9 | 70.15 | 71.97 / 57.65 | 57.76 | 0.95 | 63.02 / 63.01 | 351.6 | 0.93 |
| tt, 27 C | 64.43 | 174.6 | 184.4 | 70.81 | 75.05 / 63.20 | 58.67 | 1.92 | 61.19 / 61.17 | 350.9 | 0.89 |
| tt, 125 C | 62.76 | 149.0 | 157.2 | 71.73 | 78.08 / 69.01 | 59.99 | 6.00 | 55.71 / 55.67 | 350.3 | 0.83 |
| ss, -40 C | 65.61 | 196.7 | 207.9 | 70.02 | 73.74 / 60.99 | 57.56 | 0.96 | 63.47 / 63.47 | 350.4 | 0.92 |
| ss, 27 C | 64.92 | 171.9 | 181.4 | 70.68 | 76.53 / 66.21 | 58.47 | 3.90 | 61.26 / 61.24 | 349.8 | 0.89 |
| ss, 125 C | 63.11 | 146.6 | 154.6 | 71.58 | 79.25 / 71.69 | 59.77 | 8.21 | 54.87 / 54.83 | 349.2 | 0.83 |
| ff, -40 C | 64.41 | 202.1 | 213.8 | 70.31 | 70.30 / 54.66 | 58.00 | 2.68 | 62.51 / 62.51 | 352.9 | 0.93 |
| ff, 27 C | 63.93 | 177.2 | 187.4 | 70.97 | 73.67 / 60.47 | 58.91 | 0.17 | 61.01 / 61.00 | 352.0 | 0.90 |
| ff, 125 C | 62.41 | 151.3 | 159.8 | 71.92 | 76.98 / 66.60 | 60.27 | 4.12 | 56.31 / 56.28 | 351.3 | 0.84 |

With the outputs held apart the common mode stayed within 7.5 mV of vcmo at every point.

| Row | Limit | Worst | Where |
|---|---|---|---|
| dc_gain | at least 55 dB | 62.41 dB | ff, 125 C |
| unity_gain_frequency | at least 120 MHz | 146.6 MHz | ss, 125 C |
| phase_margin | at least 60 deg | 70.02 deg | ss, -40 C |
| cmfb_phase_margin | at least 45 deg | 54.66 deg | ff, -40 C |
| output_common_mode_error | at most 20 mV | 8.21 mV | ss, 125 C |
| swing_gain | at least 50 dB | 54.83 dB | ss, 125 C |
| main_ota_current | at most 440 uA | 352.9 uA | ff, -40 C |
| p1_phase_margin | at least 45 deg | 57.56 deg | ss, -40 C |
| bias_startup | at most 5 us | 0.93 us | ff, -40 C |
| offset_sigma (stretch) | measured | 3.18 mV | tt, 30 samples |
| output_common_mode_sigma (stretch) | measured | 14.16 mV | tt, 30 samples |

The current is that of the vdda pin with both bias outputs loaded by 0.7 V, without the reference.
The common-mode margin is set by the sampling-phase loop, which is faster than the 600 fF one, and is
least when fast and cold. The integrator's own load is about 750 fF a side, so its unity-gain
frequency there is about a fifth lower than in ota_ac.

Mismatch moves the output common mode further than the corners do. Over the 30 samples its sigma is
14.2 mV, so some samples leave the 20 mV that the specification holds at the corners. 1 uA into each
output moves the common mode by 5 to 10 mV, and more common-mode loop gain at this current needs a
change of the CMFB, which is still open in the design review table.

## Layout

The cell is 40.3 by 108.8 um (4384 um2). Six rows are stacked from the bottom: the NMOS bias mirror
with MST,
the NMOS sinks, tails and cascodes, the input pair between the two CMFB pairs and their degeneration
devices, the PMOS cascodes with MCDK, the PMOS sources, and the PMOS bias with the CMFB loads. Each row
sits in its own guard ring, which is its only body tie, and the n-wells of neighbouring PMOS rows are
merged. Every terminal rises on met3 to a met2 track in the channel above its row, and nets that span
rows join through met3 columns.

A supply bus rises at a stub every fourth free slot along its length, and each supply gets a column
at both ends of its stubs as well as in the middle. With one stub and one column, the NMOS sinks sat
6.5 mV above the reference and the output common mode was 25.6 mV from vcmo at ss and 125 C.

## Planted faults

| Fault | Patch | Caught by | Figure with the fault |
|---|---|---|---|
| half_input_pair | halves the input-pair finger width that the generator reads | unity_gain_frequency | 112.7 MHz at ss, 125 C |
| wide_cmfb_load | doubles the CMFB load width that the generator reads | output_common_mode_error | 232 to 330 mV at the eight points with figures |
| no_startup | leaves MST out of the layout and netlist | bias_startup | 7.2 to 10 us at -40 C |
| long_cascode_bias | doubles the vbnc diode length that the generator reads | not caught | swing_gain 54.6 dB at ss, 125 C (54.8 clean) |

With wide_cmfb_load the common-mode loops at ss and 125 C no longer reach unity gain, so that run
gives no figures. long_cascode_bias raises vbnc, and MB1K goes 110 mV into triode at ss and 125 C,
but with outn at 0.85 V MNK2 keeps 18 mV of margin and the swing gain moves by only 0.2 dB. The patch
is kept in tests/faults. It is not a [[fault]] entry, because its miss needs a pending row that the
locked list does not have, and the miss is listed in signoff/pending.
