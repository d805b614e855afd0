# PPF centre_high, attempt 3: capacitor array at under 1 ohm

Commit 514f311. The capacitor array takes every plate through via arrays onto wide tracks and spines of Metal4, Metal5 and TopMetal1, so each capacitor reaches its spine through under 1 ohm, and the filter's ports reach C1's top plates through 2.4 ohm and C2's bottom plates through 4.4 ohm. The wide tracks add about 40 fF of wiring capacitance to each output, about 8 fF of it facing the capacitor's own bottom plate.

`signoff run signoff/phase_shifter.toml` (extracted):

| point | centre_low | centre_high | step ratio |
|---|---|---|---|
| slow, 125 C | 2.641 GHz | 5.038 GHz | 1.134 |
| typical, 25 C | 3.216 GHz | 6.172 GHz | 1.136 |
| fast, -40 C | 3.946 GHz | 7.565 GHz | 1.137 |

The lower resistance brings the outputs closer to quadrature, and the added capacitance costs 0.4 % of centre_high.

## Why the row is out of reach

The PPF alone reads 5.385 GHz at slow, 125 C on the schematic (`signoff sim signoff/phase_shifter.toml ppf_cell --schematic` on commit f14c632), below 5.5 GHz before any wiring. Splitting each capacitor into four 4.14 um units for the common-centroid array cost 1.3 % of that, through the units' edge capacitance. The block's `ppf` bench reads 3.5 % higher (5.573 GHz, `signoff sim signoff/phase_shifter.toml ppf --schematic`), because the Q DAMP's half-step leg lifts the centres at the block output.

Two levers are left, and each meets another row first. A smaller capacitor raises every centre, but the block's ppf_centre_low on the schematic reads 4.297 GHz at fast, -40 C against 4.5 GHz, which leaves 4.7 %. Stronger tuning legs widen the range, but the first code step grows with them, and on the extraction it reads 1.137 against 1.15, which leaves 9.7 % of leg conductance. With both taken to their limits, centre_high at slow, 125 C would reach about 5.52 GHz on this extraction, 0.4 % above the limit, with ppf_centre_low on the schematic and ppf_step_ratio_cell on the extraction then at their limits too. That leaves no margin for the estimate itself, which scales the extracted centres linearly, so no such retune is made. The wiring costs 4.4 % of the centre at code 0 and 7.2 % at code 7 (typical, 25 C, against the schematic), so meeting the row needs a retune with margin to spare after that cost, or a filter with more range per step.
