# Integrator switches

The integrator uses two kinds of switch. Nodes that stay below 0.6 V get a single nfet_01v8. Nodes from 0.6 V up, which in the integrator sit between about 0.85 and 1.35 V, get a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, because a gate of standard devices does not conduct near mid-rail at ss and -40 C. Every switch is sized at the worst voltage of its range so that its time constant with its capacitor stays under 0.2 ns at ss and -40 C.

## Drawing

`motcap.primitives.switch` draws both kinds with the mosfet primitive.

- `switch()` is one pass device of several fingers between two nodes. The fingers alternate their ends, and a dummy finger at each end of the row takes the net beside it, with its gate on the body so that it stays off. With `dummies=False` the dummies are left out; the integrator does so, because each dummy adds a diffusion and a gate overlap to the node beside it.
- `transmission_gate()` returns the NMOS part (gate clk, body vssa) and the PMOS part (gate clkb, body vdda) as two Drawn objects. The NMOS part goes in a p-tap row and the PMOS part in an n-tap row, and the router joins their a and b.

With an even finger count both ends of a row are on a, so a carries both end diffusions and both dummies. The capacitance below is that of a, the heavier side. The integrator should put a on the node that tolerates more capacitance.

Sizes, finger counts and the channel type of each part are checked before drawing, and a bad value raises SizeError. The kit has no pfet_01v8_lvt model under 0.35 um of length, and that is the floor for the PMOS part.

## Sizes

| Switch | Devices | Finger W/L (um) | Fingers | Total W (um) |
|---|---|---|---|---|
| Transmission gate, 288 fF nodes | nfet_01v8_lvt / pfet_01v8_lvt | 4/0.15 and 4/0.35 | 4 and 8 | 16 and 32 |
| Transmission gate, 576 and 600 fF nodes | nfet_01v8_lvt / pfet_01v8_lvt | 4/0.15 and 4/0.35 | 8 and 16 | 32 and 64 |
| NMOS switch, nodes below 0.6 V | nfet_01v8 | 2/0.15 | 6 | 12 |

The NMOS switch is sized at ss and 125 C, not at -40 C, because the hot corner is worse below 0.6 V. With four fingers (8 um) it gave 218 ps with 600 fF at ss and 125 C on the extracted netlist, and with six it gives 150 ps.

## Test cell

The cell switch_tg (designs/switch_tg.toml) holds one 16/32 um gate and one NMOS switch in two ringed rows, 10.29 x 18.62 um. It passes `signoff run signoff/sc_integrator.toml --only drc` and `--only lvs` (24 devices and 8 ports match). A copy with the 32/64 um gate also passed both.

| Port | Meaning |
|---|---|
| a, b | transmission gate terminals |
| c, d | NMOS switch terminals |
| clk | NMOS gates, asserted high |
| clkb | PMOS gates, asserted low |
| vdda, vssa | supply and ground, also the bodies |

## Method

The testbench benches/switch_ron.sp sweeps the node voltage from 0 to 1.8 V in 50 mV steps with clk at 1.8 V and clkb at 0 V. At each point both terminals of a switch sit at the node voltage except for 1 mV across the switch, and the on-resistance is 1 mV over the current. The capacitance is taken from a 1 MHz AC drive on a (or c) with the other terminal held. The bench prints the worst on-resistance over 0 to 0.6 V, 0.6 to 1.3 V and 1.3 to 1.8 V, and the largest time constant over the switch's range with 288, 576 and 600 fF. Each time constant uses the on-resistance and the switch's own capacitance at the same point, added to the capacitor. A switch that passes no current at any point voids the run. One run takes about 1 s on the schematic netlist and 2.3 s on the extracted one.

## Results

Worst figures of the cell as built, on the extracted netlist. The transmission gate is judged over 0.6 to 1.3 V and the NMOS switch over 0 to 0.6 V.

| Switch | Corner | Worst Ron (ohm) | Own C (fF) | Tau, 288 fF (ns) | Tau, 576 fF (ns) | Tau, 600 fF (ns) |
|---|---|---|---|---|---|---|
| Gate 16/32 | ss, -40 C | 440 | 82 | 0.163 | 0.290 | 0.301 |
| Gate 16/32 | tt, 27 C | 305 | 83 | 0.113 | 0.201 | 0.208 |
| NMOS 12/0.15 | ss, -40 C | 185 | 16 | 0.056 | 0.110 | 0.114 |
| NMOS 12/0.15 | tt, 27 C | 182 | 16 | 0.055 | 0.107 | 0.112 |

Commands: `signoff sim signoff/sc_integrator.toml switch_ron --corner ss --at temp=-40` and `--corner tt`.

The 16/32 um gate therefore holds 0.2 ns only on a single 288 fF unit. With twice the fingers the gate reaches 0.176 ns with 600 fF at ss and -40 C. Its own capacitance grows with it, which is why the doubling gives less than half the time constant.

