# PPF study

The polyphase filter (PPF) is a single RC stage. Each of its four resistors R1 is four rppd legs of about 1.8 kohm in parallel (448 ohm), and each capacitor is four 4.14 um cap_cmim units in parallel, about 100 fF in all, which the layout places in one common-centroid array. Three tuning legs sit in parallel with every R1, each an rppd in series with an sg13_lv_nmos switch, weighted 1, 2 and 4 by `m`. The unit leg is 0.5 um by 5.7 um of rppd (about 3.1 kohm) and a 4 um switch, so the leg resistor sets the step and the code spacing follows the resistor corner (design review R12). The filter sits at 0 V common mode, held there by rhigh resistors on IN_P and IN_N, so a switch sees the full supply as gate drive. Its outputs are AC-coupled to the DAMPs.

The sections up to "Cross corners" were run on the first schematic, whose sizes the paragraph above gives. The filter as it is laid out now, with a split R1, the switches at the legs' input ends and the parts added for the layout, is in the section "Second layout".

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

## Second layout

The first layout carried 84 to 92 fF of wiring on each output and left -3.2 to -4.7 degrees of I/Q phase error at the code centres. The second layout (`layout/ppf.py`, `layout/ppf_branch.py`) keeps each output's wiring at 21.8 to 22.6 fF, and the filter around it was changed so that what wiring is left costs no quadrature. Every figure in this section is from `signoff run` on commit ea79201, the schematic ones from `signoff sim signoff/phase_shifter.toml ppf_cell --schematic` on the same commit.

### Where the quadrature error comes from

At each code's centre the I/Q phase error is the phase of Y_C / Y_R less 90 degrees, where Y_C is the Q capacitor's admittance from IN_P to Q_P and Y_R the transfer admittance of the I resistor network from IN_P to I_P. The loads of I_P and Q_P cancel when they are equal. Four mechanisms set the error:

| mechanism | error at the centres | remedy |
|---|---|---|
| an off leg couples its input through the switch's floating gate | a lead that falls with the code | MG grounds the gate of every off switch |
| the middle node X of an on leg carries capacitance between the switch's resistance and the leg resistor | a lag of about w C_X R_switch per on leg, so rising with the code | MC, an NMOS from X to the output, puts C_X R_switch / R_leg across the leg resistor |
| resistance in series with a capacitor | a lag of G R_s, rising with the code (0.19 degrees per ohm at 5 GHz) | outputs on Metal5 spines and a large via array into the output bus, input ports at the capacitor bank |
| coupling between outputs of the same polarity and between the inputs and the leg middle nodes | a lead of nearly the same size at every code | CM at R1's middle node |

A capacitance C_M at the middle of R1 lags R1's transfer admittance by w C_M R1 / 4. R1 carries 1 / (R1 G) of the filter's conductance G, and the centre lies at w = G / C, so the lag at every centre is C_M / (4 C), the same at every code. A constant lead can therefore be cancelled by one capacitor. The legs' lag grows with the number of legs on, so the MC fingers set the slope over the codes and CM the offset. Both were sized on the extraction (CM 3.15 um, MC 0.17, 0.31 and 0.63 um for bits 0 to 2), so the schematic alone is off by the amount that the layout takes back:

| figure | schematic | extraction |
|---|---|---|
| I/Q phase error at the code centres, nine points | +2.43 to +2.80 degrees | -0.46 to +0.38 degrees |
| worst point | 2.80 degrees (slow, 125 C) | 0.456 degrees (fast, -40 C) |

The parts were split on copies of an earlier extraction of this layout, before CM was added, at typical, 25 C, with the named parts removed from the netlist; that study is not committed. The extracted filter then read about -2 degrees at every code. Without the coupling capacitors it read -0.5 degrees, and without the wiring resistors -1.5 degrees. Of the couplings, those among the outputs (I_P to Q_P 1.73 fF against I_P to Q_N 0.34 fF, inside the bank) gave +0.6 to +1.0 degrees, those from the inputs to the leg middle nodes +0.5 degrees at code 0, falling to nothing at code 7, and those from the inputs to the outputs +0.3 degrees.

The schematic block carries the schematic filter's offset. Its RMS phase error is 1.16 degrees and 1.20 degrees at the band edges against 2.5, and its RMS amplitude error 0.22 dB against 0.4 (`signoff run` on ea79201), met at every point.

### Centring (design review R23)

