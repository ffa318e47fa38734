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

A finger narrower than its contacts (Cnt.a with Cnt.c on both sides, 0.3 um)
gets a pad of Activ 0.3 um square around each diffusion contact. The pad must
keep Gat.d (70 nm) from the gate poly, so the contacts of such an array sit
140 nm from the gate instead of Cnt.f (110 nm). The narrowest finger is Act.a
(0.15 um). The pair, mirror and row generators have no pads and refuse a
finger below 0.3 um.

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
that differ. A dummy with the rail beyond it counts as a neighbour of its own
kind, because it leaks: at ff and 125 C an end dummy between a signal source
and the rail passes a fraction of a percent of a weakly inverted unit's
current. A pattern that gives only one device such dummies is refused. A
one-row pair with separate sources is drawn tied, which means that the
diffusion beyond each end dummy carries the net of the unit beside it, so the
end dummies have one net on both sides and leak nothing.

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
| shared | `true` for units that share diffusion (default `false`, see Dense rows) |
| low_shields | `true` for source shields of bus height beside each drain bus (default `false`) |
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

    from iguardmatch.layout.pair import Pair, PairLayout, schematic_devices
    pair = Pair("my_pair", "n", w=1000, l=500, fingers=4, pattern="interdigitated")
    cell = PairLayout(pair).cell

## Current mirror

The mirror generator draws a reference device R and an output device O of
`ratio` times its fingers inside their own ring. It uses the same rows as the
pair. Every unit stands between two dummies, the gate of both devices (IN) is
contacted on one Metal1 bar under the row, and four Metal2 buses run above
it: a source shield, IN, OUT and a second source shield. The drain strips of
the reference run down to the gate bar, which makes R a diode. The IN, OUT
and S labels sit at the middle of the row.

| Pattern | Units (reference of 2 fingers, 1:2) | Rule |
|---|---|---|
| centroid | O R O | the unit sequence is a mirror image about the middle |
| interdigitated | O R O | the reference units are spread evenly among the output units |

A unit has two fingers where two-finger units balance, and one finger
otherwise. An odd reference is therefore drawn in one-finger units, and so is
an even one whose two-finger units cannot share a centroid: 2 fingers at 1:1
give O R R O, 2 fingers at 1:3 give O O R O O R O O, and 6 fingers at 1:1 give
twelve units. One-finger units are turned about the middle of the row so that
both ends of the row are sources. Some dummies then stand between a drain of
R and a drain of O. Such a dummy is held off with IN on one side and OUT on the
other, so it is listed in the schematic, and it leaks between the drains
whenever OUT is not at the voltage of IN.

A common centroid needs the unit count of R or of O to be even, so only a
mirror with an odd number of reference fingers and an odd ratio is refused.
The refusal names the next even finger count, which always balances. An
explicit order is tried in two-finger units and then in one-finger units, so
`order = "ROOR"` draws a 1:1 mirror of 4 or of 2 reference fingers. It is
refused when it gives the devices other than 1:N fingers, when the output's
drain and source neighbours are not N times the reference's, or (for a common
centroid) when the centroids differ. A refusal names the cell of the design
file. The build goes on with the other cells, names each refused cell with its
cause and exits with status 1, and the geometry test does the same.

With `cascode = true` the cascode devices, of the same units and order, form
a second row above the first. The lower row holds the mirror devices, whose
gate (X) is tied to the reference's drain. The upper row holds the cascodes,
whose gate is IN and whose sources (X for the reference, Y for the output) are
the upper row's outer buses. Metal3 links join X at the left end of the rows
and Y at the right end, as mirror images. The upper row is tied. In a first layout the output
cascode's sources sat next to end dummies with VSS beyond them, and at ff_hot
that leak raised the output current: `signoff sim` of the mirror bench gave
+0.806% on the extracted cell and +0.815% on the schematic, against ±0.5%.

IN sits two gate-source voltages above S. At 5 uA the mirror bench puts IN of
igm_mirror_cascode at 0.464 V (ff_hot), 0.671 V (tt) and 0.836 V (ss_cold),
against 0.218, 0.317 and 0.396 V for igm_mirror, so the source that feeds IN
keeps about 0.36 V of a 1.2 V supply at ss and -40 C.

