# Primitives

iguardmatch draws each primitive from a small set of parameters. The layout
and the schematic netlist come from the same parameters through separate code,
so LVS compares two independent descriptions of one device. You list the cells
that you want in a design file (TOML), and `make` writes their views:

    python -m iguardmatch build --designs designs/primitives.toml [CELL ...]

| Output | Contents |
|---|---|
| build/netlist/CELL.spice | schematic subcircuit, rendered from templates/devices.spice.j2 |
| build/tcl/CELL.tcl | the Magic script that paints the layout |
| build/mag/CELL.mag, build/gds/CELL.gds | the layout |

Sizes in a design file are in microns. Inside the library every coordinate is
a whole number of nanometres on the 5 nm grid, and a size below a rule of
"SG13G2 Layout Rules" is refused with that rule's name.

## Finger array

A finger array is one row of gates of sg13_lv_nmos or sg13_lv_pmos on a shared
diffusion, with source and drain alternating between the fingers. Dummy gates
at each end are tied to the body rail, and so is the outer diffusion of each
dummy. All gates join on a Metal1 bar under the row. The drains and the
sources rise on Metal1 strips to two Metal2 buses above the row.

| Key | Meaning |
|---|---|
| generator | `fingers` |
| kind | `n` or `p` |
| w_um, l_um | width and length of one finger |
| fingers | active fingers |
| dummies | dummy gates at each end (default 1) |

A cell drawn alone carries a tap row under its gate bar. Its ports are G, D, S
and the rail (VSS or VDD).

## Guard rings

A ring is a closed band of tap diffusion under Metal1: p+ tied to VSS around
NMOS, n+ tied to VDD in an n-well around PMOS. It is drawn 0.5 um outside the
devices that it encloses, which keeps the tap's pSD more than pSD.j from every
NMOS gate. The dummy columns of the enclosed row are tied down to the ring.

| Key | Meaning |
|---|---|
| generator | `ring` |
| ring | `substrate` or `nwell` |
| width_um | width of the band (default 0.3) |
| pitch_um | contact pitch along the band (default 0.34) |
| encloses | a finger array, as a table of the keys above |

A substrate ring must enclose NMOS and an n-well ring PMOS. Any other pairing
is refused.

## Differential pair

The pair generator draws two matched devices, A and B, inside their own ring.
Each device is split into units. A unit of two fingers shares one drain
between its fingers and has a source at each side, and a unit of one finger
has one source and one drain. Every unit stands between two dummy gates, so no
diffusion is shared by two units. Each drain therefore lies between gates of
its own device, and each source has one dummy neighbour, whatever the pattern.
A source shared by two units would carry twice the current of a source at the
end of the row, and the device with the end units would gain on its partner.

| Pattern | Rows | Units (4 fingers a device) | Fingers a device |
|---|---|---|---|
| interdigitated | 1 | A B A B | any |
| centroid | 1 | A B B A | even |
| centroid | 2 | A B over B A | even |

A unit has two fingers where the count allows it (an even count for an
interdigitated pair, a multiple of four for a common centroid), and one finger
otherwise. A common centroid with an odd number of fingers is refused,
and so is an explicit order that gives A and B a different number of fingers,
different drain or source neighbours, or (for a common centroid) centroids
that differ.

Gate A is contacted on a Metal1 bar just under the row, gate B on a second bar
below it, and the dummies on a third, which is the rail. Every active finger
carries the same poly pad across both gate levels, so the gates of A and B
differ only in where their contacts sit. Above the row four Metal2 buses run
the length of the row: a source shield, drain A, drain B and a second source
shield. Every drain and source strip runs to the top of the upper shield, so
both drain buses cross the same strips and see a strip beyond each edge. The
shields are 2 um tall, so that each drain bus has the same metal within the
8 um fringe halo of Magic's extraction. The port labels of the buses are placed
at the middle of the row, where the bench feeds the tail current.

A two-row pair stacks the second row on the first and joins them at its ends:
the rail in Metal1, and the sources, drains and gates by Metal3 links through
Via2. The drain links and the gate links of A and B are placed as mirror
images.

