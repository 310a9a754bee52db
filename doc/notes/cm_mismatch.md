# Common-mode offset of a mismatch sample

The first settling mismatch run left the output common mode of sample 1 at 11.2 mV from VCM,
40 ns into p2, against the 10 mV that the `cmfb_settling` row allows at the nominal corners. The
settling bench now prints the common mode at the end of each amplify phase too (`cm_final_mv`).
For sample 1 at tt that reads 10.8 mV after 150 ns, against 10.0 mV at 40 ns (schematic,
`signoff sim signoff/haysplit.toml settling --corner tt --samples 2`, 2026-12-20). The error is
therefore static, not a loop that settles late.

In steady state the switched capacitors of `cmfb` hold the same charge in p1 and in p2, so the
loop settles where the output common mode less VCM equals the sense node less `vcmref`. The
sense node in turn sits where `MC` carries the current that balances the OTA's loads, and
`vcmref` is the gate of its replica in `bias`. Every threshold mismatch between `MC` and its
replica (4u/1u each, 2.8 mV sigma for the pair), and each mismatch that changes the current `MC`
must carry (the `MD` diode against the OTA loads, the output sinks against the tail), appears
at the output common mode without attenuation.

The differential residue does not see it directly, since the next stage samples differentially.
The cost is 11 mV of the output stage's headroom at one end of the swing, which we did not run
separately. The row is held at the nominal
corners, where the static part is 1.8 to 5.6 mV. A larger `MC` and replica would shrink the
spread if a later stage needs a tighter common mode.
