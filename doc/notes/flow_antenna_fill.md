# Flow: antenna diodes into filled rows

The first complete route of the engine (sign-off bench run of 2026-12-20) ended with no
violation after 54 minutes, and the flow then stopped with DPL-0036: the antenna repair after
detailed routing added two diodes (ANTENNA_7, ANTENNA_8) that could not be placed, because the
filler cells had already taken every free site before detailed routing.

The next run (2026-12-21, spread placement, four cores) skipped the repair after routing
(`SKIP_ANTENNA_REPAIR_POST_DRT = 1`) and repaired antennas once more with a 30% margin just
before the fill. It finished in 24 minutes with three violations: one antenna net and its pin
left after detailed routing, and a max fanout of 13 against 8 on a buffer's net, which held its
seven gate inputs and six antenna diodes, all of them from the repairs at global routing.

The repair with the margin now runs right after global routing (`flow/post_grt.tcl`), followed
by a fanout repair of the nets that the diodes loaded, with their global routes redone. Any
violation that remains after detailed routing is still counted in `violations`.
