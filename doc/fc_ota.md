# Main OTA (fc_ota)

The main OTA is a single-stage fully differential folded cascode with an NMOS input pair and a
continuous-time common-mode feedback loop. It is drawn by `motcap build` from designs/fc_ota.toml, and
its schematic netlist is written from the same file, one instance a finger, with the drawn junctions.

## Topology

We chose an NMOS input pair. Its drains fold into PMOS current sources at about 1.5 V, so the pair
has more than 0.9 V of drain headroom at every corner, and an NMOS pair gives the 615 uS that the
integrator needs from far less gate area than a PMOS one. The price is the input common mode. At ss
and -40 C the pair needs about 0.81 V of VGS, so vcmi is 1.2 V, which leaves the tail 0.21 V above
its saturation voltage there. vcmi is set by the integrator's bottom-plate switches and is given once
in benches/common.sp, with vcmo (1.1 V) and the 20 uA reference, for every bench.

- Input pair MIN1 and MIN2 on the tail MTAIL. MIN1 (gate inp) drains into the fold node of outn.
- PMOS sources MP1 and MP2 on the fixed bias vbp, and MPC1 and MPC2 on the CMFB control vcmfb, which
  carries about a fifth of each fold node's current.
- PMOS cascodes MPK1 and MPK2 (gate vbpc), NMOS cascodes MNK1 and MNK2 (gate vbnc), NMOS sinks MNS1
  and MNS2 on the reference gate.
- The CMFB is a differential difference amplifier. MC1 and MC3 sense cmsp and cmsn, MC2 and MC4 see
  vcmo, and the sum of the vcmo-side currents flows in the PMOS diode MCD, whose gate is vcmfb. When
  the output common mode rises, MCD carries less current, vcmfb rises, and MPC1 and MPC2 give less.
  MCX loads the sense side so that both sides sit at the same drain voltage. The outputs see only
  gates, so the CMFB costs no gain.
- The 20 uA reference flows into ibias, a low-voltage cascode reference (MB1 under MB1K) whose gate
  node is ibias itself. MBD sets vbnc, the PMOS reference MPB1 under MPB1K sets vbp, and MPBD sets vbpc.
- MPA1 and MPA2 mirror vbp and source about 11 uA each from iaux1 and iaux2 into the diodes of the two
  auxiliary OTAs. The auxiliary OTAs take their bias only from here, so the main OTA receives the
  whole reference and is measured at the bias that it has in the integrator.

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
| MP1, MP2 | pfet_01v8 | 6/0.5 | 8 each | 79.9 |
| MPC1, MPC2 | pfet_01v8 | 6/0.5 | 2 each | 20.3 |
| MPK1, MPK2 | pfet_01v8 | 6/0.5 | 2 each | 39.7 |
| MNK1, MNK2 | nfet_01v8 | 6/0.5 | 1 each | 39.7 |
| MNS1, MNS2 | nfet_01v8 | 6/1 | 2 each | 39.7 |
| MB1, MB1K | nfet_01v8 | 6/1, 6/0.5 | 1, 1 | 20.0 |
| MB2, MB2K | nfet_01v8 | 6/1, 6/0.5 | 1, 1 | 20.0 |
| MB3 | nfet_01v8 | 6/1 | 1 | 19.6 |
| MBD | nfet_01v8 | 1/3 | 1 | 10.7 |
| MPB1, MPB1K | pfet_01v8 | 6/0.5 | 2, 1 | 20.0 |
| MPB3 | pfet_01v8 | 6/0.5 | 1 | 10.7 |
| MPBD | pfet_01v8 | 2/1 | 1 | 19.6 |
| MPA1, MPA2 | pfet_01v8 | 6/0.5 | 1 each | 11.1 |
| MC1 to MC4 | nfet_01v8 | 2/0.5 | 2 each | 9.7 to 10.2 |
| MCT1, MCT2 | nfet_01v8 | 6/1 | 1 each | 19.9 |
| MCD, MCX | pfet_01v8 | 5.2/0.5 | 2 each | 20.4, 19.4 |

The input pair is a two-row common-centroid quad (A B over B A), with a dummy finger at each end of
each row. Every other differential pair of devices is drawn as the mirror image of its partner about
the cell's axis.

## Operating point

With the outputs held at vcmo by level-shifted unity feedback, the schematic gives the margins below
(VDS minus VDSAT, one finger of each device). They were made by
`signoff sim signoff/sc_integrator.toml ota_op --schematic --corner ss,ff --at temp=-40,125`, which
reads device parameters and therefore runs on the schematic only.

| Node | ss, -40 C (V) | ff, 125 C (V) |
|---|---|---|
| tail | 0.332 | 0.434 |
| fp, fn | 1.564 | 1.485 |
| np, nn | 0.253 | 0.331 |
| outp, outn | 1.097 | 1.104 |
| vbp | 0.561 | 0.861 |
| vbpc | 0.212 | 0.385 |
| vbnc | 1.118 | 1.117 |
| ibias | 0.786 | 0.692 |

