# Common-mode loop ringing

A 50 fC kick into both outputs rang for several periods at ff, 70 C (65% undershoot with a 200 fF attenuator on the sense node). Two things cost phase. The PMOS diode `MD` drives about 0.3 pF of load gates, a pole near 100 MHz. The input common mode also feeds back positively: the summing nodes follow the outputs through Cf, the tail node follows the inputs, and the tail's finite output resistance turns that into first-stage current. A Middlebrook break at `vcmfb` therefore reads close to 180 degrees at low frequency and gives no usable margin.

We lowered the loop crossover with a 1.2 pF attenuator `CATT` from the sense node to vss. The undershoot is now about 20% at ff, 70 C and 14% at ss, 0 C, and the common mode is within 5 mV of its final value 20 ns after the kick. A larger `MD` would move the mirror pole up but costs current in `bias`, which is close to its 0.1 mW budget.
