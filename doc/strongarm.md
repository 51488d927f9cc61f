# StrongARM comparator (strongarm)

The comparator quantizes the integrator's output once a 25 ns clock period and holds its decision
for the feedback DAC while its core resets. The clock is high during evaluation. When inp is above
inn, outn falls, q goes high and qb low, and q and qb keep their levels until the next decision.

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | input | differential input, common mode vcmo, from held 600 fF capacitors |
| clk | input | evaluation while high, 100 ps edges |
| outp, outn | output | core outputs, both high in reset |
| q, qb | output | held decision, q high for inp above inn |
| vdda, vssa | supply | 1.8 V and ground |

## Circuit

- The core is the usual StrongARM stage. The clocked tail MT feeds the NMOS pair MIN1 and MIN2
  (common centroid, with dummies), whose drains x and y feed the cross-coupled NMOS MLN1 and MLN2
  and PMOS MLP1 and MLP2. Four PMOS reset devices pull outp, outn, x and y to vdda while the core
  clock clkc is low, so no node that could remember the last decision keeps its charge.
- Two inverters buffer clk into clkc, the gate of the tail and of the reset devices.
- The core's outputs drive two identical inverters, and these drive an SR latch of two NOR gates.
  Both inverters' outputs are low in reset whatever the last decision was, so the latch's state never
  loads the core. With the latch's NAND gates on outp and outn directly, the state-dependent load of
  the stacked inputs gave the core a memory of several mV, and a 1 mV input after 0.5 V of the other
  sign was decided wrongly on the schematic stand-in.

## Kickback

A bare pair kicks its held 600 fF inputs as the tail pulls the pair's sources down and x and y fall.
On the schematic stand-in at tt (ngspice, outside CI), the bare pair with 8 um by 0.8 um a side gave
15.8 mV of differential and 22 mV of common-mode kick for 0.5 V in, against limits of 2.5 and 10 mV.

We isolate the pair. Transmission gates MS join inp to the pair's gate gp and inn to gn while the
core is reset, and open as clk rises, so the kick lands on the gate nodes and not on the 600 fF.

- The gates must join again only once the core has reset. While a gate floats, it follows its
  source down, and it comes back to its sampled level only when the source does. With the switches
  driven by clk alone they closed half-way through the reset, and the charge shared then gave 3.6 mV
  of differential kick. The switches are therefore driven by NOR(clk, clkd), where clkd is clk
  through a long-channel inverter (L 3 um), so they open at once on the rise and close about a
  nanosecond after the fall.
- A floating gate that follows its source leaves the pair with little overdrive. Without any other
  capacitance on gp and gn a 1 mV decision took 6.4 ns on the stand-in. The NMOS gate capacitors MCX,
  two fingers of 2 um by 2 um a side, hold the gates, and the same decision took 0.54 ns.

On the stand-in at tt, 27 C the kick was 1.95 mV differential and 1.22 mV common mode at 0.5 V in,
and 0.01 and 1.59 mV at 1 mV in.

## Sizing

- The pair sets most of the offset: with 3.36 mV um of threshold mismatch a device, 8 um by 0.8 um
  a side gives 1.9 mV of input offset sigma from the pair alone. A 5 um by 0.6 um pair gave -3.8,
  4.2 and 3.2 mV in the first three mismatch samples of a stand-in offset run.
- The latch devices are 0.3 um long to take part of their mismatch off the input, at some cost in
  decision time, of which the row allows 1500 ps.

## Layout

The cell is 34.00 by 65.22 um (2217.5 um2, against the area row's 3000 um2) with 69 transistors in
five ringed rows: the clock and isolation NMOS, their PMOS, the output NMOS with the gate
capacitors, the core PMOS and the core NMOS. The outp and outn halves are mirror images, and the
clock logic sits in the middle of its rows. DRC, LVS and extraction pass (1276 resistors and 568
capacitors, 342.1 fF of wiring).

## Figures

The comparator's sign-off is not in CI yet. `make strongarm` on a copy of the tree, outside CI, on
six cores, was stopped after the decision bench's nine points and 13 of the 30 offset samples,
because a run on the extracted cell takes about a minute (60 s for one decision run on one core,
against 1.1 s of simulation for the schematic stand-in). The offset and kickback at tt, 27 C without
mismatch are from `signoff sim signoff/strongarm.toml comparator_kickback comparator_offset --corner
tt --at temp=27 --samples 0` on the same copy.

| Row | Limit | Schematic stand-in, tt 27 C | Extracted cell | Status |
|---|---|---|---|---|
| decision_time | at most 1500 ps | 544 ps | fails to measure in the -1 mV period at every point | not met |
| decision_errors | at most 0 | 0 | 1 of 4 at every point | not met |
| energy_per_decision | at most 400 fJ | 324 fJ | 1078 to 1169 fJ | not met |
| offset_sigma | at most 5 mV | | 2.01 mV over 13 samples | not judged |
| systematic_offset | at most 1 mV | 0.02 mV | 39.67 mV at tt, 27 C | not met |
| kickback | at most 2.5 mV | 2.00 mV | 9.14 mV at tt, 27 C | not met |
| kickback_common_mode | at most 10 mV | 2.21 mV | 6.21 mV at tt, 27 C | met at tt, 27 C only |
| area | at most 3000 um2 | | 2217.5 um2 | met |

The extracted cell trips 37 mV away from zero while the schematic built from the same design file
trips at 0.02 mV, so the layout has an imbalance that LVS does not see. Summed from the extracted
netlist, gn has 3.00 fF to y while gp has 1.34 fF to x. The gates float during evaluation on about
80 fF each, so when x and y fall by 1.8 V, gn is pulled down about 68 mV and gp about 30 mV, some
38 mV of difference, which matches the offset. y also has 4.01 fF to clkc against 0.77 fF for x.
The gate lines must be routed clear of x and y, or symmetrically, before the offset rows can be
judged. The same offset makes the -1 mV decision after +0.5 V wrong. The
energy is three times the schematic's, from the extracted wiring of the clock nets. Both are open
in signoff/pending, with the two faults, which cannot be judged while the sound cell misses their
rows. The offset histogram waits for a whole run of the 30 samples.
