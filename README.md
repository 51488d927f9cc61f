# Motcap

Motcap is a Python library that draws SKY130 1.8 V analog layout with klayout.db: multi-finger
nfet_01v8 and pfet_01v8 devices (and their low-threshold flavours), differential pairs with dummies,
cascoded current mirrors and guard rings, placed in ringed rows and routed through channels. Every cell
is drawn from a design file in designs/, and its schematic netlist, with the drawn junction areas of
every finger, is written from the same file.

The first block is the main OTA (fc_ota) of a fully differential switched-capacitor integrator. Its
design note is doc/fc_ota.md. The auxiliary OTA (aux_ota), a buffer that drives the integrator's assist
paths, is described in doc/aux_ota.md. The integrator itself (sc_integrator), with its switches
(doc/switches.md) and MIM array (doc/mim_array.md), is described in doc/sc_integrator.md.

`motcap study conductance` recomputes the reference paper's conductance figures for 1 % settling
(14.26 and 8.12 Cs/t_clk) and, given our capacitors and window, the conductance the main OTA needs
(doc/conductance.md).

`motcap size` sizes the integrator for least area with an Optuna study over batch ngspice runs of
the schematic, with the extracted wiring capacitance of the integrator's nets added back
(doc/sizing.md).

## Use

    make signoff    # install the package, build every layout and netlist, run signoff on the integrator
    make strongarm  # signoff on the comparator, not yet in CI
    make datasheet  # doc/datasheet from the last sign-off run: spec rows, crossings, waveforms, layouts
    make rings      # build every layout and run the guard-ring check on it
    make test       # install the package and run the unit tests
    make symmetry   # extract the integrator and compare the capacitance of its p and n nets
    make wiring     # extract the integrator and write designs/sc_integrator.wiring.csv
    make size       # the least-area study, TRIALS=300 SAMPLER=tpe by default
    make crossings  # the shortest bench of each block at the crossings of the ranges (doc/crossings.md)
    make symbols    # xschem symbols of the three blocks into symbols/, for use with build/spice/CELL.spice

`make build` alone writes build/gds/CELL.gds and build/spice/CELL.spice for every cell. A bad design
file stops it with one line that names the file, key and value, and leaves build/ as it was.

## Tools

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, and the
sign-off command `signoff`, which runs the kit's DRC and LVS, extracts parasitics and runs the
testbenches in benches/ on the extracted netlists over corners and mismatch. Its configurations are
signoff/sc_integrator.toml and signoff/strongarm.toml, which include the locked specifications
signoff/sc_integrator.limits.toml and signoff/strongarm.limits.toml. CI runs the integrator's. The
comparator's is not in CI yet, because one of its runs on the extracted cell takes about a minute
and CI would pass its 45 minutes; doc/strongarm.md gives its state.

The last line of a signoff run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, the list of rows, cells, faults and
studies that are not built or not met yet, each with its reason.

## Guard-ring check

Every transistor must sit inside a closed, contacted tap ring of its own type, because the ring is
its only body connection. `motcap check rings FILE.gds ...` judges this on any GDS, and `make rings`
runs it on every file in build/gds. `make signoff` runs it before the sign-off.

The check flattens each top cell and finds the transistors from the geometry alone. A gate is poly
over diff. It is PMOS when it lies inside nwell and psdm, and NMOS when it lies in nsdm clear of
nwell. Gates of one type that share their innermost ring hole form one group. Gates in no ring are
grouped by the n-well (PMOS) or nsdm region (NMOS) that holds them.

A group passes when a ring of its own type holds it. NMOS needs a p-tap ring (tap with psdm, outside
nwell) and PMOS an n-tap ring (tap with nsdm, inside nwell). The ring must be one merged tap polygon
with a hole around the group, so a gap of one grid step opens it. Each of its four sides must carry
at least one licon that lies on the tap and under li1. A failing group is reported with the first
reason that applies:

| Reason | Meaning |
|---|---|
| not contacted | a ring of the right type holds the group, but the named sides have no licon under li1 |
| ring open | a tap polygon surrounds the group but has no hole around it |
| wrong type | only rings of another type hold the group |
| no ring | no tap ring holds or surrounds the group |
| neither NMOS nor PMOS | a gate whose implant and well fit neither type; it always fails |

Each failing group gets one line with its file, cell, type, reason and place, and each cell a
summary line. The command exits with 1 on any failing group, and on a file that is missing,
cannot be read or holds no transistor. With tests/faults/no_guard_ring.patch applied, which leaves
out the n-tap ring of the main OTA's PMOS bias row, `make rings` printed:

    build/gds/fc_ota.gds: fc_ota: PMOS group: no ring, 17 gates at x -6.95 to 7.80, y 84.36 to 98.83 um
    build/gds/fc_ota.gds: fc_ota: FAIL, 110 gates in 6 groups, 1 failing

LVS does not see this fault. The row's n-well still joins the well of the row below, whose ring ties
it to vdda, and `signoff run signoff/sc_integrator.toml --only lvs` on the patched build reported
110 devices and 11 ports matching.

## Layout

| Path | Contents |
|---|---|
| src/motcap | tech, draw, primitives, route, netlist, design, blocks, checks, study, cli |
| designs | design files |
| benches | ngspice testbenches |
| signoff | sign-off configuration, locked limits, pending list |
| tests | unit tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc | design notes and the design review table |
