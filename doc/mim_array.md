# MIM capacitor array

The integrator's Cs, Cint and CA of both sides share one array of equal sky130_fd_pr__cap_mim_m3_1
units, drawn by `motcap.primitives.mim_array`. The units of each group are placed point-symmetric
about the array's centre, and a full ring of dummy units surrounds them.

## Unit

The unit is a square capm of 11.835 um, which the kit's model gives as 288 fF at tt. The model adds
2.00 fF/um2 of area and 0.19 fF/um of perimeter on a capm that is 0.025 um narrower than drawn.

| Corner (kit r+c files) | Unit capacitance |
|---|---|
| res_typical__cap_typical | 287.93 fF |
| res_high__cap_high | 325.25 fF |
| res_low__cap_low | 251.33 fF |

The figures are an AC analysis at 1 MHz of one unit (tests/cases/mim_unit.sp), printed by

    mkdir -p build && PYTHONPATH=src:tests .venv/bin/python -c "import pathlib, test_mim_array as t; \
        [print(rc, t.simulate_unit(pathlib.Path('build'), 11.835, 11.835, rc)) for rc in \
        ('res_typical__cap_typical', 'res_high__cap_high', 'res_low__cap_low')]"

`make test` holds the tt figure within 1 % of 288 fF and to the model's area and perimeter terms
within 0.1 %, and non-square units with the high and low files to the same terms. The same unit with the
kit's whole library (`.lib sky130.lib.spice tt`) gives 287.93 fF too.

## Placement

- Even counts take pairs of cells mirrored through the centre, so their centroids are the centre.
- The first group with an odd count takes the centre cell when the core has one. Further odd groups
  share mirrored pairs two by two, nearest the centre first, so their centroids are off the centre.
  In the integrator's array Cs of each side is one unit, and the two sit half a row pitch either
  side of the centre.
- The core shape is the one with the least bounding box, unless `rows` fixes it.

## Wiring

Every unit, dummies included, is wired alike:

- Top plate: a via3 array over the capm at 0.56 um (the pitch that the kit's model assumes), a met4
  cover, a met4 stub into the channel on the unit's right, a met3 jumper under the met4 top tracks
  and a via3 up into the unit's own track.
- Bottom plate: a met3 tab, a via2, a met2 riser under the met3 bottom tracks and a via2 up into the
  unit's own track.
- Jumpers and risers cross their whole zone. Every track runs the full height of the array and
  crosses the bus zone on a jumper of the layer below, so that each unit has four via2 and four
  via3 outside its capm.

| Terminal | Layer | Place |
|---|---|---|
| top plate of each group | met4 bus | above the array |
| bottom plate of each group | met3 bus | below the array |
| dummy top and bottom | met4 and met3 bus | with the others |

### Buses below (`buses = "below"`)

The integrator uses a second arrangement, in which every plate leaves the array on its lower side:

- The met4 buses of the top plates lie just below the array and the met3 buses of the bottom plates
  below them. Each unit's tracks run only from the unit down to the buses, not the full height.
- Each bus drops under a column of units, where no track runs: a met4 bus on met3 across the met4
  buses below it and then on met4, a met3 bus on met4 at once. Every drop ends in a met4 pad below
  all buses, and the pads are the terminals, left to right in the order that `drops` gives. The
  router may grow a pad towards its neighbours, up to a met4 space short of the midpoint.
- The two dummy columns carry only the dummy tracks, so their channels are one track of each plate
  wide. The core columns keep their pitch, and the core its centroid.

Tracks of units in different rows now differ in length, so the units are no longer wired alike in
metal; each still has the same vias. No column of other wiring need pass beside the array, which
took 17 um of the integrator's width in the first arrangement.

| Terminal | Layer | Place |
|---|---|---|
| every bus, top and bottom plates and dummies | met4 pad, dropping | below the array |

Dummies sit between two nets of their own, because LVS drops a device whose plates are shorted and
would then not see the dummies at all. Between two nets the dummies merge into one device that LVS
compares by area. A dummy net must not be a plate of any group.

### Mirrored halves (`mirrored_array`)

The integrator's array is drawn by `mirrored_array` as two halves that are mirror images about a
vertical axis. The left half holds the p side's groups, placed as the caller's cells list gives
them, and the right half the same groups on the partner nets. Each half has the dummy column on its
outer side and the dummy rows, and its buses lie below it as in `buses = "below"`. The channels of the
right half lie to the left of its units, so every unit faces its partner with alike wiring.

- The signal buses of each half end a metal space short of the axis. The dummy buses run onto it and
  join their mirror images.
- `stack` orders each half's met4 and met3 buses from the array outward, so that a bus can be kept
  away from another. The integrator puts its dummy bus between CA's and the summing island's.
- The drops are the left half's plates with the dummy top net, then the right half's with the dummy
  bottom net. They are the only part of the two halves that is not mirrored.
- `ring_top = False` leaves out the dummy row above the core. The integrator uses it for its top row
  of CMFB capacitors, whose ratio to the other groups does not matter, and saves a unit's height.

In the integrator each half is five rows of two columns under one row of CMFB capacitors. The column
beside the axis holds Cint, Cs and Cint from the bottom, then two CA units, and the outer column
holds five CA units. Cs and Cint share a centroid in that column. The top row holds Cc beside the
axis and Cf outside it. The groups of one side no longer share the array's
centroid with the other side's, so a gradient across the array shifts the two sides' ratios apart
while each side keeps its own.

## Results

The example array holds 2 x (1 + 2 + 2) units of 11.835 um in a 2 x 5 core, 4 x 7 units with the
ring, and measures 129.6 x 62.7 um (8130 um2). It passes DRC and LVS of the sign-off command on a
scratch configuration outside the tree.

Extraction (`signoff extract`, parasitics "c") gives about 12.4 fF a unit between the top and the
bottom net of its own group. Most of it is the met4 cover over the capm, which Magic counts as
met4 to met3 overlap although the capm lies between. Neighbouring tracks and buses couple groups,
for example 28.7 fF between the Cint top plates of the two sides with the default spacing of
0.3 um, and 18.6 fF with `space = 1.0` at 30 % more area.

LVS merges parallel units and compares their total area, so it does not see W and L exchanged.
The unit tests check each unit's W and L against its drawn capm.
