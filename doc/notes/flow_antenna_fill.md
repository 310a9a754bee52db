# Flow: antenna diodes into filled rows

The first complete route of the engine (sign-off bench run of 2026-12-20) ended with no
violation after 54 minutes, and the flow then stopped with DPL-0036: the antenna repair after
detailed routing added two diodes (ANTENNA_7, ANTENNA_8) that could not be placed, because the
filler cells had already taken every free site before detailed routing. The configuration now
sets `SKIP_ANTENNA_REPAIR_POST_DRT = 1`. Diodes are still inserted at global routing (six in
that run), and any antenna violation left after detailed routing is counted in `violations`.
This change has not been run yet.