| Device | Margin at ss, -40 C (mV) | Margin at ff, 125 C (mV) |
|---|---|---|
| MIN1 | 1140 | 907 |
| MTAIL | 209 | 244 |
| MP1 | 95 | 136 |
| MPC1 | 94 | 135 |
| MPK1 | 275 | 138 |
| MNK1 | 731 | 586 |
| MNS1 | 130 | 141 |
| MB1, MB1K | 166, 409 | 188, 166 |
| MB2, MB2K | 163, 184 | 190, 335 |
| MB3 | 88 | 195 |
| MBD | 725 | 578 |
| MPB1, MPB1K | 99, 810 | 139, 380 |
| MPB3 | 539 | 503 |
| MPBD | 1149 | 866 |
| MPA1 | 957 | 918 |
| MC1, MC2 | 210, 205 | 342, 350 |
| MCT1 | 146 | 188 |
| MCD, MCX | 1093, 1092 | 755, 757 |

At ss and 125 C each input finger gives 181.8 uS, so the pair gives 727 uS against the 615 uS
that the plan's budget asks for (`--corner ss --at temp=125`, same bench).

The tightest device is MB3 at ss and -40 C, which sinks the vbpc diode current at 88 mV above
saturation. The PMOS sources follow at 94 mV, because vbpc holds the fold nodes about 0.24 V below
the supply there. The supply current is 332.7 uA with the reference at both points.

## Figures after extraction

Every figure below comes from the extracted netlist (Magic, wiring capacitance only, 388.6 fF in all)
in `signoff run signoff/sc_integrator.toml`, as `make signoff` runs it on this design file; the values
are in build/signoff/sc_integrator/spec/values.csv. ota_ac loads each output with 600 fF and holds
the inputs at vcmi. The common-mode margin is the lower of two loops broken at cmsp and cmsn, one with
the 600 fF loads and one with the sampling-phase network (150 fF on each output, and Cint of 576 fF to
a floating input node with 100 fF). In every run the sampling-phase loop was the lower, by 8.9 to 9.6 deg.
The p1 margin is the differential loop in that same network.

| Corner | DC gain (dB) | UGF (MHz) | Phase margin (deg) | CMFB margin (deg) | p1 margin (deg) | Current (uA) |
|---|---|---|---|---|---|---|
| tt, -40 C | 64.73 | 222.7 | 70.68 | 66.73 | 66.73 | 313.8 |
| tt, 27 C | 63.30 | 194.0 | 71.22 | 67.02 | 67.32 | 312.8 |
| tt, 125 C | 59.73 | 164.8 | 72.03 | 67.76 | 68.33 | 311.8 |
| ss, -40 C | 64.84 | 218.1 | 70.40 | 66.68 | 66.27 | 312.8 |
| ss, 27 C | 63.34 | 189.8 | 70.93 | 66.99 | 66.85 | 311.8 |
| ss, 125 C | 59.56 | 161.3 | 71.72 | 67.77 | 67.84 | 310.9 |
| ff, -40 C | 64.61 | 227.4 | 71.03 | 66.89 | 67.28 | 314.9 |
| ff, 27 C | 63.26 | 198.2 | 71.58 | 67.15 | 67.88 | 313.8 |
| ff, 125 C | 59.87 | 168.4 | 72.40 | 67.85 | 68.92 | 312.7 |

| Row | Limit | Worst | Where |
|---|---|---|---|
| dc_gain | at least 55 dB | 59.56 dB | ss, 125 C |
| unity_gain_frequency | at least 120 MHz | 161.3 MHz | ss, 125 C |
| phase_margin | at least 60 deg | 70.4 deg | ss, -40 C |
| cmfb_phase_margin | at least 45 deg | 66.7 deg | ss, -40 C |
| main_ota_current | at most 440 uA | 314.9 uA | ff, -40 C |
| p1_phase_margin | at least 45 deg | 66.3 deg | ss, -40 C |
| offset_sigma (stretch) | measured | 4.20 mV | tt, 30 samples |

The current is that of the vdda pin with both bias outputs loaded by 0.7 V, without the reference.
The integrator's own load is about 750 fF a side, so its unity-gain frequency there is about a fifth
lower than in ota_ac.

## Layout

The cell is 26.3 by 101.3 um (2664 um2). Six rows are stacked from the bottom: the NMOS bias mirror,
the NMOS sinks, tail and cascodes, the input pair between the two CMFB pairs, the PMOS cascodes, the
PMOS sources, and the PMOS bias with the CMFB loads. Each row sits in its own guard ring, which is its
only body tie, and the n-wells of neighbouring PMOS rows are merged. Every terminal rises on met3 to a
met2 track in the channel above its row, and nets that span rows join through met3 columns.

## Planted fault

half_input_pair halves the input-pair finger width that the generator reads. It is not caught by the
unity-gain frequency row: the halved pair still gives 121.8 MHz at ss and 125 C, against 120 MHz,
because the pair runs near weak inversion, where gm falls much less than the width. The fault stays
in the configuration, and its miss is listed in signoff/pending. The design is not made slower to
catch it.
