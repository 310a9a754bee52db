# dac bench: operating point at 0 C

With phasegen, two bootstraps, mdacswitch and capdac together, ngspice could not find the operating point at ss, 0 C. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient stopped with "timestep too small". Each cell alone converged (phasegen needed source stepping at ss). The deck now sets `rshunt=1e12`, which lets source stepping finish. Its 1 Tohm per node changes a 100 fF node by a time constant of 0.1 s, far beyond the 610 ns run. Larger decks that hold the standard-cell logic will likely need the same option at the slow corner.