| Key | Meaning |
|---|---|
| generator | `mirror` |
| kind | `n` or `p` |
| w_um, l_um | width and length of one finger |
| fingers | fingers of the reference device |
| ratio | output fingers for each reference finger (default 1) |
| cascode | `true` for a cascode row above the mirror (default `false`) |
| pattern | `centroid` (default) or `interdigitated` |
| dummies | dummy gates at each end of every row (default 1, at least 1) |
| order | units left to right as a string of R and O (optional) |
| shield_um | height of the two outer buses (default 2.0) |
| width_um, pitch_um | band width and contact pitch of the ring, as for a ring |

| Port | Layer | Net |
|---|---|---|
| IN | Metal2 | reference drain and the gate (the upper row's drain bus for a cascode) |
| OUT | Metal2 | output drain |
| S | Metal2 | sources of the mirror devices |
| VSS or VDD | Metal1 | ring, which is also the body |

This is the schematic of igm_mirror_cascode as the generator writes it:

    .subckt igm_mirror_cascode IN OUT S VSS
    XR X X S VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    XO Y X S VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=4
    XRC IN IN X VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    XOC OUT IN Y VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=4
    XMD1 S VSS S VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    XMD2 S VSS VSS VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    XMD3 X VSS Y VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    XMD4 Y VSS Y VSS sg13_lv_nmos w=2.0u l=1.0u ng=1 m=2
    .ends igm_mirror_cascode

Note that a one-finger mirror with an odd unit count leaves the reference's
drain beside a dummy with a source beyond it, where the output's drains see
their own net. The generator accepts it, because neither side is the rail,
but at hot corners that dummy leaks between S and the reference's drain. Use
an even finger count for a mirror that must hold its ratio at 125 C.

## Dense rows

The comparator must fit 600 um2 with its guard ring, so the double-tail stage
is drawn with two options that the pair generator leaves off by default, and
with a generator that puts several matched groups into one row. Every default
drawing stays as it was. tests/test_digest.py draws the fourteen cells that
existed before these options and compares a sha256 of each GDS (the merged
polygons and texts of every layer, as klayout.db reads them) with the record
in tests/cases/cell_digests.txt. If you change a default drawing on purpose,
rewrite the record with `python3 tests/celldigest.py`.

### Shared diffusion

With `shared = true` the units of a row stand side by side on one diffusion
and the row has dummies only at its ends. Each unit is turned so that it meets
its neighbour on a common net, and an order whose neighbours have no net in
common is refused. The sources between units now carry the current of both
units, so the balance check counts every source region beside a device, the
common source too, by the gates on its two sides. A pattern whose devices then
see different neighbours is refused with the cell's name and both sides'
counts. This is why a one-row common centroid of one-finger units cannot be
dense. In A B B A the drains of A lie beside the end dummies and the drain of
B lies between its own gates, so you must draw such a pair in two rows.

| Pair | Shared rows | Outcome |
|---|---|---|
| 2 fingers a device, centroid, 1 row | A B B A | refused: A's drains see the end dummies |
| 2 fingers a device, centroid, 2 rows | A B over B A | drawn |
| 4 fingers a device, centroid, 1 row | A A B B B B A A | refused: a source of B lies between two units of B, those of A beside the end dummies |
| 4 fingers a device, centroid, 2 rows | A A B B over B B A A | drawn |
| 1 finger a device, interdigitated | A B | drawn |

### Low shields

With `low_shields = true` the source shields are as tall as the drain buses,
0.3 um, and one more shield runs between the drain buses. The stack above each
row is S, DA, S, DB, S, so each drain bus has the source on both sides. Low
shields need a common source. Alternating the bus order between the rows was
tried on the dense pair and was worse, because the links between the rows then
differ in length: the drains differed by 184 aF with five buses and by 66 aF
with four, against 5 aF for the stack above.

### igm_pair_dense

igm_pair_dense is the first stage of the double-tail latch (XMI1 and XMI2 of
the comparator) at the size of point B3: 2 fingers of 1 um by 0.5 um a device.
It is drawn in two rows, A B over B A, with shared diffusion and low shields,
and its ports are those of igm_pair_centroid.

    [[cell]]
    name = "igm_pair_dense"
    generator = "pair"
    kind = "n"
    w_um = 1.0
    l_um = 0.5
    fingers = 2
    pattern = "centroid"
    rows = 2
    shared = true
    low_shields = true

The areas below are the bounding boxes of the GDS that Magic writes, with the
ring, read by klayout.db (tests/test_dense.py holds them).

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| igm_pair_dense | 6.59 | 12.16 | 80.13 |
| the same devices with the defaults (one row, A B B A) | | | 94.55 |

The pair bench drives igm_pair_dense as its third pair and prints
offset_dense_uv. The row pair_offset_dense holds it within 100 uV at every
corner, and the sign-off run gives -3 to -57 uV (see Matching for each
corner).

On the same extraction `python -m iguardmatch.balance` gives 4553.31 aF on DA
and 4548.47 aF on DB, a difference of 4.85 aF. That is the drain balance
only. Gate B carries 420.65 aF more than gate A (see Matching), which the
pair bench cannot show, so the cell is not balanced as the double-tail
stage's input pair, whose gates the preamplifier drives.

The table below sets the dense pair beside the same devices drawn with the
defaults, as a common centroid (A B B A) and interdigitated (A B A B). All
three were drawn into one scratch configuration under the names of the pair
bench's cells, run with `signoff sim CONFIG pair` (extracted with resistance
and capacitance) and read with `python3 -m iguardmatch.balance` on the tt
extraction. The balance target at the double-tail stage's first-stage nodes
is 40 aF (about 0.2 mV).

