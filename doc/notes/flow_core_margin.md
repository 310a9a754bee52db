# Flow: power ring outside the die

With `CORE_MARGIN = 10` the power grid step failed with PDN-0351: the kit platform's ring on
TopMetal1 and TopMetal2 (two 5 um straps with 2 um spacing, 4.5 um from the core) did not fit
between core and die by about 6 um. The configuration now keeps the platform's margin of
17.5 um, which the ring was drawn for.
