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

The PPF alone reads 5.447 GHz at slow, 125 C on the schematic (`signoff sim signoff/phase_shifter.toml ppf_cell --schematic`), below 5.5 GHz before any wiring. The block's `ppf` bench reads 3 % higher, because the Q DAMP's half-step leg lifts the centres at the block output. Raising every centre by a smaller capacitor breaks the block's ppf_centre_low on the schematic, which reads 4.358 GHz at fast, -40 C against 4.5 GHz (3.3 % of room). Stronger tuning legs widen the range but also the first code step, which reads 1.137 against 1.15 on the extraction (9.7 % of room in the leg conductance). With both used to their limits, centre_high at slow, 125 C reaches about 5.44 GHz on this extraction, still 1 % short. Meeting the row needs the wiring to cost under about 5 % at code 7 (8.4 % now), or a filter with more range per step.