| Drawing at 2 fingers of 1 um by 0.5 um | Offset over the seven corners (uV) | DA - DB (aF) | Area (um2) |
|---|---|---|---|
| dense, A B over B A | -3 to -57 | 4.85 | 80.13 |
| defaults, common centroid A B B A | -1 to -5 | -0.41 | 94.55 |
| defaults, interdigitated A B A B | -5 to -9 | -0.44 | |

The dense pair buys 15% of area with about ten times the offset of the
default drawing, still within the 100 uV row. Note that the sum hides a
split: DA has 63 aF more to S and 61 aF less to VSS than DB. DA's bus lies
next to its own row and DB's next to the ring or the upper row. The offset at
the hot corners is about three times that at tt. Swapping the gate levels of
the upper row made it worse (13.67 aF, 141 uV at ss_hot), so the levels are
the same in both rows.

### Row of groups

The `row` generator draws several matched groups in one row with one pair of
end dummies, one bus stack and one ring. Each group is two devices, a left one
and its mirror image on the right, and the whole row is a mirror image about
its middle: every unit faces its partner, and every diffusion faces the net
that its partner's diffusion carries. By default the groups are nested, the
first group innermost. A row that is no mirror image is refused with the
cell's name and the first gate or diffusion that faces the wrong one, and so
is a group whose two devices see different neighbours.

Each group has its own gate length, and every finger of the row has the same
width. A row of several lengths was chosen over two rows in one ring because
the groups then share the end dummies, the buses and the mirror axis, and no
link between rows adds wiring to one side. The row engine places each gate at
its own length, keeps the contact pitch between gates of two lengths and
checks the poly spacings of every such pair of neighbours. An end dummy takes
the length of the unit beside it.

Under the row, the gate net of each left device shares a gate level with the
gate net of its partner. The left net's bar spans the active gates of the left
half only, and its partner's bar is the mirror image on the right half, so the
two nets of a pair see the same neighbours. The levels follow the left
devices, outermost group first, and the first level lies nearest the row. A
gate net that has gates on both halves, or that is its own mirror image, keeps
a level of its own with a bar across the row. Above the row the buses form a
mirror image about the middle one: the first group's source outside, the
drains of the left half, the last group's source in the middle and the drains
of the right half. A drain that is also a gate of the row, as in a
cross-coupled pair, is joined from its gate bar to its bus by a Metal3 link
over the outermost active gate on the half of that bar. Both links run from
below the lowest linked bar to the top of the stack, so they cross the same
shapes. A source on the rail between active gates rises to the rail bus,
because it cannot pass the gate bars, and the rail columns at the ends rise to
that bus as well.