| Key | Meaning |
|---|---|
| generator | `pair` |
| kind | `n` or `p` |
| w_um, l_um | width and length of one finger |
| fingers | fingers of each device |
| pattern | `centroid` (default) or `interdigitated` |
| rows | 1 (default) or 2, the latter only for `centroid` |
| dummies | dummy gates at each end of every row (default 1, at least 1) |
| source | `common` (default) or `separate` |
| order | units left to right as a string of A and B, rows split by `/` (optional) |
| shield_um | height of the two source shields (default 2.0) |
| width_um, pitch_um | band width and contact pitch of the ring, as for a ring |

| Port | Layer | Net |
|---|---|---|
| GA, GB | Metal1 | gate bars of A and B |
| DA, DB | Metal2 | drain buses |
| S (or SA and SB) | Metal2 | source shields, common or one for each device |
| VSS or VDD | Metal1 | ring, which is also the body |

A dummy whose diffusion on either side is a signal net is a real device held
off, so it appears in the schematic: the end dummies between a source and the
rail, and the dummies between units. Dummies with the rail on both sides are
left out, because LVS drops them.

### Example

This entry of designs/primitives.toml gives the common-centroid sign-off cell:

    [[cell]]
    name = "igm_pair_centroid"
    generator = "pair"
    kind = "n"
    w_um = 2.0
    l_um = 1.0
    fingers = 4
    pattern = "centroid"

and this is its schematic, as the generator writes it:

    .subckt igm_pair_centroid GA GB DA DB S VSS
    XMA DA GA S VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=4
    XMB DB GB S VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=4
    XMD1 S VSS S VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=3
    XMD2 S VSS VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    .ends igm_pair_centroid

You can also draw a pair from Python:

    from iguardmatch.pair import Pair, PairLayout, schematic_devices
    pair = Pair("my_pair", "n", w=1000, l=500, fingers=4, pattern="interdigitated")
    cell = PairLayout(pair).cell

## Sign-off cells

| Cell | Generator | Contents |
|---|---|---|
| igm_fingers_n | finger array | sg13_lv_nmos, 4 fingers of 1 um by 0.13 um, a dummy at each end, substrate tap row |
| igm_fingers_p | finger array | sg13_lv_pmos, 4 fingers of 2 um by 0.5 um, a dummy at each end, n-well tap row |
| igm_ring_substrate | substrate ring | sg13_lv_nmos, 2 fingers of 2 um by 0.5 um with end dummies, inside a p+ tap ring |
| igm_ring_nwell | n-well ring | sg13_lv_pmos, 3 fingers of 1 um by 0.13 um with end dummies, inside an n+ tap ring in NWell |
| igm_pair_centroid | pair | sg13_lv_nmos, 4 fingers of 2 um by 1 um a device (8 um2 of gate), units A B B A, common source |
| igm_pair_interdigitated | pair | the same devices, units A B A B |
| igm_pair_centroid_rows | pair | the same devices in two rows, A B over B A |
| igm_pair_centroid_p | pair | sg13_lv_pmos, 2 fingers of 1 um by 0.13 um a device, two rows of one-finger units, separate sources |

The two pairs of the specification stand for the preamplifier's input pair.
The other two pair cells put the two-row layout, and a PMOS pair with its
n-well ring and separate sources, through DRC, LVS and extraction. Their
offsets are not specified, and no bench measures them.

### Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the
project before it rebuilds the layout. The patch says in its first lines that
it is a deliberate test bug.

| Fault | Patch does | Must fail |
|---|---|---|
| resize_fingers_n, resize_fingers_p | fingers of the array 3% wider in the layout only | lvs of that cell |
| resize_ring_substrate, resize_ring_nwell | fingers of the enclosed array 3% wider in the layout only | lvs of that cell |
| remove_substrate_ring | the substrate ring keeps only its Metal1 | geometry test ("holds no closed tap ring") |
| resize_pair_centroid, resize_pair_interdigitated, resize_pair_centroid_rows, resize_pair_centroid_p | gates of device A 3% longer (to the next grid) in the layout only | lvs of that cell |
| dummy_off_centroid | the right end dummy of igm_pair_centroid 50 nm further right | geometry test (dummy centroid) |
| diffusion_spacing | the ring of igm_pair_centroid 205 nm from the pair's diffusion | drc of igm_pair_centroid |
| drain_metal | one drain strip of A in igm_pair_centroid 2 um longer | row pair_offset_centroid |

