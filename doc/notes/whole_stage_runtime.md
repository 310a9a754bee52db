# Whole-stage run time

The first `full` run at tt took 17 minutes on one core, against the 10 minutes we planned. With
rusage on a 500 ns slice, the operating point took 27 s and each transient iteration about 18 ms,
almost all of it in the PSP model evaluation of about 1600 transistors. Nearly 2000 time points
per microsecond were taken at 4.7 Newton iterations each, driven by the comparator and logic edges.

What we changed: the tran step that also capped the time step went from 0.1 ns to 1 ns
(the residue is read 40 ns into p2, long after the edges), reltol is 1e-3 in this bench alone
(0.5 mV on the residue, a tenth of a backend LSB), the next stage's phases come from bench
sources rather than a second phase generator, and the CMFB's p2 switch is the last finger of the
flip-around switch rather than a bootstrap cell of its own.

With these changes a tt run still took 17 to 18 minutes, and about 21 minutes once the
comparators gained their input network, each time with other runs sharing the machine. What we
did not change yet: the comparators hold about a third of the transistors (51 each), and the
standard-cell decode of `mdacswitch` another fifth. Trapezoidal integration with a looser trtol
was about 1.3 times faster on a 500 ns slice, and reltol of 2e-3 with a 2 ns step cap about 1.25
times; neither was adopted yet.

With the drawn MDAC the CI run of 2026-12-20 took 16.6 to 20.4 minutes a corner. ngspice's KLU
solver (`.options klu`) then brought a run at tt down to 11.8 minutes, six other simulations
sharing the machine, with the same figures to the last printed digit (1.07 LSB, 0.39%,
1.461 mW; `signoff sim signoff/haysplit.toml full --corner tt`, 2026-12-20). The same solver was
about 1.3 times faster on the settling bench. It gave no gain on the common-mode start bench,
whose source stepping then failed at ss in the CI run of 2026-12-20 and fell back to a transient
operating point, and it left the gain bench's operating points with singular-matrix warnings;
those two benches and the noise bench keep the default solver.
