# Drawn MDAC

One half's MDAC is drawn by `layout/mdac.py`, a KLayout Python script that places the kit's PCells and standard cells and draws every wire and via itself as a straight box. `make layout` runs it and writes `build/layout/mdac.gds`, which holds the five leaves (`capdac`, `bootstrap`, `mdacswitch`, `ota`, `cmfb`) and the assembly `mdac`. The other half uses the same cells. `make picture` draws `doc/mdac_layout.png` from that GDS.

![drawn MDAC](mdac_layout.png)

## How a leaf is drawn

Every leaf except the array is one or two rows of devices facing a channel of horizontal Metal4 tracks, one track a net. Each MOS PCell gets a poly gate bar under its fingers and Metal2 straps for source and drain, and its three terminals end in Metal3 pads at distinct x. A straight vertical wire joins each pad to its track: Metal3 for the row under the channel and Metal5 for the row above it, so the two sets never meet. A port's track starts at the cell's left edge, where the port is labelled, any other track starts at its first via, and every track ends at its last via. Each side's nets lie together, with a vss track between the sides and on both sides of the OTA's inputs, its tail, its `vcmfb`, each bootstrap's input and outputs, and each of the CMFB's sensing nets.

The gate wire of a switch would otherwise run up beside the wire of the node it switches, a few micrometres at 0.4 um spacing. In the bootstrap and in `cmfb` the switch gates therefore leave their devices downwards, to tracks of their own under the row: the boosted gate in the bootstrap, and the four clocks in `cmfb`. In `cmfb` this matters because its refresh capacitors are only 60 fF, so 1 fC of clock charge on `sr` or `sense` in each cycle moves the output common mode by about 8 mV.

Long resistors are cut into upright `rppd` segments in series, which LVS merges again. Standard cells stand in a row with 0.8 um gaps, their pins taken up on Metal2, and the rails, wells and implants are drawn through the gaps only.

| cell | what is where |
|---|---|
| bootstrap | eight switch fingers at the left, next to the ports, then the boost devices; p-type row above the tracks, boost capacitor at the right, the boosted gate's own track under the row |
| mdacswitch | standard cells under the tracks, the 12 p-type and 12 n-type reference switches in one row above them |
| cmfb | switches and `MC`, `MC2`, `MD` under the tracks, the five capacitors over them, the clocks' tracks under the row |
| ota | n-type row under the tracks with the input quad in the middle, p-type row and resistors above, Miller capacitors past the right end |

The OTA's input devices are each split in two (16u/0.4u, 4 fingers) and placed A B B A with a shorted dummy at each end and a substrate tap in the middle. The tap in the middle of the quad marks the OTA's axis, and a well tap in the p-type row sits on the same axis. Every device of the p side has its n-side twin mirrored at the same distance on the other side, in both rows: cascodes, output sinks, loads, p-type cascodes and the second-stage drivers.

## Capacitor array

The 20 active units of both sides sit in one array of 4 columns by 5 rows, point-symmetric about its centre, inside a ring of 22 dummy half units whose plates are both on vss. The p side holds the outer columns and the n side the inner ones, and each capacitor's two units face each other through the centre, so that each of Cf, C1, C2, C3 and the quarter pair of a side has the array's centroid. A quarter unit (4.95 um) sits in the middle of a half-unit site (7.02 um), so the pitch stays the same.

| row | column 0 | column 1 | column 2 | column 3 |
|---|---|---|---|---|
| 4 | u3a p | u3a n | cf n | cf p |
| 3 | u2a p | u2a n | u1b n | u1b p |
| 2 | qa p | qa n | qb n | qb p |
| 1 | u1a p | u1a n | u2b n | u2b p |
| 0 | cf p | cf n | u3b n | u3b p |

The top plates run on TopMetal1 only. A 1.64 um stripe joins the units of a column, the two p columns meet in a spine above the array and the two n columns in one below it, and both spines leave the array at its left. The dummy rows stand 5.2 um further out than the array's own row pitch to leave room for the spines. The bottom plates are Metal5. Each unit has a Metal5 tab into the 3.6 um channel left of its column, where its own Metal4 wire runs down and out of the array, so no bottom-plate wire runs under or beside a top-plate stripe. The two halves of Cf are joined on Metal3 under the array.

## Assembly

A column of vertical Metal5 tracks, one a net, runs through the middle of `mdac`. Each leaf's ports are the ends of its Metal4 tracks, and a Metal4 stub carries each one to its net's track. Right of the tracks sit, from the bottom up, the reference switches (`xdac`), the array, the top-plate switch `xtop`, the OTA, `cmfb`, the two shorting switches and `xcmr`. Left of the tracks, beside the array, sit the bootstrapped input and flip-around switches (`xinp`, `xinn`, `xflp`, `xfln`), turned left for right so that their ports face the tracks. The switches thus line three edges of the array: the input and flip-around switches its left edge, the reference switches its bottom edge and the top-plate switch its top edge.