| Key | Meaning |
|---|---|
| generator | `row` |
| kind | `n` or `p` |
| w_um | finger width of every group |
| group | a list of tables, innermost first, each with the keys below |
| group.name | name of the group, used in refusals and in the geometry test |
| group.l_um | gate length of the group |
| group.fingers | fingers of each device (default 1) |
| group.left, group.right | `{ device = LETTER, d = NET, g = NET, s = NET }` |
| order | units left to right (optional; default: the groups nested) |
| shared, low_shields, shield_um, dummies | as for the pair |
| width_um, pitch_um | band width and contact pitch of the ring, as for a ring |

### igm_row_latch

igm_row_latch holds the latch of the double-tail stage at the sizes of point
B3. The cross-coupled NMOS pair (A and B, 0.6 um by 0.13 um) is the inner
group and the reset pair (C and D, 1.2 um by 0.2 um, drawn as two fingers of
0.6 um) the outer one. The row is C C A B D D on shared diffusion, with low
shields. Its buses are S, OUTN, VSS, OUTP, S. The gate level nearest the row
carries DIN on the left half and DIP on the right, and the level below it
carries OUTP on the left and OUTN on the right. The link of OUTP lies over the
outermost gate of C and that of OUTN over the outermost gate of D.
templates/comparator.spice.j2 puts the sources of the NMOS latch pair on VSS.
The cell brings them out as S, which the comparator ties to VSS.

| Port | Layer | Net |
|---|---|---|
| OUTN, OUTP | Metal2 | drains of A and C, and of B and D, and the gates of B and A |
| DIN, DIP | Metal1 | gate bars of the reset devices |
| S | Metal2 | sources of the latch pair |
| VSS | Metal1 | ring, the sources of the reset devices and the body |

    .subckt igm_row_latch OUTN OUTP DIN DIP S VSS
    XA OUTN OUTP S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
    XB OUTP OUTN S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
    XC OUTN DIN VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 m=2
    XD OUTP DIP VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 m=2
    XMD1 OUTN VSS VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
    XMD2 OUTP VSS VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
    .ends igm_row_latch

The cell measures 6.46 um by 6.32 um (40.83 um2) with its ring. The same
devices drawn with the defaults, the latch pair as an interdigitated pair of
one finger a device and the reset pair as a common-centroid pair of two
fingers, take 41.36 um2 and 65.84 um2, each in its own ring, or 107.20 um2
together. These areas are bounding boxes of the GDS that Magic writes, read by
klayout.db. The figures below come from a Magic extraction with resistance and capacitance, read by
the balance tool. You can repeat them with these commands:

    signoff extract signoff/primitives.toml igm_row_latch
    python3 -m iguardmatch.balance build/extracted/igm_row_latch.spice igm_row_latch OUTN OUTP
    python3 -m iguardmatch.balance build/extracted/igm_row_latch.spice igm_row_latch DIN DIP

| Nets | First net (aF) | Second net (aF) | Difference (aF) |
|---|---|---|---|
| OUTN, OUTP | 4632.16 | 4634.14 | -1.98 |
| DIN, DIP | 828.25 | 828.25 | -0.002 |

With one level for each gate net, in the order DIN, OUTP, OUTN, DIP, every
net of a pair sat at another level and saw other neighbours. DIN and DIP then
carried 1605.55 aF and 1994.48 aF, a difference of -388.93 aF, and OUTN and
OUTP differed by -4.20 aF. At the first-stage nodes 0.2 fF of imbalance is
about 1 mV of offset.

With an odd finger count in the outer group, the diffusion between an end
dummy and the outermost active gate is on the rail. Its Metal1 column would
run down past the gate bars, 40 nm from them, so the row draws it as a strip
up to the rail bus instead, like the rail diffusions between active gates.
igm_row_latch_wide (three reset fingers) signs this drawing off.

### Geometry test of the dense cells

igm_pair_dense is checked as a common centroid, like the other pairs. For
igm_row_latch the design names its groups, and the centroid of all gates of
each group must lie within one grid of the centroid of the dummies, which is
the middle of the row. The end-dummy check, the ring check and the declared
devices apply to both cells as to every other. tests/test_row.py also checks
three copies of the drawn GDS that must fail.

