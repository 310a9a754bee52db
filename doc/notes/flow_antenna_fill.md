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

That third run still ended with three antenna nets and their pins (6 violations), because with
the rows filled before detailed routing no repair could follow the route. The fourth run
(`NUM_CORES=6 bash flow/run.sh`, 2026-12-21, settings otherwise as the third) went back to the
stock order: no filler before routing, the stock antenna repair after detailed routing, the
fillers after it. The route was clean after four passes with the same 4,243 violations in the
first; the repair then found 3 antenna violations, inserted 3 diodes into free sites, and the
incremental route was clean after four more passes; the antenna check after it found 0 nets
and 0 pins, and slew, capacitance and fanout were clean: `violations = 0`, worst slack
0.088 ns, 24.2 minutes. The margin repair at global routing stays, so that the repair after
routing has few nets to mend.

With the clock-gated engine the same order left no antenna, but the diodes of the repair after
routing then broke the fanout limit on the long write bus of the sub-cell store (up to six on one
net). Holding the fanout repair at global routing one load under the limit, a larger margin at
global routing, a wire-length limit and a repair by jumpers after routing were each tried (page
Trim engine hardening, runs 6 and 8 to 11); only the engine whose store gates take the
free-running clock routed clean (runs 7 and 12), and that engine stands.
