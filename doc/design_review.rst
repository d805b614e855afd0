Design review
=============

Every finding of the plan's design review has a row below: the case that fails without the fix, its severity, the fix or the reason for none, and the test or run in this project that covers it. A finding whose part is not built yet names the build step that brings its test, and the part stands on the pending list until then.

Severity is graded by what the finding does to the block:

- **high**: the block misses a binding row at some corner or temperature, or a check passes a block that is wrong;
- **medium**: a check, fault or CI run fails or cannot run, so nothing wrong is signed off, but sign-off is blocked;
- **low**: cost or bookkeeping only.

The build steps are those of the architecture's build order: step 2 is the schematic of the whole signal path with its benches, step 3 the VGA layout, step 4 the PPF layout, step 5 the block stand-in study and the VGA and PPF laid out again within the RF layout budgets, step 6 the quadrant switch, the bias cell and the DAMP, step 7 the block laid out whole, step 8 the stretch benches and step 9 the views.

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
     - ``tests/test_ppf_analysis.py``: V_Q = +j V_I gives a ratio above 1e3 and V_Q = -j V_I one below 1e-3, V_Q = j (f/fc) V_I returns fc within 0.5 %, and an ideal R and C in the constant-phase connection, run in ngspice, return 1/(2 pi R C) within 1 %. ``tests/test_benches.py`` runs the ``ppf`` post-processing on eight known centres. The ``ppf`` and ``ppf_cell`` benches in every ``signoff run``, and the r1_half fault, which both benches catch (see R8).
   * - R2
     - Calibration chose the PPF code by phase
     - In the constant-phase connection the phase is 90 degrees at every code while the magnitude ratio moves by 6.4 dB, so choosing by phase left up to 5.7 dB for a 1 dB trim and 4.6 degrees RMS phase error.
     - high
     - The balance code is the one whose I-only/Q-only magnitude ratio is nearest 0 dB. The trims are swept there, and the setting is then chosen by predicted complex I/Q error (R15).
     - ``tests/test_constellation.py``: eight codes of equal phase and magnitudes from +1.6 to -4.8 dB give the code nearest 0 dB in both orders, a tie takes the lower code, and the bench's calibration picks the same on a model block. The ``constellation`` bench prints ppf_code, trim_i_code and trim_q_code in every ``signoff run``.
   * - R3
     - PPF search window too narrow
     - Centres near 2.9 GHz (slow, all off) and 11 to 13 GHz (fast, all on) fell outside 3 to 8 GHz, and the parabola read a wrapped index.
     - high
     - The sweep runs from 1.5 to 20 GHz on at least 401 log points. Only interior peaks are refined, and an edge peak is reported as the edge.
     - ``tests/test_ppf_analysis.py``: a peak on the low and on the high end point returns that end point, and a peak one point inside each end is refined between its neighbours. A sweep of 400 points, one from 1.6 GHz, one to 19 GHz and a linear one are refused. The ``ppf`` bench sweeps 1.5 to 20 GHz on 405 points.
   * - R4
     - PPF starting point and common mode
     - With R1 at 350 ohm and the filter DC-coupled to an NMOS pair, a tuning device is 22 kohm or off at the slow corner and the tuning ratio falls to 1.17.
     - high
     - R1 of 448 ohm, the PPF held at 0 V common mode through rhigh and AC-coupled to the DAMP. The all-on to all-off ratio is at least 1.95 at every corner and temperature. The 2.6 at typical is not met (1.98), because with binary-weighted legs it would make the first code step 1.23, against the 15 % of R12.
     - ``doc/ppf_study.md`` with the centre of every code at the nine corner and temperature points (``make ppf-study``). ppf_centre_low and ppf_centre_high on the schematic in every ``signoff run``. The extracted rows stay pending until the block is laid out. On the extracted PPF alone the ``ppf_cell`` bench reads an all-on to all-off ratio of 2.003 to 2.026 at the nine points, and ppf_centre_low_cell and ppf_centre_high_cell are met at 4.156 and 5.624 GHz (``signoff run`` on commit ea79201, see R23).
   * - R5
     - Corner crossings not run
     - At 0.3 V channel and above, slow-cold is worse than slow-hot for the triode devices (680 against 442 ohm) and the PMOS quadrant switches.
     - high
     - Every binding row but the model rows runs at -40, 25 and 125 C at each corner. The crossings (sf, fs and the passive-against-MOS pairs) run once outside CI in ``make crossings``.
     - Every ``signoff run`` runs the ``ppf`` and ``supply`` benches at -40, 25 and 125 C at each corner. ``make characterise`` runs them at sf and fs, and ``doc/characterise.md`` lists no miss. The other crossings are not run, and ``unbuilt:study:crossings`` is pending. The output impedance change fails the 5 % row at ff, 1.32 V, 125 C with wcs resistors and capacitors.
   * - R6
     - VGA bias from the DAMP output breaks the supply row
     - VGA gates at the DAMP output common mode draw about 17 mA at the fast corner against the 10 mA row.
     - high
     - The VGA inputs are AC-coupled through cap_cmim and biased from a mirror of IBIAS through rhigh.
     - supply_current on the schematic in every ``signoff run``, worst at fast and 125 C. ``tests/test_block.py`` holds each VGA unit within 15 % of its replica in the bias cell at five corner and temperature points, the off unit below 0.1 uA, and the supply current within 3 % of the sum of its branches.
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
     - Partly. dummy_drive_high is a [[fault]] in two named entries with the same patch, ``tests/faults/dummy_drive_high.patch``, and ``build = "make netlist layout CELLS='vga phase_shifter'"``, which remakes only the VGA's layout and the two netlists that hold it. One entry fails ``spec:zout_change/schematic`` and the other the VGA's own extracted row ``spec:vga_zout_change``. Both are caught in every ``signoff run``, the second at one of its nine points only, which ``doc/misses.md`` lists; the figures are in the README's sign-off section. The fault stays pending as ``unbuilt:fault:dummy_drive_high`` until the block is laid out. r1_half widens R1 to R4 from 1 um to 2 um (``tests/faults/r1_half.patch``) in two entries with ``build = "make netlist layout CELLS='ppf phase_shifter'"``. One fails ``spec:ppf_centre_low/schematic`` and the other the PPF's own row ``spec:ppf_centre_low_cell`` on the extracted PPF, which the build lays out again with the halved R1. Both are caught at all nine points (``signoff run`` in CI on commit f14c632: 5.66 to 8.55 GHz and 5.17 to 7.69 GHz under the fault). quadrant_gates_swapped comes in step 6.
   * - R9
     - Wildcard pending rows hide a schematic regression
     - ``phase_shifter:spec:ROW*`` covers ROW/schematic, so after the schematic met a row a later schematic regression left CI at SIGNOFF OPEN.
     - medium
     - A row is narrowed to ``phase_shifter:spec:ROW`` in the commit where ROW/schematic first passes.
     - Reading the pending list when a row first passes on the schematic. ppf_centre_low, ppf_centre_high and supply_current were narrowed in the change that first met them on the schematic.
   * - R10
     - CI over 60 minutes on 2 cores
     - Counted at 0.5 s per op plus AC point, the plan's benches came to 156 CPU-minutes, about 93 minutes of sign-off on 2 cores.
     - medium
     - Calibration in 30 runs (R18), compression as one stepped transient per corner, two-tone at two powers, and a budget of 60 minutes on 2 cores and 20 on 8.
     - CI wall time in every closing note. The ``ppf``, ``supply``, ``constellation`` and ``impedance`` benches run on the schematic, the constellation bench with 30 calibration runs and 64 states per invocation (19.4 s on one core at typical, 25 C, 5 GHz). The ``vga`` bench runs on the extracted VGA, 32 ``ac`` points per invocation at nine points, and its fault entry runs it again on a second extraction. CI on two cores is timed once the block is extracted in step 7.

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
     - The band-edge rows in every ``signoff run``: on the schematic at most 0.76 degrees and 0.137 dB RMS at 4 and 6 GHz (fast, -40 C, 4 GHz), calibrated at each (``doc/constellation.md``). The extracted items stay pending until the block is laid out.
   * - S2
     - RF inputs need 0 V common mode
     - A DC-coupled driver at 0.6 V turns the tuning devices on the driven PPF inputs nearly off at the slow corner while the undriven side stays on, so I and Q sit about 17 degrees from quadrature, which no trim corrects.
     - high
     - IN_P and IN_N are AC-coupled outside the block through at least 8 pF per side. The benches include those capacitors, and the block's description states the rule.
     - The ``ppf``, ``ppf_cell``, ``constellation`` and ``impedance`` benches and the PPF study drive IN_P and IN_N from a 100 ohm differential source through 8 pF per side. The ``ppf_cell`` bench runs the extracted PPF so at every corner and temperature in every ``signoff run``; the PPF's layout holds IN_P and IN_N at 0 V through its rhigh resistors.
   * - S3
     - Mismatch bench blind to errors between VGA bits
     - Bit 8 12 % low and the other units 13.7 % high keep full scale at 15, so both imbalance figures read zero, yet state (8, 7) lands at 48.5 instead of 41.2 degrees.
     - medium
     - ``make characterise`` runs the 64 states on each of the 30 calibrated samples and lists every RMS miss.
     - None yet. The characterisation report comes with the mismatch bench in build step 8. ``unbuilt:stretch:iq_imbalance`` carries the case.
   * - R11
     - DAMP trims rotate the I/Q phase
     - 15 VGA gates load each DAMP output with about 150 fF, so p = wC/G is about 1.2 and a trim turns the branch phase by about 7.6 degrees per dB. At fast, 1 dB of trim gives 7.9 degrees of quadrature error, 2.75 degrees RMS, which magnitude-only calibration cannot see.
     - high
     - Phase-neutral trims (a capacitance switched with each leg's conductance) or p at most 0.3 at 6 GHz. The constellation bench prints the I/Q phase difference after calibration, with a design target of 1 degree at 4, 5 and 6 GHz.
     - Partly. The trim legs of the DAMP return to VDD through a capacitor, so they carry no DC, and each leg's PMOS channel capacitance comes in with its conductance. ``make ppf-study`` gives at most 0.42 degrees per trim step at 4 GHz and 0.21 at 5 GHz over the nine points. Calibration weighs that rotation in the predicted I/Q error (R15), and the ``constellation`` bench prints the confirmed I/Q phase error in every ``signoff run``. On the schematic it is at most 0.47 degrees at 4, 5 and 6 GHz (typical, 125 C, 6 GHz), within the 1 degree target (Constellation and output impedance, section Results on the schematic, names the run).
   * - R12
     - PPF code steps too coarse at fast
     - Bare binary triode devices are 1.5 to 3 times stronger at fast, so with the fast all-off centre at 4.5 GHz code 1 lands at 5.8 to 7.2 GHz and leaves 0.9 to 2.2 dB for the trims.
     - high
     - Series rppd leg resistors: each tuning leg is a 3.1 kohm rppd unit and a 4 um switch, weighted by ``m``, so that the code spacing follows the resistor corner. Adjacent centres at most 15 % apart at every corner and temperature.
     - The ``ppf`` bench prints centre_step_ratio in every ``signoff run`` (at most 1.141 on the schematic), and ``doc/ppf_study.md`` gives it at every point. The ``ppf_cell`` bench measures the PPF alone under both DAMP input networks, and the own row ppf_step_ratio_cell holds it to 1.15 on the extracted cell: at most 1.149 (typical, -40 C) in ``signoff run`` on commit ea79201, against 1.150 on the schematic (fast, -40 C, ``signoff sim signoff/phase_shifter.toml ppf_cell --schematic`` on the same commit), where the schematic is not judged.
   * - R13
     - Trims too coarse, ties undefined
     - Equal 0.43 dB steps move the I/Q difference only in 0.43 dB multiples and leave 0.21 dB, and eight pairs (k, k) tie at zero and let the common DAMP gain wander by 3 dB.
     - medium
     - TRIM_Q's range is offset from TRIM_I's by half a step. The code and both trims are chosen together, and the tie rule is that of R16.
     - ``tests/test_constellation.py``: ties between trim distances, between TRIM_I values, between codes and between TRIM_Q values, with the codes given in both orders where they differ, and a behavioural block run through the bench's decks in ngspice whose tie must go to the balance code with TRIM_Q one step from code 4. The ``constellation`` bench prints confirmed_difference_db in every ``signoff run`` (within 0.13 dB on the schematic, fast, -40 C, 4 GHz).
   * - R14
     - Bench budget does not close
     - Each ``at`` combination is its own invocation, so 2592 constellation runs, 960 mismatch, 1056 resolution and 1026 fault re-runs come to about 78 CPU-minutes at 10 ms per solve, 39 minutes on 2 cores before DRC, LVS and extraction.
     - medium
     - One ngspice process per invocation stepping its codes with alter, ``ac`` alone (KLU where it agrees with the default solver), a coarse PPF sweep with bounded refinement, and two tones at 4.9 and 5.1 GHz.
     - Partly. The ``constellation``, ``impedance`` and ``vga`` benches step their codes with ``alter`` and run ``ac`` alone. The constellation bench needs three ngspice processes per invocation, because Python chooses the PPF code and then the trims between them, which on the extracted block adds about 8 s to each of its 27 invocations. On the extracted VGA with its summing load (``make vga-cost``, typical, 25 C, one thread, four runs, each on its own extraction of one layout) one ``op`` takes 11 to 23 s and one ``ac`` point, which solves its own operating point, 12 to 22 s with the default solver, and with KLU 0.8 to 5.0 s and 1.5 to 7.1 s. The spread between extractions is as large as that between runs, so each figure is a range. The ``vga`` bench therefore runs with KLU. Under the dummy_drive_high fault at -40 C, KLU's gmin stepping ran past signoff's 30 minutes for one invocation, so the bench also goes from Newton straight to source stepping and puts 1 Tohm from every node to ground, after which that invocation took about 2 minutes. ``tests/test_vga_extracted.py`` holds the full-scale gain with the bench's options within 1e-4 of the default solver's on the extracted VGA. The project does not set KLU for the other benches yet. CI is timed on two cores once the block is extracted in step 7.

Third round
-----------

The calibration was run with two choice rules on the block's schematic, and the changed part of the plan was read again.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R15
     - Magnitude-only calibration leaves trim rotation as quadrature error
     - Fast, -40 C, 4 GHz: the smallest predicted dB difference took TRIM_Q to code 0, four steps from the middle, to gain 0.02 dB. Each step turns the branch by up to 0.42 degrees at 4 GHz, so the I/Q phase was -1.92 degrees and the RMS phase error 0.760 degrees. No row was missed, but that margin is what extraction will spend.
     - low
     - The calibration predicts complex I-only and Q-only vectors, V_I = V_I(code) T_I(TRIM_I) / T_I(4) and V_Q = V_Q(code) T_Q(TRIM_Q) / T_Q(4), and picks the smallest abs(V_Q / (j V_I) - 1).
     - ``tests/test_constellation.py``: trims of 0.43 dB and 0.5 degrees a step, with the PPF codes in both orders, where the former rule takes a trim three steps from code 4 and the new one keeps both within one step. The sign-off run: 0/3/2 at that point, -0.42 degrees and 0.415 degrees RMS, and the I/Q phase within 0.47 degrees at all 27 points.
   * - R16
     - Tie band too narrow
     - A trim whose gain is linear in its code, with steps from 0.50 to 0.37 dB, and 0.446 dB to remove at the balance code: 2/3 removes it exactly and 3/4 misses by 0.022 dB (error 0.0025), so a band of 1e-4 takes trims three steps from code 4 to chase under 0.05 degrees RMS.
     - low
     - Candidates within 0.003 of the smallest error tie. A tie goes to the trims' summed distance from code 4, then the balance code, then the lower TRIM_I, the lower code and the lower TRIM_Q.
     - ``tests/test_constellation.py``: that step law chooses 3/4; errors 0.0029 apart tie and 0.0031 apart do not, and an equal error goes to the balance code, each with the balance code above and below the other code.
   * - R17
     - Design notes still said magnitude-only
     - With trims that turn 0.42 degrees a step, the error rule takes 1.05 degrees at 0.00 dB (error 0.0183) over 0.95 degrees at 0.09 dB (0.0197), so separate targets of 1 degree and 0.1 dB can each miss while RMS is better.
     - low
     - One design target in the error's own terms, a confirmed I/Q error of 0.0175 or less at every corner and band edge. The block description and the constellation document say so.
     - The ``constellation`` bench prints confirmed_iq_error in every ``signoff run``: at most 0.0161 (fast, -40 C, 4 GHz) at all 27 points on the schematic. It is a design target, not a row.
   * - R18
     - Repeated runs and extra processes
     - Trim code 4 repeated the PPF run at the balance code, and the two confirmation runs repeated the short form's full-scale axis states.
     - low
     - 30 calibration runs and 64 states, 94 in all, with the PPF run standing in for trim code 4 and the axis states confirming the choice. The bench still uses three ngspice processes. On the schematic a process takes about 1.7 s to start (typical, 25 C, one core, a 2-run and a 12-run table timed against each other), so the two extra starts cost about 3.3 s of an invocation. Keeping one process open through libngspice is left to the block layout, where each start costs about 4 s.
     - ``tests/test_constellation.py``: a model block sees 16, 14 and 64 runs, and a state list without an axis state fails. One invocation takes 19.4 s on one core (typical, 25 C, 5 GHz).
   * - R19
     - Build step 7 could not close
     - The two model rows are binding and need the Verilog-A model of step 9.
     - low
     - Step 7 covers every binding row but the model rows.
     - The pending list at the block layout's review.
   * - R20
     - A non-finite vector picks an arbitrary setting
     - A minimum over [0.02, nan, 0.001] can return the NaN's place, and a zero T_I(4) makes every prediction NaN.
     - low
     - The former calibration already refused such vectors. The new one checks every calibration vector, and a zero or non-finite one is an error that names its run.
     - ``tests/test_constellation.py``: a zero and a non-finite vector in the PPF runs, in the trim runs and at trim code 4 of the choice, a missing trim run, and a NaN from a model block in each stage of the bench, each failing with the run's name.

Fourth round
------------

The first layouts of the VGA and the PPF were put into the block's schematic netlist in place of their schematics, and the plan's run-cost and layout budgets were read against the result. R24 came in with the second VGA layout, which holds the VGA's share of the DAMP output path, R23 with the second PPF layout and R22 with the quadrant switch layout.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R21
     - The benches did not fit CI at 1 s a run
     - The point runs of every bench come to 5,708, which at 1 s each is 95 CPU-minutes against 120 on two cores, before the PPF sweeps, the transients, the cells' own rows and the extractions. With the first VGA and PPF layouts extracted, one ``ac`` run of the block takes 4.6 to 6 s, so the benches would need about 6 CPU-hours.
     - medium
     - Partly. The benches keep to one ngspice process per invocation where they can, the PPF sweep is bounded, and the architecture's bench table totals 90 CPU-minutes at 0.5 s a run. ``make standin`` times one run of the block with any set of laid-out cells extracted, so each layout issue reports it. The 0.5 s is not met yet and stays open until the cells are laid out again within the RF layout budgets (build steps 5 and 6). CI is timed on two cores at the block layout (build step 7).
     - ``make standin`` (``doc/standin.md``, on commit 11c0293 from the extractions of the ``signoff run`` on b191ba2): one ``ac`` run on one core with KLU, the least of three, takes 0.14 to 0.18 s on the schematic, 0.31 s with the PPF extracted, 4.20 s with the VGA extracted and 4.57 s with the PPF, the VGA and the summing load extracted. Repeated invocations of the same study scatter by about 15 %. ``tests/test_standin.py`` reads the time marks. On commit 8d57546, after the VGA was laid out again within its budgets, one run takes 0.249 s with the VGA extracted, 0.209 s with the PPF extracted and 0.450 s with all three, against 0.069 to 0.071 s on the schematic. On commit ea79201, after the PPF was laid out again too, one run takes 0.403 s with the VGA, the PPF and the summing load extracted, against 0.072 s on the schematic. On commit fd08605, with the VGA's tap bar for latch-up rule LU.b, one run takes 0.451 s with the VGA extracted against 0.170 s on the schematic, and 1.268 s with every laid-out cell extracted against 0.157 s. On the same day the extractions of d38332e, before the bar, gave 0.533 and 0.684 s with the VGA and 1.121 s with every cell, so the seconds scatter by more than the bar changes them. The Newton iterations of one run, which do not scatter, are 29 with the VGA and 31 with every cell, against 30 and 32 before the bar (the stand-in's deck with ``rusage totiter``). The bar joined to both sides of the ring had taken the VGA's count to 51, so it joins one side.
   * - R25
     - The size budgets did not reach the stand-in's target, and the stand-in left cells out
     - 400 fingers and 4,000 wiring resistors per VGA is 4.4 times below the first layout, which scales the 4.6 to 6 s to about 1.1 to 1.4 s, not 0.5 s. The PPF, the DAMP, the quadrant switch, the bias cell and the block routes had no size budget.
     - low
     - Partly. The architecture gives every cell a finger budget (section "Layout for RF"). ``make standin`` replaces any list of laid-out cells, every laid-out cell of the signal path and the bias cell (``ppf vga summing_load quadrant_switch bias damp``) when no list is given, checks each extraction's port order against the schematic and refuses a layout changed since its sign-off run. The VGA was laid out again within its budgets and holds 200 fingers and 1,528 wiring resistors (rows vga_size_fingers and vga_size_resistors, ``signoff run`` on 8d57546); Of the fingers, 128 are the sixteen units', 48 the two edge fingers of each of the 24 dummy units and 24 the bit inverters' with their end dummies, and 1,047 of the resistors are on VSS. With the tap bar across its ring the VGA holds 1,668 wiring resistors, 1,187 of them on VSS (``signoff run`` on fd08605). The PPF was laid out again within its own budget of 150 fingers and holds 126 fingers and 2,500 wiring resistors (row ppf_size_fingers, ``signoff run`` on ea79201). The quadrant switch holds 20 fingers, four of them dummies, against its 40, and 102 wiring resistors (row quadrant_size_fingers, ``signoff run`` on 02b7e14), and the bias cell 43 fingers. The DAMP holds 156 fingers against its 200, and 1,592 wiring resistors (row damp_size_fingers, ``signoff run`` on f8523a8). The one-run target of 0.5 s for the whole block is open, with every cell but the block routes laid out (``doc/standin.md``).
     - ``tests/test_standin.py``: a missing extraction, ports in another order, fewer or more ports, a layout changed since the run, a substitution written out in full, and the PPF output against a second simulation of the PPF alone within 1 %. The ``make standin`` tables in ``doc/standin.md`` and in every layout issue's closing note.
   * - R22
     - A split between straight and crossed quadrant paths that calibration never sees
     - Calibration sees each branch in its positive state only. A switch at 0 dB straight and -1 dB crossed met the per-cell budget of 1 dB, yet it gives 0.43 dB RMS amplitude error (limit 0.4) and 1.7 degrees RMS phase.
     - high
     - The quadrant switch is drawn so that its row, mirrored about its middle, is itself with the straight and crossed pairs exchanged: the finger order ``ACCADBBD`` and ``BDDBCAAC`` gives every device its centroid at the middle, and the output tracks swap in the middle of the row with one via pair on each net. Rows quadrant_state_phase (at most 0.5 degrees) and quadrant_state_gain (at most 0.05 dB) hold the two states on the switch's extraction at 4, 5 and 6 GHz, driven from the DAMP's output impedance and loaded by the extracted VGA.
     - On the extracted switch, VGA and bias cell (``signoff run`` on commit 02b7e14) the states differ by 0.020 degrees at most (slow, -40 C) and 0.0008 dB at most (typical, 125 C). ``tests/test_quadrant_bench.py`` runs the same deck on a network of known phase and gain differences and reads them back within 0.5 %, and a schematic with M1 or M4 at three quarters of its width misses both rows. ``tests/test_quadrant_layout.py`` checks the finger order and the mirror symmetry of the drawn diffusion.
   * - R23
     - The PPF extraction shift used up the tuning margin
     - With an all-on to all-off ratio of 1.9 and the 0.81 to 1.22 RC spread, the span is 1.2615 against the 1.2222 that the two rows need. A shift growing with the code, which the first layout showed at -4.4 to -7.2 %, leaves 0.12 %. The first layout's extraction read 1.905 to 1.922 and ppf_centre_high_cell missed at 5.038 GHz.
     - medium
     - The second PPF layout holds a ratio of 2.003 to 2.026 at the nine points on its extraction, with the leg resistors at 5.4 um. Adjacent steps stay within 1.15 (1.149 at most). The extraction lowers the centres by 2.6 to 4.1 % at typical, 25 C, so the 3 % budget is missed from code 2 on; the centring includes that shift.
     - Rows ppf_centre_low_cell (4.156 GHz at most, fast, -40 C), ppf_centre_high_cell (5.624 GHz at least, slow, 125 C) and ppf_step_ratio_cell (1.149) on the extracted PPF, ``signoff run`` on ea79201. The centres of every code beside the schematic's are in ``doc/ppf_study.md``, section "Second layout".
   * - R24
     - Per-cell wiring budgets added up to double the DAMP load
     - The DAMP output, quadrant switch and VGA budgets allowed 140 fF of wiring per side against about 150 fF of VGA gates, which puts p at 2.3 at 5 GHz, so trims made phase-neutral on the schematic turn the branch about 2 degrees per dB; at 4 GHz 1 dB of trim leaves an I/Q error of 0.037 against the 0.0175 target. The first VGA layout carried 128.7 and 142.8 fF on VP and VN behind its coupling capacitors.
     - medium
     - Partly. The architecture gives the DAMP output path one budget of 100 fF per side, of which the VGA's input and gate net take 15 and 25 fF. The second VGA layout takes 7.02 fF on IN_P and IN_N and 23.39 and 23.24 fF on VP and VN, 30.4 fF per side against its 40. The quadrant switch takes 6.85 and 6.77 fF on IN_P and IN_N and 9.02 and 9.00 fF on OUT_P and OUT_N, against 10 each. The DAMP's outputs take 33.47 and 33.12 fF against their 20, so the path comes to 79.75 fF on the P side and 79.15 fF on the N side before the block routes, against 80. The trims were sized against that extracted load (switches 11 um in two fingers, legs 9 um, from 5.5 and 8.6 um), which holds the trim range and the steps on the extraction and brings the largest phase turn per step from 0.75 to 0.62 degrees; it still misses the 0.5 degrees at slow, -40 C and stands on the pending list. The block routes come with the block layout.
     - Rows vga_wiring_in and vga_wiring_gate on the extracted VGA (``signoff run`` on 8d57546), and quadrant_wiring on the extracted quadrant switch (``signoff run`` on 02b7e14). Rows damp_wiring_out, damp_trim_down, damp_step and damp_phase_turn on the extracted DAMP with every load extracted (``signoff run`` on f8523a8: 33.47 fF, -1.576 dB, 0.476 dB and 0.619 degrees at the worst points), and ``doc/damp.md``, sections Trim sizes and Layout. ``make standin CELLS="vga"`` on 8d57546: the quadrant switch output with the VGA extracted lies 0.18 dB below the schematic's, and the block output 0.27 dB.
