# phasegen: first-cut timing misses

One dlygate4sd3 in each feedback path gave 0.73 ns of non-overlap at tt, short of the intended 1 ns. Two in series give 1.02 and 1.08 ns at tt, 1.31 and 1.38 ns at ss and 0.85 and 0.89 ns at ff.

A single dlygate4sd2 made p1e lead p1 by only 0.16 ns at tt. A dlygate4sd3 followed by a dlygate4sd2 gives 0.51 ns at tt, 0.62 ns at ss and 0.44 ns at ff.

inv_8 output drivers behind inv_2 gave 240 ps edges into 300 fF at tt. inv_16 behind inv_4 gives at most 185 ps at ss.
