# Design review table

Each finding of the plan's design review is listed with its failing case and the test or run that covers it in this project. A finding whose part is not built yet says so, and its part stands on the pending list.

## Findings of the design review

| id | finding | failing case | test or run that covers it | status |
|---|---|---|---|---|
| R1 | PPF centre ratio inverted | With Q leading I, abs(V_I + j V_Q) is zero at quadrature, so the old figure peaked at the sweep ends and r1_half went uncaught. | Not covered yet. The PPF analysis and its tests come with the PPF bench. | open, `unbuilt:cell:ppf` and the ppf rows are pending |
| R2 | Calibration chose the PPF code by phase | In the constant-phase connection the phase is 90 degrees at every code while the magnitude ratio moves by 6.4 dB, so choosing by phase left up to 5.7 dB for a 1 dB trim. | Not covered yet. The calibration analysis and its test come with the constellation bench. | open, constellation rows pending |
| R3 | PPF search window too narrow | Centres near 2.9 GHz (slow, all off) and 11 to 13 GHz (fast, all on) fell outside 3 to 8 GHz and the parabola read a wrapped index. | Not covered yet. Analysis tests with the peak at each end point come with the PPF bench. | open, ppf rows pending |
| R4 | PPF starting point and common mode | With 350 ohm and a DC-coupled NMOS pair the slow tuning ratio fell to 1.17. | Not covered yet. The PPF study report comes with the schematic of the signal path. | open, `unbuilt:cell:ppf` pending |
| R5 | Corner crossings not run | Slow-cold is worse than slow-hot for the triode devices and the PMOS switches. | The `at` temperatures of the locked limits are run by every `signoff run`; no spec row has a bench yet, so nothing has been simulated at them. | open, spec rows pending |
| R6 | VGA bias from the DAMP output breaks the supply row | VGA gates at the DAMP output common mode draw about 17 mA at the fast corner. | Partly. vga_unit has no bias of its own: its main gates are biased from outside and its dummy tree from VB, so the VGA can bias both from a mirror of IBIAS through rhigh. The supply row and the unit-current check come with the VGA and bias cells. | open, `unbuilt:cell:vga`, `unbuilt:cell:bias` and supply_current pending |
| R7 | `make` needed a sign-off run | A clean checkout lacked the sign-off table that `make` read. | `.ci/run` on a clean clone of main with an empty HOME. `make` builds netlists and layouts only and `make test` runs the structure check, pytest and `signoff run`. | covered |
| R8 | Faults could not be added with their parts | Faults on rows judged on the extracted block exist only once the block is laid out. | Not covered yet. No [[fault]] is listed, and the three faults stand on the pending list. | open, `unbuilt:fault:*` pending |
| R9 | Wildcard pending rows hide a schematic regression | `ROW*` covers ROW/schematic after the schematic has met it. | Reading the pending list when a row first passes on the schematic. No ROW/schematic passes yet, so no row has been narrowed. | open, nothing to narrow yet |
| R10 | CI over 60 minutes on 2 cores | The plan's benches came to 156 CPU-minutes. | CI wall time recorded in each closing note. This issue's clean-clone run is the first such record, and it has no bench yet. | open until the benches exist |

## Cases from the second review of the plan

These cases were found by reading the plan. Each holds for the plan, and each part it concerns is not built yet, so the rule it adds is written into the block's description (`docs/phase_shifter.md`) and the case is carried in the reason of the matching pending row.

| id | case | failing case | test or run that covers it | status |
|---|---|---|---|---|
| S1 | Band edges not tested | In the constant-phase connection abs(V_Q/V_I) = f/fc, which is -1.9 dB at 4 GHz and +1.6 dB at 6 GHz with 5 GHz settings kept. That alone breaks both RMS limits at the band edges. | Not covered yet. The constellation bench must calibrate at the operating frequency and run at 4, 5 and 6 GHz. | open, carried in the rms_phase_error and rms_amplitude_error rows |
| S2 | RF inputs need 0 V common mode | A DC-coupled driver at 0.6 V turns the tuning devices on the driven PPF inputs nearly off at the slow corner while those on the undriven inputs stay on, so I and Q are about 17 degrees from quadrature. | Not covered yet. The port rule is in the block's description, and the PPF and constellation benches must drive the inputs through the coupling capacitor. | open, carried in `unbuilt:cell:ppf` |
| S3 | Mismatch bench blind to errors between VGA bits | A sample with the 8-unit bit 12 % low and the other seven units 13.7 % high keeps full scale at 15, yet code 8 gives 7.04 and code 7 gives 7.96, so state (8, 7) lands at 48.5 instead of 41.2 degrees. | Not covered yet. `make characterise` must run the 64 constellation states on each of the 30 calibrated mismatch samples and list every RMS miss. | open, carried in `unbuilt:stretch:iq_imbalance` |
