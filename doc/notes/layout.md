# Drawn MDAC: failures met while drawing it

Each of these was met on the way to a clean `signoff run signoff/mdac.toml --only drc,lvs` and is fixed in `layout/mdac.py`.

## Two rows, one channel
The first bootstrap had its n-type and p-type rows both dropping Metal3 wires into the tracks between them. Where a wire from above and one from below shared an x, they touched, and LVS reported `out3` and `vdd` shorted. The row above the tracks now comes down on Metal5, so the two sets of wires never meet.

## Implants across a flip-flop
Wells and implants drawn along the whole standard-cell row went through `sg13g2_dfrbp_1`, whose wells are not a plain band, and turned one of its n-type devices into a p-type one (LVS: 79 p-type devices against 80). The bands are now drawn across the gaps between cells only.

## Half-grid vias
Vias centred on the kit's pin rectangles landed on a 2.5 nm grid and drew 0.185 um cuts. Every via centre is now snapped to the 5 nm grid before its cut is drawn.

## Latch-up in the input quad
The quad of input devices with its dummies is about 40 um long, and its middle lay more than 20 um from the taps at its ends (LU.b). A substrate tap now sits on the quad's axis.

## Staircase that crossed
The array's bottom-plate wires turn left in a staircase under it. Cf's wire ends 1 um lower than the others, because its two halves are joined there, and its turn fell below those of wires to its right, whose turns then crossed it. LVS found four nets fewer in the layout. Every turn is now counted from the lowest wire end.

## Floating dummies
The Metal5 bar meant to join the left dummy column ran 2 um outside the corner dummies, and the assembly never joined the ring to vss. LVS could not see either, because dummies with both plates on one net drop out of the comparison. We found them in the extracted netlist (two dummies on an unnamed net, and later a Metal5 net with 5.7 fF to sump). The bar now overlaps every dummy in the column and the ring has its own vss port. Reading the extraction for unnamed nets is worth doing after every change to the array.

## Miller capacitor over the inputs
The OTA's first Miller capacitor sat over the left end of its tracks, so its `outp` plate lay over the input tracks. The extraction gave 0.73 fF from `inn` (sump) to `outp`, which is in parallel with Cf and would lower the gain by about 0.5%. Both Miller capacitors now sit past the right end of the input tracks, and the coupling is 0.04 fF on each side.

## Saturation probes in the gain testbench
The gain testbench reads `@n.xota.xm9p.nsg13_lv_pmos[vds]` and three more device probes. The extracted OTA is flat and finger by finger (X0, X1, ...), so ngspice stops on those names and the row gives no value. The gain itself needs none of them: a copy of the testbench without the four probes ran on the extracted leaves. The testbench needs those probes made optional, or taken from node voltages, before the row can run on the layout.

## Neighbouring tracks of the two sides
The first assembly sorted the global tracks by name, so `resp` ran beside `resn`, `o1p` beside `o1n` and `sp` beside `sn`, and the OTA's channel had the same pairs side by side (`outp` and `outn`, `zp` and `zn`). The extraction gave 63 fF between the two outputs and 33 fF from `resp` to the other side's compensation node `zn`. The settling testbench on that extraction (`signoff sim signoff/haysplit.toml settling --corner tt --samples 0`) gave 0.53 mV of residue error 40 ns into amplify at 0 C, against 0.011 mV on the schematic. Each side's nets now lie together, in the OTA and in the assembly, with a vss shield between the sides, and the same run gave 0.055 mV.

## Boosted gate beside the input
In the bootstrap's channel the boosted gate track ran beside the input track. In `xcmr` the input is vcm, and the extraction gave 10.6 fF from the gate to vcm, so each falling gate kicked vcm just as the CMFB capacitors sampled it. With the side-by-side tracks fixed, the output common mode still settled 12 mV low (588 mV against 600 mV on the schematic) and `cmfb_settling` read 15.2 mV at tt, 0 C. A vss shield now separates the gate track from the input track.

## Clock charge on the CMFB nodes
That shield did not move the common mode. The rest came from the switch gates: each device's gate wire ran up to its track 0.6 um from its source wire, so the extraction gave 1.2 fF from `p2` and 1.0 fF from `p1b` to `sr`, 1.3 fF from `p2b` to `sense`, and 3.3 fF from `xcmr`'s boosted gate to each of `sp` and `sn`. The refresh capacitors are 60 fF, so about 1.5 fC of clock charge each cycle takes some 12 mV of output common mode to cancel. The gates of the `cmfb` switches and of the bootstrap fingers now reach their devices from tracks under the row, and, with the bootstrap's p-type row moved over its core so that the boosted gate's upper track no longer runs beside the output tracks, those couplings are 0.06 fF, 0.08 fF and 0.2 fF.

## Output track beside a summing node
With the global tracks grouped by side, the n group ended next to the sumn track, and `resn` ran 5.4 um from it for 56 um. The extraction gave 0.52 fF from sumn to `resn`, which lies in parallel with Cf on the n side only and would lower that side's gain by about 0.3%. The outputs now sit next to the shared nets in the middle and the static references next to the summing nodes, and the coupling is below 0.01 fF.

## Sensing nets side by side in the CMFB
In `cmfb` the track `sr` lay between `sp` and `sn` and `sense` between `outp` and `outn`, but the tracks ran to different lengths, so the two sides coupled 7.6 fF and 9.6 fF onto `sr`. The common mode then settled about 3 mV apart after positive and negative residues. Each of these tracks now has a vss track on both sides.

## Fingers that the schematic did not have
After the couplings above were gone, the extracted MDAC's output common mode still settled about
6 mV above 600 mV at tt, 0 C and 12 mV above at 70 C, against 0.5 mV and 5 mV on the schematic,
so `cmfb_settling` read 7.4 mV and 14.5 mV. Deleting every extracted capacitor from the MDAC moved
it by only 1 mV, so the wires were not the cause. Simulating the schematic MDAC with one extracted
leaf at a time put all of it in `cmfb` (8.9 mV of final common mode at tt, 27 C against 2.9 mV).
The script had drawn the diode `MD` as two 3 um fingers and the cascode `MC2` as four 4 um
fingers, where the schematic has one finger each. LVS merges parallel fingers, so it passed, but
a narrower finger has another threshold. `MD` sets the OTA loads through a mirror whose other side
has 6 um fingers, and `MC2` sets the drain of `MC`, so both moved the current `MC` must carry and
with it the common mode that the loop settles to. Both devices are now drawn as in the schematic,
one finger each. The same leaf-by-leaf run then gives 3.1 mV, and the extracted MDAC 1.6 mV at
0 C and 7.7 mV at 70 C (`signoff sim signoff/mdac.toml mdac_settling --corner tt`, 2026-12-20).
