# PPF study

The polyphase filter (PPF) is a single RC stage. Each of its four resistors R1 is four rppd legs of about 1.8 kohm in parallel (448 ohm), and each capacitor is four 4.14 um cap_cmim units in parallel, about 100 fF in all, which the layout places in one common-centroid array. Three tuning legs sit in parallel with every R1, each an rppd in series with an sg13_lv_nmos switch, weighted 1, 2 and 4 by `m`. The unit leg is 0.5 um by 5.7 um of rppd (about 3.1 kohm) and a 4 um switch, so the leg resistor sets the step and the code spacing follows the resistor corner (design review R12). The filter sits at 0 V common mode, held there by rhigh resistors on IN_P and IN_N, so a switch sees the full supply as gate drive. Its outputs are AC-coupled to the DAMPs.

The study compares the two ways of driving the filter, at the three corners of the specification and at -40, 25 and 125 C each:

- **constant phase**: IN_P and IN_N drive the I resistors and the Q capacitors, and the other input of each pair is VSS. Then V_Q = j w C / Y_R V_I, so the outputs stay in quadrature at every frequency and the tuning code moves only their magnitude ratio.
- **constant amplitude**: the paper's connection, with both inputs of each pair driven. The outputs keep equal magnitudes, and the code moves their phase difference, which is 90 degrees only at the centre.

Both are measured at the PPF outputs inside the block, loaded by the DAMP inputs, with the source of the benches (100 ohm differential through 8 pF per side). The constant-amplitude filter is the same netlist with its second inputs rewired by the study script.

## Result

The constant-phase connection is chosen. After the code nearest 0 dB is picked, it leaves at most 0.62 degrees of quadrature error and at most 0.43 dB for the trims at 5 GHz. The constant-amplitude connection, with the code nearest 90 degrees, leaves up to 2.88 degrees, and no trim can take that out. Its steps of 4 to 7 degrees per code are the reason: half a step from the centre is about 3 degrees.

| connection | chosen by | largest phase error at 5 GHz | largest ratio left at 5 GHz |
|---|---|---|---|
| constant phase | I/Q magnitude ratio nearest 0 dB | 0.62 deg (slow, 125 C) | 0.43 dB (fast, 125 C) |
| constant amplitude | phase nearest 90 deg | 2.88 deg (fast, 125 C) | 0.09 dB (slow, 125 C) |

Both connections give the same centres within 0.2 %, because the centre is where w R C = 1 in either. The tuning range and spacing at the PPF outputs:

| corner | lowest centre, GHz | highest centre, GHz | all-on / all-off | largest adjacent ratio |
|---|---|---|---|---|
| typical, -40 to 125 C | 3.35 to 3.43 | 6.59 to 6.79 | 1.97 to 1.98 | 1.140 |
| slow, -40 to 125 C | 2.78 to 2.85 | 5.44 to 5.61 | 1.96 to 1.97 | 1.138 |
| fast, -40 to 125 C | 4.11 to 4.21 | 8.09 to 8.35 | 1.97 to 1.98 | 1.140 |

The all-on to all-off ratio is at least 1.95 everywhere, against the 1.9 that the design review asks at slow, cold and hot (R4), and adjacent centres are at most 1.140 apart against 1.15 (R12). The first round of the design review also asked 2.6 at typical, and the filter holds 1.98 there. With three binary-weighted legs the steps are equal in conductance, so the first step is 1 + (r - 1) / 7 of the all-off centre for a ratio r, and 2.6 would make it 1.23 against the 15 % of R12. The range is centred on the rows instead: R1 and C put the fast, cold all-off centre and the slow, hot all-on centre about equally far inside their limits.

The figures at the block output, which the `ppf` bench of `signoff run` measures, lie about 3 % above those at the PPF outputs. The Q DAMP carries the half-step trim offset (HALF tied high), so at trims 4 and 4 its gain is about 0.25 dB below the I DAMP's, and the I-only and Q-only magnitudes meet at a slightly higher frequency. The filter's C was chosen with that offset included, and the schematic figures of the sign-off run are:

