# Finger array beside the kit's generator

The side-by-side script draws one NMOS twice. One copy comes from the finger
array of iguardmatch. The other comes from the Magic device generator that is
part of the IHP SG13G2 kit. The script times both drawings and runs the kit's
KLayout DRC deck on both cells through signoff.

The device is an sg13_lv_nmos with 2 fingers, each 2 um wide and 0.5 um long.

| Cell | Generator | Settings | Size (um) |
|---|---|---|---|
| igm_sbs_fingers | `FingerArray` and `ArrayLayout`, written by `iguardmatch.layout.magic.write_cell` | dummies 0, tap True | 2.12 x 4.09 |
| igm_sbs_kit | `magic::gencell sg13g2::sg13_lv_nmos` in batch Magic | w 2, l 0.5, nf 2, m 1, guard 1, conn_gates 1, topc 0, botc 1, viagate 0 | 3.14 x 3.35 |

These kit settings bring its cell as close to the finger array as they can.
The finger array has a substrate tap row under its gate bar. The kit has no
tap row, so guard 1 draws its tap ring, which is the closest match.
conn_gates 1 with botc 1, topc 0 and viagate 0 gives one gate bar on Metal1
below the row, as in the finger array. All other kit parameters keep their
defaults, so the kit's source and drain strips carry Metal2 over Via1. Note
that the kit's w is the width of one finger.

## Running it

Run the script from the project root:

    python3 scripts/side_by_side.py

You need `$PDK_ROOT` (the folder that holds `ihp-sg13g2`), plus `magic` and
`signoff` on the path. The script writes only under `build/sidebyside/`:

| Path | Contents |
|---|---|
| `gds/`, `mag/` | both cells (the kit's `.mag` set includes its generated device cell) |
| `tcl/` | each Magic script and its log |
| `netlist/` | one subcircuit per cell, `XM1 D G S VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=2` |
| `sidebyside.toml` | the signoff configuration |
| `summary.json` | date, tool versions, kit settings, times, sizes and DRC results |

signoff writes its own report to `build/signoff/sidebyside/report.json`, so
runs of `signoff/primitives.toml` do not touch it. `--kit-param KEY=NUMBER`
changes one parameter of the kit's generator or adds one. You can repeat it.

The script works in this order:

1. It finds the kit's Magic start-up file and the Tcl file that defines
   `sg13g2::sg13_lv_nmos_draw`, and then looks for `magic` and `signoff`. A
   wrong kit name (for example `--kit nokit`) stops it at this step with the
   missing path.
2. It draws the finger array. The Python time covers `FingerArray` and
   `ArrayLayout`. The Magic time covers `write_cell`, which writes the Tcl,
   runs Magic's own DRC, and saves the `.mag` and the GDS.
3. It draws the kit's cell. The Python time covers writing the Tcl. The Magic
   time covers
   `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build/sidebyside/tcl/igm_sbs_kit.tcl`.
   That script calls the generator and places the top-cell ports G, D, S and
   VSS on Metal1 over the kit's own labels G, D0, S1 and B. It then writes the
   GDS. The drawing fails when Magic reports an error, when one of those kit
   labels is missing, or when the kit's check procedure changed a requested
   parameter.
4. It reads each GDS with KLayout. The drawing fails when any port has no
   Metal1 or Metal2 label in the top cell.
5. It writes the configuration and runs `signoff validate` on it. Then it runs
   `signoff run build/sidebyside/sidebyside.toml --only drc` and reads the DRC
   items of both cells from `report.json`.

The script exits with 1 in these cases:

- either drawing could not be done
- signoff refuses the configuration
- the report is missing, older than the run, or not JSON
- the report has no DRC check, or has no DRC item for a cell
- an item is neither a pass nor a failure with a rule name

DRC violations count as results. The script prints them and still exits
with 0.

The Tcl scripts and the Magic logs in `build/sidebyside/tcl/` contain the
machine's absolute paths, just as `write_cell` writes them.

## Configuration

signoff ran a configuration kept outside `signoff/`. With `--only drc` it also
ran a configuration that had only the tt corner. However, `signoff validate`
refused that form with "the [[corner]] entries need a typical corner and two
different extremes of process". The smallest legal form found adds ss_hot (ss,
125 °C) and ff_cold (ff, -40 °C), with all three corners at 1.2 V, as in the
primitives' specification. It needs no `[[spec]]` row. With `--only drc`,
signoff leaves out the lock check, which asks for a locked limits file of the
configuration's name. That check was not run.

## Results

The run was made on 2026-12-20 at 08:18 UTC.

| Tool | Version |
|---|---|
| Python | 3.11.7 |
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| signoff | 1.6c |
| ihp-sg13g2 Magic technology | 1.0.0 |

| Cell | Python (s) | Magic (s) | Total (s) | DRC (kit deck) |
|---|---|---|---|---|
| igm_sbs_fingers | 0.0003 | 0.817 | 0.818 | no violation |
| igm_sbs_kit | 0.0009 | 0.662 | 0.663 | pSD.j, 2 markers |

In this run the finger array took 1.23 times as long as the kit's generator,
both in total and for the Magic runs alone. The figure comes from one run on a
machine that other jobs were using. Eight other runs of the script on the same
day, some of them with other kit settings, gave ratios from 1.14 to 2.05.

On both sides the Python work takes less than a millisecond, so the Magic runs
set the ratio. Most of each Magic run is start-up. An empty Magic script with
the kit's technology took 0.60 to 0.68 s (three runs, outside this script).
`write_cell` also runs Magic's own DRC before it writes the GDS, and the kit's
script does not. A copy of the finger array's Tcl without the DRC lines took
0.65 to 0.71 s, against 1.10 s with them (three runs each, outside this
script).

Both pSD.j markers ("Min. pSD space to NFET gate not inside ThickGateOx =
0.30") are in the kit's cell, at (1.83, 2.7) and (0.95, 2.7) um, on the upper
ends of the two gates. With topc 0 the generator puts the inner edge of the
ring's pSD 0.22 um above the gates, which is below the 0.30 um that pSD.j
requires. The finger array has no marker.

## Other settings of the kit's generator

The same script was run with `--kit-param` on the same day. The finger array
had no DRC marker in any of these runs.

| Settings changed | DRC of igm_sbs_kit | Size (um) |
|---|---|---|
| topc 1 | no violation | 3.14 x 3.54 |
| topc 1, viagate 100 (the kit's defaults for both) | M2.b, 6 markers | 3.14 x 3.54 |
| guard 0, conn_gates 0, topc 1, viagate 100 | not drawn | |

The M2.b markers ("Min. Metal2 space or notch: 0.21 μm") lie between the
Metal2 over the gate contacts and the Metal2 on the source and drain strips.
With guard 0 and conn_gates 0 the kit labels its gates G0 and G1 and draws no
ring, so the labels G and B are missing. The script stops with "kit generator:
IGM-KIT-NOLABEL G; IGM-KIT-NOLABEL B".

## Limits of the comparison

With two fingers, the kit's cell labels only one of its two outer strips (D0).
No metal connects the two outer strips, so the drain is in two pieces and the
right-hand piece has no label. DRC does not depend on this, but LVS would.
LVS, extraction and the benches were not run on either cell. The finger array
is drawn here without end dummies. Its sign-off cells have one dummy at each
end.