The array's bottom-plate wires leave it at the bottom and turn left in a staircase, where the wire furthest right turns lowest so that no turn crosses another wire. The global tracks keep each side's nets together, the outputs next to the shared nets in the middle and the static references at the outer ends. The two summing-node tracks are the rightmost, 3 um from each other and from the references, and reach the array's spines on TopMetal1.

## Results

DRC, LVS and extraction come from the CI run of 2026-12-20 on commit 2e9901f (`signoff run
signoff/mdac.toml` in a clean clone), on the layout with 2.4 kohm nulling resistors and 490 fF boost capacitors. Every
cell has zero errors in the kit's KLayout deck and its Magic extraction matches its schematic in
netgen, `mdac` against `spice/mdac.sp` with the leaves' netlists below it. The planted fault
`tests/faults/mdac_c1_on_cf.patch`, which lands one C1 unit on Cf's wire, fails LVS in the same
run, and the row `settling` is met at every corner on the extracted assembly through
`mdac_settling` (0.125 mV at worst, ss, 0 C). That configuration ended SIGNOFF PASS.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| capdac | 5779 | 205.2 |
| bootstrap | 1911 | 172.8 |
| mdacswitch | 7306 | 1008.2 |
| cmfb | 2727 | 169.0 |
| ota | 6420 | 656.3 |
| mdac | 106084 | 4268.3 |

Area is the bounding box (`CELL.area_um2`) and wiring is the extracted capacitance that signoff prints (`CELL.wiring_fF`), capacitance only. In the extracted `mdac` of the layout before the CMFB's diode and cascode went to single fingers (`signoff run signoff/mdac.toml -j 2`, 2026-12-20), the summing nodes carry 84.1 fF (sump) and 98.9 fF (sumn) of wiring, most of it to the vss shields, and each couples 0.04 fF to `resp` and less than 0.01 fF to `resn`. The n-side node is larger because its track climbs past the array to the OTA. Each unit of the array has about 0.7 fF from its bottom plate to its own top-plate stripe, quarter units included.

With the layout keys in `signoff/haysplit.toml`, a testbench that holds a half simulates the whole extracted `mdac`, and the amplify-phase testbenches simulate the extracted leaves (the run folder's `cells.spice` says "extracted by Magic" for each).

| row | tt, 0 C | tt, 70 C | run |
|---|---|---|---|
| settling: residue error 40 ns into amplify (mV) | 0.036 | 0.012 | extracted, CI |
| cmfb_settling: output common mode 40 ns into amplify (mV) | 3.8 | 6.0 | extracted, CI |
| ota_gain: lowest open-loop gain (dB) | 70.77 | 65.89 | extracted leaves, CI |
| settling (mV) | 0.0056 | 0.0060 | schematic |
| cmfb_settling (mV) | 2.1 | 4.7 | schematic |

The extracted rows come from the CI run of 2026-12-20 named above, the schematic rows from
`signoff sim signoff/haysplit.toml ... --schematic --corner tt,ss,ff --samples 0` of the same day
on the same circuits. The schematics no longer hold their estimated wire loads.

The first extraction left the output common mode 12 mV above 600 mV at tt, 70 C (14.5 mV in
the settling run), against 5.5 mV on the schematic. The notes on the drawn MDAC trace how the
clock charge on the CMFB's nodes first put it 12 mV low and how moving the switch gates removed
that, and how the CMFB's diode and cascode, drawn with more fingers than the schematic, gave the
rest; drawn as single fingers they give the figures above.

Because the amplify testbenches simulate the extracted OTA, the planted fault
`tests/faults/ota_miller_small.patch` shrinks the Miller capacitors in the layout script as well
as in the schematic, and its build remakes the layout. In the first CI run of these circuits
(2026-12-20, commit c90fe05) the patched copy's phase margin fell to 34.5 deg at tt and 36.8 deg
at ff, but its loop bench found no operating point at ss, and signoff counts a row with a void
run as not measured rather than failed, so the fault was not counted as caught. The loop bench
now seeds the first stage, `vcmfb`, the sense node and the OTA's tail as the gain bench does. In
the CI run on commit 2e9901f the patched copy gives 34.5, 39.0 and 36.8 deg at tt, ss and ff and
the fault is caught, and the unpatched loop gives the same margins as before at every locked and
crossed corner.
