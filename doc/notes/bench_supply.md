# Benches that kept their own supply

Every deck started with `.param vdd=1.2`. signoff writes the corner's supply as a `.param` ahead of
the deck, and the deck's own line came after it, so ngspice took the deck's value. Every bench
therefore ran at 1.2 V whatever the corner, and the slow (1.14 V) and fast (1.26 V) figures of the
earlier runs were taken at the typical supply. A run of the gain bench's deck at ss, 0 C shows it:
`vcmfb` sits at 0.579 V with the corner's 1.14 V and at 0.638 V with the deck's 1.2 V.

The decks now leave `vdd` to signoff. Every figure at ss and ff in the overview is from a run after
this change.

The same change showed a second operating point of the gain bench at ss, 0 C and 1.14 V: the first
stage collapsed to ground, the loads off and both outputs at 1.13 V. The bench's holders keep
that state at DC, where the switched CMFB would leave it within a few cycles. The gain and device
benches now seed the operating point near the intended one (`.nodeset` on the outputs, the first
stage, `vcmfb`, `sense` and the tail) and void the figure if any output lands more than 10 mV
from its target, where before only the mid-swing point was checked.
