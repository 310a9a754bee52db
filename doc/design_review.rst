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
     - ``ota_gain`` at 0 and 70 C at every corner; ``ota_devices`` (schematic only, since an
       extraction renumbers the devices) prints each output device's Vds - Vdsat.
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
     - ``full`` changes the mode pins in mid-p2. The bench ``engine`` runs a
       mode change on the trim_start edge (no mismatch, no trim_error) and one
       a cycle later (trim_error, the earlier coefficients kept).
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
     - ``model.trim_conversions`` with the three-sigma pattern (1388 to 1678
       conversions in the model runs at tt, ss and ff, see the model page). The
       engine case at -1.5 dBFS does not time out, because the running split
       finishes the trim there; it stays in the bench as a listed miss, and a
       -3 dBFS case times out.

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
     - The engine splits every cell at the midpoint of the plain residue's running range, which
       places the top cell's split near 410 mV by itself. The model's trim runs the three-sigma
       pattern and the same with the halves swapped, so the OTA offsets are +3 and -3 sigma in
       each half (``model``, every corner); the engine bench adds +-3 sigma with the ff
       thresholds in both pairings.
   * - S3
     - A production sine at 1.000 MHz, locked to the 10 MHz clock, repeats ten sample voltages,
       so at most ten of the 26 sub-cells fill and every trim ends in trim_error.
     - major
     - The production sine is locked to clk at 409/4096 of its frequency (see Trim engine and
       model, Production sine).
     - The model and the engine bench drive the locked sine (409 cycles in 4096 conversions).

Review of the first circuit
---------------------------

The first circuit, with every block on transistors and converting at the typical corner, was
read as a designer would read it at a design review: its netlists, benches, measurements and the
waveforms of a whole CI run. Each row below held for that circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The start-up row could not fail. With the bias cell's start-up device removed, a 1 us
       supply ramp still started the beta multiplier by coupling, and the bench read 0 us.
     - major
     - The bias starts from a 100 us supply ramp and from its zero-current state with the
       supply already up, at every corner and both temperatures.
     - ``startup``; the planted fault ``bias_no_startup`` must fail ``spec:startup``.
   * - C2
     - The whole-stage error after a best-fit line hides interstage gain error. A residue gain
       of 0.97 still gave 3.0 to 3.5 LSB, under the 4 LSB row.
     - major
     - Each half's residue gain in each mode is measured from the unrounded residue against
       4 vin - c Vref with the on-chip reference.
     - Own row ``interstage_gain`` (at most 1%) in ``full``; tests with a known gain, a
       factor of 2, a sign error and too few conversions.
   * - C3
     - The OTA's output sinks differed (48u with 8 fingers against 34u with 4), so the n side
       carried 20% less current and slewed slower.
     - major
     - Both sinks are 48u/0.5u with 8 fingers and the same junction areas.
     - ``ota_devices`` prints both sides' output currents (schematic only, since an extraction
       renumbers the devices); ``settling`` takes the worse of the
       positive and negative steps.
   * - C4
     - At ff the lowest shifted threshold read -226 mV against -250 mV, found in 8 mV steps
       with a fraction of the real input load.
     - major
     - At ff the reference gate recovered through a 75 fF ladder tap while the signal gate
       recovered from the driven input, so the reference side was 23 to 55 mV weaker while
       the comparator decided. All four gates now sit on 401 fF behind transmission gates
       that open at the strobe, so a decision draws on four equal floating nodes.
     - ``subadc`` finds every threshold to 1 mV by bisection with the real input load; own
       row ``threshold_budget``.
   * - C5
     - The common-mode loop's start-up was never shown. Every transient bench set the sense
       node with ``.ic``.
     - major
     - A power-up run of one half from each rail shows the loop in within 15 conversions at
       every corner, so the circuit is unchanged. The transient benches start the sense node
       at 0.43 V, above ``vcmref`` at every corner, so their operating points converge.
     - Own row ``cm_startup`` (``cmstart``): conversions until the output common mode stays
       within 10 mV of VCM, from the sense node at 0 V and at VDD.

Review of the revised plan
--------------------------

The plan was revised after the first circuit (drawn core, model inputs, trim split, start-up
checks, CI budget) and read once more against the specification and the project as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - CI at 45 and 60 minutes could not hold once the drawn MDAC, the model and its fault
       were added to the schematic's 330 CPU minutes.
     - major
     - Per-run budgets on one core: whole stage 12 minutes, settling 6, sub-ADC 8, model 8.
     - The CPU-minute table in the overview, from the last CI run.
   * - P2
     - The model's OTA offset was to come from the five settling mismatch samples, which
       exist only at typical and put sigma anywhere from 0.42 to 1.54 times the true one.
     - major
     - The model bench computes the offset sigma at its own corner from Avt, the device areas
       and the operating point.
     - ``model`` prints ``ota_sigma_mv`` at each corner (1.62 mV at tt, ss and ff). The five
       ``settling_mismatch`` samples of the CI run of commit 2e9901f gave offsets of 1.44, 0.57,
       2.38, -0.77 and -2.35 mV, an rms of 1.68 mV.
   * - P3
     - With only the leaves extracted, no run held both the wires between the leaves and the
       corner's bias.
     - major
     - The assembly ``mdac`` is listed with its layout, so the half's benches see the whole
       extraction; ``mdac_settling`` takes its bias from the bias cell.
     - ``full``, ``settling``, ``cmstart`` and the own rows run on the extracted ``mdac``; the
       block bench ``mdac_settling`` in ``signoff/mdac.toml`` at every corner. ``model`` reads
       the array's capacitors from the extracted ``mdac``, wires included, and its
       ``gain_agreement`` compares with the extracted half.
   * - P4
     - A split at the nominal cell centre leaves sub-cells empty at ff, so the trim times out.
     - blocking
     - Each cell splits at the midpoint of the plain residue's running range.
     - The bench ``engine``: the ff thresholds with +-12 mV comparator offsets of every sign and
       +-3 sigma OTA offsets in both pairings, and the same with the outer shifted thresholds
       24 mV inside, all end in trim_done without trim_error. The first running split failed
       on the locked sine (notes, Trim engine notes).
   * - P5
     - The 25 mV threshold allowance ignored the OTA's offset, so at ff the residue could pass
       +-0.6 V and the backend's range.
     - major
     - The threshold budget counts the systematic error, three sigma of comparator offset and
       three sigma of the OTA's offset referred to the stage input.
     - Own row ``threshold_budget`` at every corner. ``model.clipped_words`` counts the
       backend words that clip with the three-sigma pattern (0 at tt, ss and ff).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS1
     - The Ports table gave the codes as valid 2 ns after sampling, but at ss, or near a
       threshold, a comparator decides later.
     - minor
     - Read with the residues, 40 ns into amplify.
     - ``full`` reads them so at every corner.