The all-on to all-off ratio is 2.003 to 2.026 on the extraction at the nine points and 2.029 to 2.057 on the schematic. The leg resistors are 5.4 um long for it. The largest step between adjacent codes is 1.149 on the extraction (typical, -40 C) and 1.150 on the schematic (fast, -40 C), which is the limit of 1 + (r - 1) / 7 for binary legs. The cell's rows on the extraction:

| row | worst figure | where | limit | margin |
|---|---|---|---|---|
| ppf_centre_low_cell | 4.156 GHz | fast, -40 C | at most 4.5 GHz | 7.6 % |
| ppf_centre_high_cell | 5.624 GHz | slow, 125 C | at least 5.5 GHz | 2.3 % |
| ppf_step_ratio_cell | 1.149 | typical, -40 C | at most 1.15 | 0.1 % |

The block's rows look at the block output, about 3.5 % above the PPF outputs, and read 4.427 GHz (fast, -40 C) and 6.040 GHz (slow, 125 C) on the schematic. If the extraction lowers the block's centres as it lowers the PPF outputs', both block rows keep about 4 % of margin. ppf_centre_high_cell now passes, so the three records of the first layout's attempts were removed with its `out_of_reach`.

The budget of the section "Layout for RF" allows the extraction to shift each centre by at most 3 %. At typical, 25 C it shifts them by -2.6 to -4.1 %, and codes 2 to 7 miss:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| schematic, GHz | 3.495 | 4.016 | 4.538 | 5.059 | 5.587 | 6.108 | 6.632 | 7.154 |
| extraction, GHz | 3.403 | 3.898 | 4.398 | 4.882 | 5.394 | 5.881 | 6.384 | 6.864 |
| shift | -2.6 % | -2.9 % | -3.1 % | -3.5 % | -3.5 % | -3.7 % | -3.7 % | -4.1 % |

In the split study above, the wiring resistance of the resistor paths gave about 2.3 % of the shift at code 0 and 3.5 % at code 7, and the outputs' coupling the rest. The shift is not a row, because a bench on the extraction cannot read the schematic's centres. The centring above includes it.

### Layout budgets

| budget | figure | limit |
|---|---|---|
| area | 11,827 um2 (96.06 by 123.12 um) | at most 12,000 um2 |
| wiring on I_P, I_N, Q_P, Q_N | 21.75, 22.27, 22.50, 22.64 fF | at most 25 fF |
| capacitance to the supplies | 15.90, 15.89, 15.47, 15.67 fF, spread 0.42 fF | within 0.5 fF |
| coupling to IN_P | 0.57, 0.35, 1.75, 0.46 fF, spread 1.41 fF | within 0.5 fF, missed |
| coupling to IN_N | 0.79, 1.50, 0.47, 1.75 fF, spread 1.29 fF | within 0.5 fF, missed |
| MOS fingers | 126 | at most 150 |

A Q output couples to its own input more than an I output does because the Q capacitor's top plate is the input. Each unit's TopMetal1 pad for its TopVia2, and its TopMetal2 stub, stand over its own Metal5 plate, about 0.33 fF a unit, where an I unit's top plate is on VSS and the same capacitance counts as supply. That is about 1.3 fF of the 1.41 fF, a floor of this bank's structure, and it stands in parallel with the capacitor it belongs to, so it moves the Q centre a little and does not turn the I/Q phase. Each I output also couples to the other input more than to its own (I_P: 0.79 fF to IN_N against 0.57 fF to IN_P), which the bank's gap tracks give. To bring the spread under 0.5 fF, every output would need about 1.3 fF of matched coupling to each input that the others do not have, about 2.6 fF more wiring per output against 2.4 fF of headroom.

## Commands

Every figure above comes from the schematic netlist of the commit that holds this file. The two make targets run ngspice through `kinvec/spice.py`, which loads the same corner models as signoff; run on the `ppf` bench at slow and 125 C it gives the centres of `signoff run` to all four digits (2.8764 and 5.6369 GHz).

| report | command | run folders |
|---|---|---|
| `doc/ppf_study_tables.md` (PPF outputs, both connections, and the trim tables) | `make ppf-study` | `build/ppf_study/` |
| `doc/characterise.md` | `make characterise` | `build/characterise/` |
| block-output figures | `signoff run signoff/phase_shifter.toml`, as CI runs it | `build/signoff/phase_shifter/spec/` |
