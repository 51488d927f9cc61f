# Motcap

Motcap is a Python library that draws SKY130 1.8 V analog layout with klayout.db: multi-finger
nfet_01v8 and pfet_01v8 devices (and their low-threshold flavours), differential pairs with dummies,
cascoded current mirrors and guard rings, placed in ringed rows and routed through channels. Every cell
is drawn from a design file in designs/, and its schematic netlist, with the drawn junction areas of
every finger, is written from the same file.

The first block is the main OTA (fc_ota) of a fully differential switched-capacitor integrator. Its
design note is doc/fc_ota.md.

`motcap study conductance` recomputes the reference paper's conductance figures for 1 % settling
(14.26 and 8.12 Cs/t_clk) and, given our capacitors and window, the conductance the main OTA needs
(doc/conductance.md).

## Use

    make signoff    # install the package, build every layout and netlist, run signoff on the integrator
    make test       # install the package and run the unit tests

`make build` alone writes build/gds/CELL.gds and build/spice/CELL.spice for every cell. A bad design
file stops it with one line that names the file, key and value, and leaves build/ as it was.

## Tools

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, and the
sign-off command `signoff`, which runs the kit's DRC and LVS, extracts parasitics and runs the
testbenches in benches/ on the extracted netlists over corners and mismatch. Its configuration is
signoff/sc_integrator.toml, which includes the locked specification signoff/sc_integrator.limits.toml.

The last line of a signoff run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, the list of rows, cells, faults and
studies that are not built or not met yet, each with its reason.

## Layout

| Path | Contents |
|---|---|
| src/motcap | tech, draw, primitives, route, netlist, design, blocks, study, cli |
| designs | design files |
| benches | ngspice testbenches |
| signoff | sign-off configuration, locked limits, pending list |
| tests | unit tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc | design notes and the design review table |
