# OTA, CMFB and bias

## Amplifier

`ota` is a two-stage Miller amplifier. The first stage is a telescopic cascode with an NMOS input pair (32u/0.4u, gm1 about 1 mS at 55 uA per side) and PMOS loads. Each first-stage output drives a PMOS common-source stage (72u/0.2u) with an NMOS current source, and a 0.35 pF `cap_cmim` in series with a 2.4 kohm `rppd` compensates each side (1.3 kohm until the crossed corners; see the note on phase margin at the slow corner, hot). A rise at `inp` raises `outp`, so in the flip-around MDAC the top plate whose Cf goes to `outp` connects to `inn`.

Every current comes from the 20 uA that the bias cell pushes into `ibias`, where the diode `MB0` sets the tail (6x), the output sinks (6x each) and two 10 uA bias branches. The cascode gates are replicas plus an I*R drop. The NMOS cascode's replica hangs from the tail node through 16 kohm, so the input pair keeps about 0.16 V of Vds whatever the input common mode is. The PMOS cascode's replica sits under 27 kohm from vdd, which leaves about 0.27 V across the loads.

The loads' gates are `vcmfb`, the gate of a PMOS diode in `cmfb` that is a quarter of one load. The output common mode is therefore set by the current that `cmfb` draws through that diode.

## Common-mode feedback

`cmfb` is a switched-capacitor loop in the usual arrangement. Two 40 fF capacitors sense the outputs onto the gate of `MC` (node `sense`), and two 60 fF capacitors, shorted together at their `sr` plate, are charged between vcm and `vcmref` in p1 and put across the sense capacitors in p2. `MC` sits under a cascode on `vcasc` and pulls the diode `MD`, whose gate is `vcmfb`. `vcmref` and `vcasc` come from a copy of `MC` and its cascode in `bias`, so the loop settles where `MC` carries its nominal current and the outputs sit at vcm.

The two switches at `sr` pass about 0.3 to 0.45 V and are plain NMOS with half-size dummies. The switches at `sp` and `sn` pass 0.3 to 0.9 V and must be bootstrap fingers at the MDAC level. A 1.2 pF capacitor from `sense` to vss keeps the common-mode loop well below the pole of `MD` and the load gates.

## Bias

`bias` is a beta multiplier (K = 8, 27 kohm `rppd`, 5 uA per branch at 27 C) with a weak pull-up and a pull-down on the PMOS gate as start-up. It mirrors 20 uA to each OTA and makes three voltages. `vcmi` is a copy of the input pair device standing on a copy of the tail drop, with a 2 pF reservoir. `vcmref` is the diode copy of `MC` and its cascode, with a 300 fF reservoir. `vcasc` is a long NMOS diode at about 0.5 V. The currents rise about 1.2 times from 0 to 70 C, as a constant-gm reference does.

## Ports

| cell | port | direction | what it expects |
|---|---|---|---|
| ota | inp, inn | in | summing nodes, common mode at vcmi |
| ota | outp, outn | out | residue, common mode 0.6 V, linear over +-0.6 V differential |
| ota | o1p, o1n | inout | first-stage outputs (0.6 to 0.86 V), shorted together in p1 |
| ota | vcmfb | in | from `cmfb` |
| ota | ibias | in | 20 uA into the pin at 27 C (16 to 26 uA over the corners) |
| cmfb | outp, outn | in | OTA outputs |
| cmfb | vcm | in | 0.6 V reference, not used inside this version |
| cmfb | vcmfb | out | to the OTA |
| cmfb | p1, p1b, p2, p2b | in | non-overlapping phases and their complements, full swing |
| cmfb | vcmref, vcasc | in | from `bias` |
| cmfb | sp, sn | inout | switched-capacitor plates: to vcm in p1, to outp and outn in p2, through bootstrap fingers |
| cmfb | sense | inout | sense node, for the DC holding resistor of benches only |
| bias | ibias_a, ibias_b | out | 20 uA into each OTA's `ibias` |
| bias | vcmi | out | 0.55 to 0.64 V over the corners |
| bias | vcmref, vcasc | out | to both CMFB cells |

## Results

The figures of these cells are those of the `ota_gain`, `loop`, `noise`, `startup`, `cm_startup`
and `settling` rows in the Results table of the haysplit overview, from the schematic and, once
the MDAC was drawn, from its extraction. The
start-up delay is the worse of a 100 us supply ramp and a start from the zero-current state with
the supply up. From the zero-current state the start-up circuit needs about 70 ns at every
corner. On the ramp the current follows the supply within 2% from about 1.09 V at ss, 0 C,
because it rises about 0.4% per 10 mV of supply (see the note on bias start-up).

The common-mode loop starts from either rail of its sense node. With the sense node at 0 V or at
VDD after power-up, the output common mode is within 10 mV of VCM after 10 or 15 conversions at
tt, ss and ff, against 20 allowed (see the note on common mode at start-up).

The two output sinks are identical, and so are the currents of the two sides. `ota_devices`, which
runs on the schematic alone because an extraction renumbers the devices, reads 130.9 uA in each
output stage at ss, 0 C and 204.3 uA at ff, 70 C with the outputs at mid swing (`signoff sim
signoff/haysplit.toml ota_devices --schematic --corner ss,ff`, 2026-12-20). At +-0.6 V the tightest
output device keeps 0.10 V of Vds above Vdsat at ss, 0 C (the PMOS driver on the high side) and
0.13 V at ff, 70 C (the sink on the low side).
