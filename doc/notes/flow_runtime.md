# Flow: run time of the trim engine

We aimed at a flow run of under 15 minutes on two cores. A throwaway design with the engine's
ports and about 2000 cells (after repair) took 12 minutes, 9.5 of them in detailed routing.
The engine itself synthesises to 13,975 cells (215,300 um2), and after clock tree synthesis
and hold repair it holds 1,693 registers, 400 clock buffers and 624 hold buffers on a die of
819 um square. In the sign-off bench run of 2026-12-20 (`signoff sim signoff/haysplit.toml flow
--corner tt`, two cores, other runs sharing the machine), synthesis took 1.6 minutes,
floorplan and placement 3 minutes, clock tree and its timing repair 1.4 minutes and global
routing 5.5 minutes, of which pin access took 3.3. Detailed routing then spent 17 minutes
on its first pass, which left 5,771 violations, most of them Metal2 shorts (2,361) and Metal2
spacing (1,493). The second pass took 12.7 minutes and left 2,453, the third 12.8
minutes and left 2,296, and the route was clean after twenty passes and 54 minutes.

What we did not change yet: the bench's bound is two hours, not the 15 minutes we planned. The
sub-cell store (728 flip-flops of sums, 104 of sample counts and 351 of cell ranges and splits,
read through shared multiplexers) is most of the area and of the routing. Higher utilisation
would shorten the wires but crowd Metal2 further, and a latch or memory macro for the store
would change the RTL.

We then spread and padded the cells (PLACE_DENSITY 0.40 in place of 0.55, two sites of padding
in global and one in detailed placement, 30% utilisation in place of 35%) and gave the flow
four cores. The first routing pass then left 4,244 violations in 3.9 minutes and the route was
clean after 11.8 minutes, and the whole flow took 24 minutes (`NUM_CORES=4 bash flow/run.sh`,
2026-12-21, the machine otherwise lightly loaded). The die grew to 882 um square.

The flow bench then asked for every core with `NUM_CORES=$(nproc)`. In the first CI run of that
setting the flow ran on one thread (`ORD-0030 Using 1 thread(s)` in every step): signoff sets
`OMP_NUM_THREADS=1` for each run it starts, and `nproc` obeys that variable. The run was stopped
once this was seen. The bench now counts the cores with `getconf _NPROCESSORS_ONLN`, which
ignores it (8 here with `OMP_NUM_THREADS=1`). The flow gave the same figures on four, six and
eight cores (page Trim engine hardening, runs 7, 8, 9 and 12), so the core count moves only its
time.