| Case | Outcome |
|---|---|
| igm_row_latch with its left end dummy removed | fails: the first gate of the row is on DIN, and the devices differ from the declared ones |
| igm_row_latch with the latch pair moved 50 nm right | fails: the centroid of group latch lies 50.0 nm from that of the dummies |
| igm_pair_dense with an end dummy of the lower row removed | fails: the last gate of that row is on GB |

### Faults of the dense cells

These patches are in tests/faults/. Each was applied with `patch -p1` to a
copy of the project, which `make layout` then built.

| Patch | Patch does | Must fail | Seen on the copy |
|---|---|---|---|
| resize_pair_dense | gates of A in igm_pair_dense 3% longer in the layout only | lvs of igm_pair_dense | `signoff extract`: XMA is L=0.5 in the schematic and L=0.515 in the layout |
| resize_row_latch | gate of A in igm_row_latch 3% longer in the layout only | lvs of igm_row_latch | `signoff extract`: XA is L=0.13 in the schematic and L=0.135 in the layout |
| drain_metal_dense | the drain strip of A in the upper row of igm_pair_dense 2 um longer | row pair_offset_dense | `signoff sim`: 3263 uV at tt and 4137 uV at ss_hot |
| resize_row_latch_wide | gate of A in igm_row_latch_wide 3% longer in the layout only | lvs of igm_row_latch_wide | caught in `signoff run signoff/primitives.toml` |
| rail_column_beside_gate | the rail column between an end dummy and the outermost active gate kept down to the dummies' bar | drc of igm_row_latch_wide | caught in `signoff run signoff/primitives.toml`; tests/test_row.py finds Metal1 shapes 40 nm apart with 3 and 5 reset fingers |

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
| igm_mirror | mirror | sg13_lv_nmos, 1:2, reference of 2 fingers of 2 um by 1 um, units O R O |
| igm_mirror_cascode | mirror | the same mirror under a cascode row of the same units |
| igm_fingers_n_wide | finger array | sg13_lv_nmos, 8 fingers of 4 um by 0.26 um, two dummies at each end |
| igm_ring_substrate_wide | substrate ring | a 0.6 um band at a 0.5 um contact pitch around 4 fingers of 4 um by 0.5 um |
| igm_pair_centroid_large | pair | sg13_lv_nmos, 8 fingers of 4 um by 0.5 um a device, units A B B A A B B A, two dummies at each end |
| igm_mirror_p | mirror | sg13_lv_pmos cascode mirror, 1:4, reference of 2 fingers of 1 um by 0.5 um, units O O R O O |
| igm_pair_dense | pair | sg13_lv_nmos, 2 fingers of 1 um by 0.5 um a device, rows A B over B A on shared diffusion, low shields |
| igm_row_latch | row | sg13_lv_nmos latch pair (0.6 um by 0.13 um) and reset pair (2 fingers of 0.6 um by 0.2 um) in one row |
| igm_fingers_n_narrow | finger array | sg13_lv_nmos, 2 fingers of 0.15 um by 0.5 um with contact pads, a dummy at each end |
| igm_row_latch_wide | row | the latch row with a reset pair of 3 fingers of 0.6 um by 0.2 um, as the chosen comparator point draws it |

The two pairs of the specification stand for the preamplifier's input pair,
and the two NMOS mirrors for its bias and tail. The other pair cells put the
two-row layout, and a PMOS pair with its n-well ring and separate sources,
through DRC, LVS and extraction. igm_fingers_n_wide, igm_ring_substrate_wide,
igm_pair_centroid_large and igm_mirror_p are a second size of each generator,
and igm_fingers_n_narrow puts the contact pads of a narrow finger through the
same checks. Only the cells of the specification's rows are measured by a
bench.

### Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the
project before it rebuilds the layout. The patch says in its first lines that
it is a deliberate test bug.

