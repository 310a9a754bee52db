# Common-mode error of the CMFB replica

The switched-capacitor CMFB holds the output common mode at vcm plus the difference between the sense voltage that the loop needs and `vcmref`. `vcmref` comes from a replica of `MC` in `bias`, so any difference between the replica and `MC` lands 1:1 on the output common mode.

With a plain diode `MNR` the replica had about 0.35 V across it while `MC` had between 0.2 and 0.8 V, and the common-mode error spread from -16 to +15 mV over the corners. A cascode on vcm inside `cmfb` helped but still left 0.1 to 0.2 V of Vds difference.

Both `MC` and the replica now sit under identical cascodes whose gate is `vcasc` (about 0.5 V from a long diode in `bias`), with `MNR` diode-connected through its cascode. The gain bench's DC common mode is now between -5.8 and +3.8 mV at all six points. What remains is mostly the ratio between the OTA loads and `MD`, whose Vds differ (0.27 V against 0.5 V).