The fault diffusion_spacing is caught in its own run (the deck reports Act.b
and pSD.d on igm_pair_centroid), but signoff does not yet credit it. The clean
DRC run still holds errors for the mirror cells, which are not built yet, and
signoff counts no failing item that the clean run lacks while that run has
errors. The fault stands in signoff/pending until the mirrors are drawn.

## Matching

The specification holds the offset that each pair's extracted layout causes,
with no mismatch, to within ±100 uV at all seven corners. The pair bench
(templates/pair.sp.j2, rendered to build/benches/pair.sp by `make benches`)
drives both pairs from an ideal 40 uA tail and holds their drains at VDD
through ideal switches for the first half of a clock period. It then opens
the switches, and the drains discharge through the pair into their own
extracted capacitance. Thirteen bisection steps over ±8.192 mV find the
differential input at which both drains fall through 0.6 V at the same
moment, to 2 uV. A positive offset means that device A needs more drive. A
bisection that ends at an edge of its range prints no figure, so the row
fails.

The figures below come from `signoff run signoff/primitives.toml` on
2026-12-20, read from build/signoff/primitives/spec/values.csv. Each pair is
extracted by Magic with resistance and capacitance.

| Corner | igm_pair_centroid (uV) | igm_pair_interdigitated (uV) |
|---|---|---|
| tt | 3 | 5 |
| ss_cold | 3 | 7 |
| ss_hot | 1 | 3 |
| ff_cold | 3 | 5 |
| ff_hot | 1 | 3 |
| sf | 3 | 5 |
| fs | 3 | 5 |

The bisection resolves 2 uV, and a pair that is exactly balanced reads +1 uV.
In the same run the fault that adds 2 um of Metal1 to one drain of
igm_pair_centroid gave 1083 to 1729 uV, so the bench sees such an error more
than ten times over.

You can read the capacitance balance of the drains from an extracted netlist
with

    python -m iguardmatch.balance build/signoff/primitives/netlists/CELL.spice CELL DA DB

which prints each drain's capacitance to every net but the other drain, and
their difference. On the netlists of the same run:

| Cell | DA (aF) | DB (aF) | DA minus DB (aF) | between DA and DB (aF) |
|---|---|---|---|---|
| igm_pair_centroid | 5824.54 | 5824.83 | -0.29 | 3479.52 |
| igm_pair_interdigitated | 5824.52 | 5824.85 | -0.33 | 3479.52 |
| igm_pair_centroid_rows | 7057.27 | 7059.27 | -2.00 | 3931.81 |
| igm_pair_centroid_p | 4289.93 | 4271.47 | 18.46 | 3075.41 |

The same centroid pair drawn with `shield_um = 0.3`, extracted by signoff in
a configuration of its own on the same day, gave a difference of -11.08 aF in
an area of 142.68 um2, against 210.34 um2 with the default shields. Note that
the two-row PMOS pair with one-finger units is the least balanced. Its links
between the rows are a larger part of its short drains, and the two gate
levels are not mirror images of each other. Its offset is not specified.

### Geometry test

The geometry test reads the GDS alone with klayout.db. For a cell that its
design calls common centroid (`pattern = "centroid"`), the area-weighted
centroids of its devices must lie within one grid (5 nm) of each other, and
the centroid of all its dummy gates must lie within one grid of the devices'
mean. It fails when such a cell yields fewer than two devices. In every cell
it fails on a dummy that belongs to no row, a row that lacks a dummy at either
end, and a device that lies outside a closed ring of its own tap type where
the design guards it.

    python -m iguardmatch.geomtest --designs designs/primitives.toml