| Fault | Patch does | Must fail |
|---|---|---|
| resize_fingers_n, resize_fingers_p | fingers of the array 3% wider in the layout only | lvs of that cell |
| resize_ring_substrate, resize_ring_nwell | fingers of the enclosed array 3% wider in the layout only | lvs of that cell |
| remove_substrate_ring | the substrate ring keeps only its Metal1 | geometry test ("holds no closed tap ring") |
| resize_fingers_n_wide, resize_ring_substrate_wide | the same for the second sizes | lvs of that cell |
| resize_fingers_n_narrow | fingers of igm_fingers_n_narrow 15 nm (10%) wider in the layout only | lvs of igm_fingers_n_narrow |
| resize_pair_centroid, resize_pair_interdigitated, resize_pair_centroid_rows, resize_pair_centroid_p, resize_pair_centroid_large | gates of device A 3% longer (to the next grid) in the layout only | lvs of that cell |
| resize_mirror | gates of the output device 3% longer in the layout only | lvs of igm_mirror |
| resize_mirror_cascode | gates of the output device under the cascode 3% longer | lvs of igm_mirror_cascode |
| resize_mirror_p | gates of the reference cascode 3% longer | lvs of igm_mirror_p |
| dummy_off_centroid | the right end dummy of igm_pair_centroid 50 nm further right | geometry test (dummy centroid) |
| diffusion_spacing | the ring of igm_pair_centroid 205 nm from the pair's diffusion | drc of igm_pair_centroid |
| drain_metal | one drain strip of A in igm_pair_centroid 2 um longer | row pair_offset_centroid |
| mirror_source_strap | the Metal1 strap of one output source of igm_mirror narrowed from 210 to 160 nm | row mirror_error |

Every fault but mirror_source_strap fails as it must. That one is a listed
miss in signoff/pending, and it keeps the verdict of the primitives at
SIGNOFF OPEN. The narrowed strap adds under 1 ohm to one of the four output
fingers. At 5 uA a finger's source needs about 400 ohm to move the ratio by
0.5%, because a schematic run at tt with 100 ohm in one output finger's
source gave -0.12%. On a patched copy, `signoff sim` of the mirror bench moved
error_pct at ff_cold from -0.00092% to -0.00135%.

## Matching

The specification holds the offset that each pair's extracted layout causes,
with no mismatch, to within ±100 uV at all seven corners. The pair bench
(templates/pair.sp.j2, rendered to build/benches/pair.sp by `make benches`)
drives each pair from an ideal 40 uA tail and holds its drains at VDD
through ideal switches for the first half of a clock period. It then opens
the switches, and the drains discharge through the pair into their own
extracted capacitance. Thirteen bisection steps over ±8.192 mV find the
differential input at which both drains fall through 0.6 V at the same
moment, to 2 uV. A positive offset means that device A needs more drive. A
bisection that ends at an edge of its range prints no figure, so the row
fails.

The figures below come from `signoff run signoff/primitives.toml` at commit
cf2decc, read from build/signoff/primitives/spec/values.csv.
Each pair is extracted by Magic with resistance and capacitance.

| Corner | igm_pair_centroid (uV) | igm_pair_interdigitated (uV) | igm_pair_dense (uV) |
|---|---|---|---|
| tt | 3 | 5 | -19 |
| ss_cold | 3 | 7 | -5 |
| ss_hot | 1 | 3 | -57 |
| ff_cold | 3 | 5 | -3 |
| ff_hot | 1 | 5 | -53 |
| sf | 3 | 5 | -21 |
| fs | 3 | 5 | -19 |

The bisection resolves 2 uV, and a pair that is exactly balanced reads +1 uV.
In the same run the fault that adds 2 um of Metal1 to one drain of
igm_pair_centroid gave 1083 to 1729 uV, and the same fault on igm_pair_dense
2755 to 4137 uV, so the bench sees such an error more than ten times over.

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

The gate balance is not measured by any row. In each NMOS pair cell the gate
bar of B lies below that of A, next to the rail bar, so gate B carries more
capacitance than gate A. On the extractions of `signoff run
signoff/primitives.toml --only pex` at commit f03ae5b, read with
`python3 -m iguardmatch.balance NETLIST CELL GA GB`:

| Cell | GA (aF) | GB (aF) | GA minus GB (aF) |
|---|---|---|---|
| igm_pair_centroid | 3340.45 | 5721.06 | -2380.61 |
| igm_pair_interdigitated | 3323.15 | 5738.38 | -2415.23 |
| igm_pair_centroid_rows | 5252.60 | 7341.30 | -2088.70 |
| igm_pair_centroid_large | 5696.13 | 8863.89 | -3167.76 |
| igm_pair_dense | 2143.67 | 2564.32 | -420.65 |
| igm_pair_centroid_p | 2531.72 | 2562.03 | -30.31 |

