Design review
=============

Every finding of the plan's design review has a row below: the case that fails without the fix, its severity, the fix or the reason for none, and the test or run in this project that covers it. A finding whose part is not built yet names the build step that brings its test, and the part stands on the pending list until then.

Severity is graded by what the finding does to the block:

- **high**: the block misses a binding row at some corner or temperature, or a check passes a block that is wrong;
- **medium**: a check, fault or CI run fails or cannot run, so nothing wrong is signed off, but sign-off is blocked;
- **low**: cost or bookkeeping only.

The build steps are those of the architecture's build order: step 2 is the schematic of the whole signal path with its benches, step 3 the VGA layout, step 4 the PPF layout, step 5 the block laid out whole.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - PPF centre ratio inverted
     - With Q leading I, abs(V_I + j V_Q) is zero at quadrature, so the old figure peaked at the sweep ends, centre_low passed for any filter and r1_half went uncaught.
     - high
     - Image rejection is abs(V_I - j V_Q) / abs(V_I + j V_Q).
     - None yet. The PPF analysis tests (V_Q = +j V_I, V_Q = -j V_I, V_Q = j (f/fc) V_I) come with the PPF bench in step 2. The ppf rows and ``unbuilt:cell:ppf`` are pending.
   * - R2
     - Calibration chose the PPF code by phase
     - In the constant-phase connection the phase is 90 degrees at every code while the magnitude ratio moves by 6.4 dB, so choosing by phase left up to 5.7 dB for a 1 dB trim and 4.6 degrees RMS phase error.
     - high
     - The PPF code is chosen by the I-only/Q-only magnitude ratio nearest 0 dB, then the trims by magnitude, with the tie rule of R13.
     - None yet. The calibration analysis test with eight codes of equal phase and unequal magnitude comes with the constellation bench in step 2. The constellation rows are pending.
   * - R3
     - PPF search window too narrow
     - Centres near 2.9 GHz (slow, all off) and 11 to 13 GHz (fast, all on) fell outside 3 to 8 GHz, and the parabola read a wrapped index.
     - high
     - The sweep runs from 1.5 to 20 GHz on at least 401 log points. Only interior peaks are refined, and an edge peak is reported as the edge.
     - None yet. Analysis tests with the peak on each end point and one point inside come with the PPF bench in step 2. The ppf rows are pending.
   * - R4
     - PPF starting point and common mode
     - With R1 at 350 ohm and the filter DC-coupled to an NMOS pair, a tuning device is 22 kohm or off at the slow corner and the tuning ratio falls to 1.17.
     - high
     - R1 near 450 ohm, the PPF held at 0 V common mode through rhigh and AC-coupled to the DAMP.
     - None yet. The PPF study report and the ppf rows on the schematic come in step 2. ``unbuilt:cell:ppf`` and the ppf rows are pending.
   * - R5
     - Corner crossings not run
     - At 0.3 V channel and above, slow-cold is worse than slow-hot for the triode devices (680 against 442 ohm) and the PMOS quadrant switches.
     - high
     - Every binding row but the model rows runs at -40, 25 and 125 C at each corner. The crossings (sf, fs and the passive-against-MOS pairs) run once outside CI in ``make crossings``.
     - Every ``signoff run`` runs the locked temperatures, but no specification row has a bench yet, so nothing has been simulated at them. ``unbuilt:study:crossings`` is pending.
   * - R6
     - VGA bias from the DAMP output breaks the supply row
     - VGA gates at the DAMP output common mode draw about 17 mA at the fast corner against the 10 mA row.
     - high
     - The VGA inputs are AC-coupled through cap_cmim and biased from a mirror of IBIAS through rhigh.
     - Partly. ``vga_unit`` has no bias of its own, so the VGA can bias it from the mirror. supply_current at fast and a unit-current check come with the VGA and bias schematics in step 2. ``unbuilt:cell:vga``, ``unbuilt:cell:bias`` and supply_current are pending.
   * - R7
     - ``make`` needed a sign-off run
     - A clean checkout lacked the sign-off table that ``make`` read.
     - medium
     - ``make`` builds netlists and layouts only. ``make test`` runs the schematic and structure checks, pytest and ``signoff run``.
     - ``.ci/run`` on a clean clone of main with an empty HOME, in every closing note.
   * - R8
     - Faults could not be added with their parts
     - Faults on rows judged on the extracted block could exist only once the block was laid out, and a fault entry with no build kept the unpatched build on the planted copy.
     - medium
     - Until the block is laid out whole, each fault targets the schematic item of its row, and every [[fault]] has a ``build`` that remakes the touched cells.
     - None yet. No [[fault]] is listed, and the three faults are pending as ``unbuilt:fault:*``. dummy_drive_high comes in step 3 and r1_half in step 4.
   * - R9
     - Wildcard pending rows hide a schematic regression
     - ``phase_shifter:spec:ROW*`` covers ROW/schematic, so after the schematic met a row a later schematic regression left CI at SIGNOFF OPEN.
     - medium
     - A row is narrowed to ``phase_shifter:spec:ROW`` in the commit where ROW/schematic first passes.
     - Reading the pending list when a row first passes on the schematic. No ROW/schematic passes yet, so no row has been narrowed.
   * - R10
     - CI over 60 minutes on 2 cores
     - Counted at 0.5 s per op plus AC point, the plan's benches came to 156 CPU-minutes, about 93 minutes of sign-off on 2 cores.
     - medium
     - Calibration in 34 runs, compression as one stepped transient per corner, two-tone at two powers, and a budget of 60 minutes on 2 cores and 20 on 8.
     - CI wall time in every closing note. No bench exists yet, so the recorded times hold DRC, LVS and extraction only.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - S1
     - Band edges not tested
     - In the constant-phase connection abs(V_Q/V_I) follows f/fc, so 5 GHz settings leave -1.9 dB at 4 GHz and +1.6 dB at 6 GHz, which alone gives 4.5 and 3.7 degrees RMS against 2.5, while every row passed.
     - high
     - The constellation bench reads ``freq_ghz`` and calibrates at that frequency. The locked rows rms_phase_error_band_edges and rms_amplitude_error_band_edges run it at 4 and 6 GHz.
     - The band-edge rows in every ``signoff run``, once the constellation bench exists in step 2. Both rows are pending.
   * - S2
     - RF inputs need 0 V common mode
     - A DC-coupled driver at 0.6 V turns the tuning devices on the driven PPF inputs nearly off at the slow corner while the undriven side stays on, so I and Q sit about 17 degrees from quadrature, which no trim corrects.
     - high
     - IN_P and IN_N are AC-coupled outside the block through at least 8 pF per side. The benches include those capacitors, and the block's description states the rule.
     - None yet. The PPF and constellation benches of step 2 drive the inputs through the coupling capacitors. ``unbuilt:cell:ppf`` carries the case.
   * - S3
     - Mismatch bench blind to errors between VGA bits
     - Bit 8 12 % low and the other units 13.7 % high keep full scale at 15, so both imbalance figures read zero, yet state (8, 7) lands at 48.5 instead of 41.2 degrees.
     - medium
     - ``make characterise`` runs the 64 states on each of the 30 calibrated samples and lists every RMS miss.
     - None yet. The characterisation report comes with the mismatch bench in build step 6. ``unbuilt:stretch:iq_imbalance`` carries the case.
   * - R11
     - DAMP trims rotate the I/Q phase
     - 15 VGA gates load each DAMP output with about 150 fF, so p = wC/G is about 1.2 and a trim turns the branch phase by about 7.6 degrees per dB. At fast, 1 dB of trim gives 7.9 degrees of quadrature error, 2.75 degrees RMS, which magnitude-only calibration cannot see.
     - high
     - Phase-neutral trims (a capacitance switched with each leg's conductance) or p at most 0.3 at 6 GHz. The constellation bench prints the I/Q phase difference after calibration, with a design target of 1 degree at 4, 5 and 6 GHz.
     - None yet. The DAMP schematic and the printed I/Q phase at every corner come in step 2, and the RMS rows judge the result. The constellation rows and ``unbuilt:cell:damp`` are pending.
   * - R12
     - PPF code steps too coarse at fast
     - Bare binary triode devices are 1.5 to 3 times stronger at fast, so with the fast all-off centre at 4.5 GHz code 1 lands at 5.8 to 7.2 GHz and leaves 0.9 to 2.2 dB for the trims.
     - high
     - Series rppd leg resistors, or a replica-biased gate level, so that the code spacing follows the resistor corner. Adjacent centres at most 15 % apart at every corner and temperature.
     - None yet. The PPF bench prints the largest adjacent ratio in the step 2 study and in every run, and the extracted PPF gets its own row in step 4. ``unbuilt:cell:ppf`` is pending.
   * - R13
     - Trims too coarse, ties undefined
     - Equal 0.43 dB steps move the I/Q difference only in 0.43 dB multiples and leave 0.21 dB, and eight pairs (k, k) tie at zero and let the common DAMP gain wander by 3 dB.
     - medium
     - TRIM_Q's range is offset from TRIM_I's by half a step. The code and both trims are chosen together by predicted difference, ties going to the trims nearest code 4, then the lower TRIM_I, then the lower code, and two runs confirm the choice.
     - None yet. Calibration analysis tests with ties given in both orders, and the printed confirmed difference, come with the constellation bench in step 2.
   * - R14
     - Bench budget does not close
     - Each ``at`` combination is its own invocation, so 2592 constellation runs, 960 mismatch, 1056 resolution and 1026 fault re-runs come to about 78 CPU-minutes at 10 ms per solve, 39 minutes on 2 cores before DRC, LVS and extraction.
     - medium
     - One ngspice process per invocation stepping its codes with alter, ``ac`` alone (KLU where it agrees with the default solver), a coarse PPF sweep with bounded refinement, and two tones at 4.9 and 5.1 GHz.
     - None yet. The per-run cost of one AC point on the extracted VGA is timed with the VGA layout in step 3, and CI is timed on two cores once the block is extracted in step 5.