| Switch | Corner | Worst Ron (ohm) | Own C (fF) | Tau, 288 fF (ns) | Tau, 576 fF (ns) | Tau, 600 fF (ns) |
|---|---|---|---|---|---|---|
| Gate 32/64 | ss, -40 C | 236 | 143 | 0.102 | 0.170 | 0.176 |
| Gate 32/64 | tt, 27 C | 170 | 142 | 0.073 | 0.122 | 0.126 |
| Gate 32/64 | ss, 125 C | 197 | 149 | 0.086 | 0.143 | 0.148 |

These come from a copy of the design file with gate_nmos.fingers = 8 and gate_pmos.fingers = 16, built with `motcap build switch_tg --designs COPY` and run with the same commands.

### Against node voltage

On-resistance and capacitance of the cell as built, from the sweep that switch_ron prints, on the extracted netlist.

| Node (V) | Gate Ron ss -40 C (ohm) | Gate Ron tt 27 C (ohm) | Gate C ss (fF) | Gate C tt (fF) | NMOS Ron ss -40 C (ohm) | NMOS Ron tt 27 C (ohm) | NMOS C ss (fF) | NMOS C tt (fF) |
|---|---|---|---|---|---|---|---|---|
| 0.00 | 78 | 84 | 42 | 42 | 98 | 106 | 16.1 | 15.8 |
| 0.30 | 87 | 93 | 42 | 42 | 118 | 125 | 15.5 | 15.1 |
| 0.60 | 112 | 113 | 44 | 64 | 185 | 182 | 16.1 | 15.4 |
| 0.70 | 132 | 122 | 48 | 75 | 268 | 234 | 16.8 | 15.8 |
| 0.80 | 171 | 137 | 61 | 80 | 573 | 364 | 17.6 | 16.3 |
| 0.85 | 204 | 149 | 69 | 81 | 1132 | 521 | 17.8 | 16.5 |
| 0.90 | 259 | 167 | 75 | 82 | 2923 | 869 | 17.7 | 16.7 |
| 0.95 | 347 | 194 | 80 | 82 | 9859 | 1773 | 17.3 | 16.6 |
| 1.00 | 432 | 232 | 82 | 83 | 44207 | 4551 | 16.6 | 16.4 |
| 1.05 | 440 | 274 | 82 | 83 | 2.6e5 | 14495 | 16.1 | 15.9 |
| 1.10 | 400 | 302 | 82 | 82 | 1.9e6 | 54992 | 15.7 | 15.5 |
| 1.20 | 324 | 294 | 81 | 81 | 6.6e7 | 1.1e6 | 15.4 | 14.8 |
| 1.30 | 277 | 265 | 80 | 80 | 1.3e8 | 2.1e7 | 15.3 | 14.6 |
| 1.35 | 261 | 253 | 80 | 79 | 1.2e8 | 6.3e7 | 15.2 | 14.6 |
| 1.50 | 227 | 225 | 79 | 79 | 1.1e8 | 1.1e8 | 15.0 | 14.5 |
| 1.80 | 196 | 194 | 80 | 80 | 9.3e7 | 9.3e7 | 14.7 | 14.3 |

The gate is worst at 1.0 to 1.1 V, where neither half has much drive. Its capacitance at ss and -40 C stays near 42 fF until the PMOS half turns on above 0.6 V.

### Schematic against extracted

| Figure | ss -40 C schematic | ss -40 C extracted | tt 27 C schematic | tt 27 C extracted |
|---|---|---|---|---|
| Gate 16/32 worst Ron, 0.6 to 1.3 V (ohm) | 391 | 440 | 251 | 305 |
| Gate 16/32 Ron at 0 V (ohm) | 40 | 78 | 45 | 84 |
| NMOS worst Ron, 0 to 0.6 V (ohm) | 145 | 185 | 141 | 182 |

Commands: the same, with `--schematic` for the schematic columns.

Wiring adds about 40 ohm to every switch in this cell. The extracted network puts 50 to 85 ohm between each finger's bus and its device terminal, more for the narrower fingers. The integrator routes its switches with the same rows and router, so a similar share should be expected there, and the sizes above already include it.

## Hand check

At tt and 27 C, the on-resistance that switch_ron prints was compared with one computed from each finger's gds at the operating point. Every kit device in the combined models carries nrs = nrd = 0.14/W squares of a sheet resistance of a/W + b outside the channel (a = 89.1 and b = 443.5 ohm for both NMOS devices, 361 and 1489 ohm for pfet_01v8_lvt), and gds leaves it out. Each finger then conducts 1/(1/gds + 2 x 0.14/W x (a/W + b)), and the switch is the sum of its fingers.

| Point | 1/sum of gds (ohm) | With the series resistance (ohm) | switch_ron (ohm) |
|---|---|---|---|
| Gate 16/32 at 1.05 V | 228.4 | 236.9 | 236.4 |
| NMOS 12/0.15 at 0.3 V | 73.0 | 84.4 | 84.3 |

At 1.05 V the four NMOS fingers give 259 uS each and the eight PMOS fingers 418 uS each, so the PMOS half carries three quarters of the current there. The test test_on_resistance_by_hand_from_the_fingers in tests/test_switch.py makes the comparison on the schematic netlist within 3 % (`make test`). The bench's range limits, its worst-point picking and its capacitance reading are tested on a behavioural stand-in in the same file.