The pair bench drives both gates from ideal sources, so the difference
cannot reach its figure. A pair whose gates are driven from high-impedance
nodes takes an offset from it. The double-tail stage's pair is such a pair,
driven from the preamplifier's diode-loaded outputs. In an earlier run with
igm_pair_dense, extracted, in place of XMI1 and XMI2, the comparator's offset
lay beyond -1 mV at every corner (signoff/pending gives the row).

The mirror bench (templates/mirror.sp.j2, rendered to build/benches/mirror.sp)
feeds IN of each mirror from an ideal 5 uA source, the comparator's bias
current, holds OUT at the voltage of IN with an ideal voltage-controlled
source, and solves the operating point. It prints the output current over
twice the reference current, less one, as error_pct (igm_mirror) and
error_cascode_pct (igm_mirror_cascode). A missing operating point, IN outside
the supply, or no output current prints no figure, so the row fails. Its
stand-in tests run it on behavioural mirrors with a known source resistance on
one side and then on the other, and hold the result to the hand value within
5%.

The figures below come from the same `signoff run` on 2026-12-20.

| Corner | igm_mirror (%) | igm_mirror_cascode (%) |
|---|---|---|
| tt | -0.0008 | -0.0086 |
| ss_cold | -0.0008 | -0.0087 |
| ss_hot | -0.0006 | -0.0076 |
| ff_cold | -0.0009 | -0.0097 |
| ff_hot | -0.0009 | -0.0091 |
| sf | -0.0007 | -0.0084 |
| fs | -0.0008 | -0.0089 |

Both lie more than fifty times inside ±0.5%. On the schematic, `signoff sim
--schematic` gave -0.00007% and -0.00016% at tt, so most of each figure comes
from the extracted wiring.

### Geometry test

The geometry test reads the GDS alone with klayout.db. For a pair that its
design calls common centroid (`pattern = "centroid"`), the area-weighted
centroids of its devices must lie within one grid (5 nm) of each other, and
the centroid of all its dummy gates must lie within one grid of the devices'
mean. It fails when such a cell yields fewer than two devices. A
common-centroid mirror is checked by gate net: the devices on each gate net
(the reference and the output, keyed by their drains) must share a centroid,
so the mirror row and the cascode row of igm_mirror_cascode are two groups.
Such a cell fails when no gate net holds two devices. In every cell
it fails on a dummy that belongs to no row, a row that lacks a dummy at either
end, and a device that lies outside a closed ring of its own tap type where
the design guards it.

The devices found must be those that the design declares. The declaration is
the list of schematic devices that the generator writes from the parameters,
so a drawing fault cannot change it. For each device (type, gate net and
diffusion nets) the count of fingers, the summed finger width and the gate
length must agree exactly. A dummy whose gate, source and drain all lie on the
rail is left out on both sides, as LVS leaves it out. A dummy whose gate is
tied to its own source is reported as such: the design never declares one,
so the cell fails with a message that names the net. A gate of n+ diffusion
inside NWell, or of p+ diffusion outside it, forms no device, and the test
names its place.

| Case | Outcome |
|---|---|
| igm_fingers_p with the Metal1 strip of its first source removed | fails: 4 devices found where the design declares 2 |
| igm_fingers_n with its left dummy gate tied to S instead of VSS | fails: the gate on S over (S, VSS) is named as a dummy tied to S, and the end-dummy check fails too |
| an NMOS array inside the n-well ring, whose well covers the array | fails: each gate is n+ diffusion inside NWell |
| an NMOS array inside an n+ tap ring whose well lies under the band only | fails: each NMOS gate lies outside every closed substrate ring |
| a design entry without its kind, with a width that is not a number, without a name, or not a table | fails with the cell and the cause |
| a cell named with `--cell` that the design file does not hold | fails: no design entry for the cell |

These cases are in tests/test_declared.py.

    python -m iguardmatch.geomtest --designs designs/primitives.toml
