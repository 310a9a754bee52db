Design review
=============

The plan was reviewed before any design work, and again later from the plan
and the specification alone. Each row below is a failing case that held for
the plan, with its severity, the fix we took, and the run that covers it. A
run named here is a bench of ``signoff/haysplit.toml`` unless said otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Constant-gm bias raises the OTA currents 1.3 to 1.4 times from 0 to
       70 C, so the gain at +-0.6 V falls to 51 to 54 dB at ss, 1.14 V, 70 C
       if it is budgeted cold.
     - blocking
     - Gain budgeted at ss 1.14 V and ff 1.26 V at 70 C, output devices
       kept at Vdsat of 0.10 V or less when hot.
     - ``ota_gain`` at 0 and 70 C at every corner, printing each output
       device's Vds - Vdsat.
   * - R2
     - A plain NMOS next-stage switch is off above 0.5 to 0.75 V, so the
       OTA would see a load that depends on the sign of the residue.
     - major
     - The benches load each output with a ``bootstrap`` switch closed in
       p2 and 330 fF of cap_cmim.
     - ``settling`` prints the load capacitor's error beside the output's;
       ``full`` and ``loop`` carry the same load.
   * - R3
     - Mid-rail switches have no overdrive at ss, 0 C, 1.14 V. The
       flip-around switch alone would cost 24 to 50 degrees of phase margin,
       and a VCM DAC state would miss 3 ns.
     - major
     - Every switch between 0.4 and 0.8 V is a ``bootstrap`` cell. The DAC
       has no VCM state: a unit's two half units take one reference each
       for zero.
     - ``switch`` bench at ss, 0 C, 1.14 V (Ron from 0.3 to 0.9 V);
       ``loop`` includes the flip-around switch.
   * - R4
     - Open in p1 with its inputs at vcmi, the OTA's own offset saturates
       its first stage, and p2 starts 0.1 V or more away from zero.
     - major
     - Both the first-stage outputs and the outputs are shorted in p1.
     - ``settling`` prints both differentials at the end of p1; row
       ``settling_mismatch`` runs it on five mismatch samples.
   * - R5
     - AC benches that pin floating nodes through 100 Gohm leave both DC
       loops open, and the output lands 0.1 to 0.2 V away.
     - major
     - Each held capacitor gets a noiseless 100 Gohm resistor in series
       with a source at its settled voltage, so the loops close through the
       OTA and ``cmfb``.
     - ``ota_gain``, ``loop`` and ``noise`` print their DC output
       differential and common mode.
   * - R6
     - The holding resistors' own noise would add 115 uV or more.
     - major
     - Holding resistors are ``noisy=0``, and ``.noise`` is integrated from
       2.44 kHz to 1 GHz.
     - ``noise`` prints the holding resistors' share.
   * - R7
     - Two 4 kohm ladders drop the on-chip reference by 1%, so a full-scale
       sine clips at +-512 LSB.
     - major
     - Ladders of 40 kohm or more, the corrected word keeps its over-range,
       and the model takes its reference from a transistor run.
     - ``full`` prints the on-chip VREFP - VREFN (``vref_onchip_mv``).
   * - R8
     - A mode change on the trim_start edge reached the engine as
       conversions rebuilt with the wrong table, with no flag.
     - major
     - Registered mode bits leave the macro beside the codes (``mode_q``).
       The engine discards LATENCY + 1 conversions after trim_start and
       after any mode change.
     - ``full`` changes the mode pins in mid-p2. The engine cases are not
       built yet.
   * - R9
     - The comparator budget used the device Avt for the pair, and short
       input devices add dL mismatch.
     - major
     - Input devices at L of 0.5 um or more and about 9 um2 (NMOS).
     - ``comparator_offset``, 40 samples.
   * - R10
     - The trim length was given as about 500 conversions. Sorting replayed
       on the 409/4096 sine gives about 650, and up to 1342 with comparator
       offsets.
     - minor
     - Budget 650 conversions, 1350 with offsets; production sine of -1 to
       0 dBFS.
     - Not built yet (model and trim engine).

Second review
-------------

A second reading of the plan and the specification brought three more cases. Each held for
the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At the outer shifted threshold (references at 0.7875 and 0.4125 V) only the high input
       and reference devices conduct, so their mismatch refers to the input as
       2*sqrt(2)*Avt/sqrt(WL), about 40% more than at zero. A bench run at zero would pass a
       comparator that misses 4 mV at the outer thresholds.
     - major
     - One shared tail. The locked offset row is measured at the outer shifted threshold, and a
       row of our own holds the zero threshold to the same limit.
     - ``comparator_offset`` (outer threshold) and ``comparator_offset_zero``, 40 samples each.
   * - S2
     - The OTA's offset is not cancelled and reaches the residue about five times larger. An
       offset that lowers the plain half's residue moves the split of the top cell above the
       peak of a -1 dBFS sine, so its upper sub-cell never fills and the trim ends in
       trim_error.
     - major
     - The top cell is split near 410 mV at the input, and the model's trim run carries
       three-sigma OTA offsets of both signs (see Trim engine and model, Splitting the top cell).
     - Not built yet: the trim engine and the model are open items.
   * - S3
     - A production sine at 1.000 MHz, locked to the 10 MHz clock, repeats ten sample voltages,
       so at most ten of the 26 sub-cells fill and every trim ends in trim_error.
     - major
     - The production sine is locked to clk at 409/4096 of its frequency (see Trim engine and
       model, Production sine).
     - Not built yet: the trim engine and the model are open items.