| row | worst figure | where | limit |
|---|---|---|---|
| ppf_centre_low | 4.358 GHz | fast, -40 C | at most 4.5 GHz |
| ppf_centre_high | 5.637 GHz | slow, 125 C | at least 5.5 GHz |
| largest adjacent ratio | 1.141 | fast, -40 C | at most 1.15 (design target) |

These figures are for a single 8.28 um cap_cmim per capacitor. The layout splits each capacitor into four 4.14 um units for its common-centroid array, and their edge capacitance lowers every centre by 1.3 %. With the split capacitors the block reads 4.297 GHz (fast, -40 C) and 5.573 GHz (slow, 125 C) on the schematic (`signoff sim signoff/phase_shifter.toml ppf --schematic` on commit f14c632).

## Off-leg coupling

The first schematic gave 4.2 degrees of quadrature error at code 0 in the constant-phase connection, falling to 0.3 degrees at code 7. An off switch whose gate floats behind its gate resistor couples its two ends through Cgd and Cgs in series. That puts a capacitance across R1 on every off leg and turns the R1 branch admittance. Each leg now has an NMOS (MH) that grounds the node between its resistor and its switch while the leg is off, so the coupled charge goes to VSS, and the error is within 0.6 degrees at every code. The gate resistors stay, because an on switch with a floating gate follows the signal and adds no gate capacitance to the leg.

## DAMP trims

The DAMP load is an rppd pair that carries all of the DC current. Each trim leg is a PMOS switch and an rppd that return to VDD through a 30 um cap_cmim, so a trim changes the RF load but not the output common mode, and the quadrant switches stay at the same channel level. The switch's channel capacitance comes in with the leg's conductance, which holds the load time constant nearly fixed. This replaced a first version with a separate capacitor switched per leg, which turned the phase by up to 0.7 degrees per step at the slow corner. The trim tables in the study output give, at the block output:

| figure | worst over the nine points | where |
|---|---|---|
| gain of trim code 0 against code 4 at 5 GHz | +2.55 dB | slow, 25 C |
| gain of trim code 7 against code 4 at 5 GHz | -1.61 dB | typical, -40 C |
| phase change per trim step, codes 2 to 6, at 4 GHz | 0.42 deg | fast, -40 C |
| phase change per trim step, codes 2 to 6, at 5 GHz | 0.21 deg | fast, -40 C |
| phase change per trim step, codes 2 to 6, at 6 GHz | 0.22 deg | typical, -40 C |
| Q against I, trims 4 and 4, at 4, 5 and 6 GHz | 90.19 to 90.37 deg | |

The trim range is therefore at least +-1.5 dB at every point, and a difference of two trim steps between I and Q turns the I/Q phase by under 1 degree. The constellation bench will judge the result.

## Cross corners

`make characterise` runs the `ppf`, `supply` and unit-current benches at the MOS corners sf and fs, with typical resistors and capacitors at 1.2 V and at -40, 25 and 125 C. Its report, `doc/characterise.md`, lists no miss. The closest figures are a lowest centre of 3.553 GHz against 4.5 and a highest of 6.816 GHz against 5.5, both with plenty of room, and a supply current of 8.40 mA (fs, 125 C) against 10. The other crossings of the architecture (ss at -40 C, ff at 1.08 V and 125 C, and the MOS corners against the opposite passive corners) are not run yet, and `unbuilt:study:crossings` stays pending.

## Commands

Every figure above comes from the schematic netlist of the commit that holds this file. The two make targets run ngspice through `kinvec/spice.py`, which loads the same corner models as signoff; run on the `ppf` bench at slow and 125 C it gives the centres of `signoff run` to all four digits (2.8764 and 5.6369 GHz).

| report | command | run folders |
|---|---|---|
| `doc/ppf_study_tables.md` (PPF outputs, both connections, and the trim tables) | `make ppf-study` | `build/ppf_study/` |
| `doc/characterise.md` | `make characterise` | `build/characterise/` |
| block-output figures | `signoff run signoff/phase_shifter.toml`, as CI runs it | `build/signoff/phase_shifter/spec/` |
