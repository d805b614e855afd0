# DAMP

The DAMP is the differential amplifier of one branch, between the PPF and the quadrant switch. The input pair M1 and M2 (six single fingers of 4 um by 0.13 um each) sits on the tail M3 (sixty 4 um by 1 um fingers), whose gate is the IBIAS node, so the tail mirrors IBIAS 30 to 1 (1.5 mA). The gates are AC-coupled from the PPF through 18 um cap_cmim and biased from VBG through rhigh. The rppd pair R3 and R4 carries all of the DC current. Each trim leg is a PMOS switch (11 um in two fingers) and an rppd (0.5 um by 9 um) from an output to the node RT, and the legs of both sides meet there, an AC ground for the differential signal. R5 and R6 tie RT to VDD, so it sits near the output common mode while any leg is on and rises to VDD with every leg off. Each unit of a leg is its own instance in the schematic, as the layout draws it, and the legs are weighted by their unit count:

| leg | input | weight |
|---|---|---|
| MTH, RTH | HALF | 1 |
| MT0, RT0 | TRIM0 | 2 |
| MT1, RT1 | TRIM1 | 4 |
| MT2, RT2 | TRIM2 | 8 |

Every leg adds load conductance, so the gain falls as the trim code rises. Code 0 is the top of the range and code 7 its bottom. The half-step leg sits between the codes, so the sixteen settings in order of rising conductance are code 0 with HALF low, code 0 with HALF high, code 1 with HALF low, and so on up to code 7 with HALF high.

## Bench

The `damp` bench (`benches/damp.sp`) drives the DAMP as the PPF's I outputs drive it in the block and loads each output with the quadrant switch in its straight state (SIGN low, SIGN_N high) and the VGA at full scale on the summing load. VBG and VBV come from the bias cell with 50 uA into IBIAS, and VNB is the IBIAS node. Every cell is instantiated by name, so signoff hands in the extraction of each laid-out one.

The source is 1 V open circuit at 0 V, with 247.4 ohm in parallel with 115.6 fF per side. That is the schematic PPF's own output impedance at code 4 and 5 GHz (typical, 25 C), read with a differential test current into I_P and I_N while the block input is driven from 100 ohm through 8 pF per side and the Q outputs see the Q DAMP (`tests/cases/ppf_output.sp`). Over 4 to 6 GHz and the nine points the PPF moves between 225 and 275 ohm and 105 and 126 fF.

One ngspice process steps the three trim bits and HALF with `alter` and runs `ac` at 4, 5 and 6 GHz for each of the sixteen settings. It prints a `damp_gain` line for each code, half and frequency with the differential output over the source's open-circuit voltage. `benches/damp_post.py` reads them with `kinvec/analysis/damp.py` and prints:

| figure | definition |
|---|---|
| gain_db | gain at code 4 with HALF low at 5 GHz; `gain_4ghz_db` to `gain_6ghz_db` at each frequency |
| trim_up_db | gain at code 0 less the gain at code 4 with the same HALF, the least over both HALF values and the three frequencies; `trim_up_4ghz_db` and so on for each frequency |
| trim_down_db | gain at code 7 less the gain at code 4 with the same HALF, the greatest over both HALF values and the three frequencies; `trim_down_4ghz_db` and so on |
| step_max_db | largest gain step in magnitude between adjacent settings of the sixteen, at any of the three frequencies; `step_max_4ghz_db` and so on |
| step_min_db | least gain drop between adjacent settings, negative where the gain rises with the conductance |
| phase_turn_max_deg | largest phase change in magnitude between adjacent settings at 4 and 6 GHz; `phase_turn_4ghz_deg` to `phase_turn_6ghz_deg` for each frequency |

A trim whose sense were turned, so that the gain rose with the code, would read trim_up_db below zero and trim_down_db above it, and miss both range rows.

The bench runs with KLU. One invocation takes 1.6 s on one core on the schematic and 6.7 to 7.2 s with the quadrant switch, the VGA, the summing load and the bias cell extracted, against 22 s with the default solver, whose gains KLU meets within 1.1e-5 there.

## Rows

Each row runs at every corner and at -40, 25 and 125 C, on the extracted DAMP since it is laid out.

| row | figure | limit |
|---|---|---|
| damp_gain | damp.gain_db | at least -10.3405 dB, the lowest schematic point on the final trims (-9.3405 dB at fast, 125 C) less 1 dB |
| damp_trim_up | damp.trim_up_db | at least 1.5 dB |
| damp_trim_down | damp.trim_down_db | at most -1.5 dB |
| damp_step | damp.step_max_db | at most 0.6 dB |
| damp_phase_turn | damp.phase_turn_max_deg | at most 0.5 degrees |

The schematic's figures at the nine points on the sizes of commit 7848be6, before the trims were sized again (section Trim sizes), are below, from `signoff sim signoff/phase_shifter.toml damp --schematic` on commit 3e1f1f0 (the same to the last digit on ab52bd8, before the bench took KLU).

| corner | temp (C) | gain_db | trim_up_db | trim_down_db | step_max_db | phase_turn_max_deg | phase_turn_5ghz_deg |
|---|---|---|---|---|---|---|---|
| typical | -40 | -4.092 | 2.307 | -1.399 | 0.392 | 0.316 | 0.257 |
| typical | 25 | -4.614 | 2.309 | -1.400 | 0.390 | 0.313 | 0.251 |
| typical | 125 | -5.845 | 2.320 | -1.406 | 0.388 | 0.318 | 0.253 |
| slow | -40 | -1.169 | 2.118 | -1.307 | 0.339 | 0.278 | 0.202 |
| slow | 25 | -2.237 | 2.230 | -1.361 | 0.372 | 0.187 | 0.109 |
| slow | 125 | -4.175 | 2.317 | -1.403 | 0.400 | 0.082 | 0.034 |
| fast | -40 | -5.153 | 2.310 | -1.402 | 0.353 | 0.257 | 0.079 |
| fast | 25 | -5.597 | 2.317 | -1.405 | 0.354 | 0.250 | 0.076 |
| fast | 125 | -6.711 | 2.333 | -1.413 | 0.355 | 0.235 | 0.087 |

With the quadrant switch, the VGA, the summing load and the bias cell extracted (`signoff extract signoff/phase_shifter.toml quadrant_switch vga bias summing_load`, then `python benches/damp_return.py 7848be6 --extracted` at the nine points, on commit af71a12) and the DAMP on its schematic, the lighter load raises the gain by 0.5 to 1.0 dB, and the trims read as below.

| corner | temp (C) | gain_db | trim_up_db | trim_down_db | step_max_db | phase_turn_max_deg |
|---|---|---|---|---|---|---|
| typical | -40 | -3.284 | 2.354 | -1.422 | 0.406 | 0.336 |
| typical | 25 | -3.941 | 2.355 | -1.422 | 0.402 | 0.348 |
| typical | 125 | -5.314 | 2.365 | -1.427 | 0.399 | 0.366 |
| slow | -40 | -0.142 | 1.914 | -1.205 | 0.291 | 0.313 |
| slow | 25 | -1.498 | 2.172 | -1.333 | 0.347 | 0.235 |
| slow | 125 | -3.677 | 2.338 | -1.414 | 0.397 | 0.073 |
| fast | -40 | -4.505 | 2.372 | -1.432 | 0.369 | 0.350 |
| fast | 25 | -5.036 | 2.375 | -1.434 | 0.368 | 0.341 |
| fast | 125 | -6.252 | 2.388 | -1.440 | 0.368 | 0.341 |

On the schematic, damp_trim_down misses at every point, by 0.09 to 0.19 dB, and so it does with the extracted loads (by 0.06 to 0.30 dB). The other four rows are met. The range is lopsided about code 4 (+2.1 to +2.3 dB, -1.3 to -1.4 dB), because code 4 lies four codes above the top and three below the bottom, and each added leg lowers the gain by less than the one before it (0.34 to 0.40 dB for the first step of the sixteen, 0.20 to 0.23 dB for the last).

The gain lies well under the architecture's 6 dB. At typical, 25 C and 5 GHz each side of the pair has a gm of 7.13 mS into 7.00 mS + j6.70 mS, and the gates see 0.75 of the open-circuit voltage (`tests/cases/damp_hand.sp`). Of the conductance, R3 gives 2.14 mS, the leg on at code 4 1.66 mS, the pair's gds 0.48 mS and the gate-drain feedback about 0.58 mS. The quadrant switch and the VGA add 2.14 mS, as much as R3, because the switch's on-resistance lies in series with the VGA's input capacitance. Without them the DAMP's own output reads 4.86 mS + j4.19 mS.

`tests/test_damp_bench.py` runs the bench and the post script on a behavioural DAMP and loads (`tests/cases/damp_network.spice`), whose trim legs are weighted 1, 2, 4 and 9 so that one step is double, and reads every setting's gain and every figure back within 0.5 % of the closed form. It holds the schematic's gain at code 4 within 10 % of gm times the gate voltage over the load admittance, the bench's source within 1 % of the PPF's output impedance, the post script at each limit and on missing, doubled and garbled lines, and KLU within 1e-4 of the default solver on the extracted loads.

## Trim return node

Commit 7848be6 joined the trim legs of both sides at RT, in place of a return to VDD through C3 and C4 (30 um cap_cmim) on each side, and in the same change made the input pair single 4 um fingers (from four 1 um fingers) and the tail thirty 8 um fingers (from sixty of 4 um). The table gives the bench on the schematic of the parent, on the parent with the new M1, M2 and M3, and on 7848be6 itself, with every load on its schematic. The figures are from `python benches/damp_return.py 7848be6^ 7848be6^+7848be6 7848be6` on commits 4a04c25 and af71a12, which agree to the last digit.

| DAMP | point | gain_db | trim_up_db | trim_down_db | step_max_db | phase_turn_max_deg |
|---|---|---|---|---|---|---|
| parent | typical, 25 C | -5.544 | 2.463 | -1.524 | 0.393 | 0.310 |
| parent | slow, 125 C | -5.131 | 2.491 | -1.530 | 0.428 | 0.157 |
| parent | fast, -40 C | -5.971 | 2.446 | -1.511 | 0.361 | 0.306 |
| parent, new pair and tail | typical, 25 C | -4.653 | 2.369 | -1.482 | 0.391 | 0.315 |
| parent, new pair and tail | slow, 125 C | -4.204 | 2.362 | -1.466 | 0.401 | 0.085 |
| parent, new pair and tail | fast, -40 C | -5.203 | 2.370 | -1.476 | 0.353 | 0.238 |
| 7848be6 | typical, 25 C | -4.614 | 2.309 | -1.400 | 0.390 | 0.313 |
| 7848be6 | slow, 125 C | -4.175 | 2.317 | -1.403 | 0.400 | 0.082 |
| 7848be6 | fast, -40 C | -5.153 | 2.310 | -1.402 | 0.353 | 0.257 |

The parent met the downward range by 0.01 to 0.03 dB. The new pair and tail raise the gain by 0.8 to 0.9 dB and take 0.03 to 0.06 dB off the downward range. Joining the returns takes a further 0.06 to 0.08 dB off it and 0.05 to 0.06 dB off the upward range, and leaves the gain, the steps and the phase turn within 0.05 dB and 0.02 degrees. Together the two changes bring trim_down_db from -1.51 to -1.53 dB to -1.40 dB, and the row misses. The loss comes from the return capacitors that were removed. C3 and C4 put about 24 ohm of reactance at 5 GHz in series with each side's legs, so each leg switched in a little capacitance with its conductance, about 6 fF per side with every leg on, and that lowered the gain at the high codes a little further. Joining the parent's RP and RN with C3 and C4 kept gives the figures of 7848be6, and a 30 um cap_cmim from RT to VDD changes none of them, because RT is a differential AC ground either way (both checks were netlist edits in a scratch folder and were not kept). The trims need about 0.1 dB more downward range at every point.

## Trim sizes

The joined return left the downward range short on the schematic, and the extraction adds about 33 fF of wiring to each output, so the trims were sized twice. Each row below is the damp bench at the nine points, the worst point of each figure. The first two were run on the schematic, the others on the extracted DAMP with every load extracted, each on the layout that the generator draws from those sizes (`signoff sim signoff/phase_shifter.toml damp`, on the tree of commit bceaa2d with the switch width and leg length of every trim unit changed in `xschem/damp.sch`).

| switch (two fingers) | leg | view | gain_db, least | trim_down_db, greatest | step_max_db | phase_turn_max_deg |
|---|---|---|---|---|---|---|
| 5.5 um | 8.6 um | schematic | -7.247 | -1.410 | 0.410 | 0.325 |
| 6.6 um | 7.6 um | schematic | -7.766 | -1.534 | 0.460 | 0.352 |
| 6.6 um | 7.6 um | extracted | -9.331 | -1.373 | 0.376 | 0.751 |
| 8.8 um | 7.0 um | extracted | -10.056 | -1.545 | 0.432 | 0.798 |
| 5.5 um | 6.0 um | extracted | -9.144 | -1.288 | 0.364 | 1.000 |
| 11 um | 9.0 um | extracted | -10.594 | -1.574 | 0.476 | 0.577 |
| 13 um | 10.0 um | extracted | -11.137 | -1.631 | 0.518 | 0.555 |

On the extraction every added leg turns the output phase forward, by 0.5 to 0.75 degrees a step at 6 GHz with the 6.6 um switches: a leg adds conductance and too little capacitance against the wiring that the outputs now carry. Wider switches bring more channel capacitance with each leg, and longer legs keep the conductance, and so the step, in range. The worst point is slow, -40 C throughout, where the switches' on-resistance is highest. The 11 um switches and 9 um legs were kept (commit 4f28b27): the trim range and the steps are met with margin, and 13 um buys 0.02 degrees for 0.5 dB of gain. The 0.3 um output tracks of the final layout (commit f8523a8) raise the worst phase turn to 0.619 degrees. On the schematic these trims are sized for a load they do not see, and the phase turn there reads up to 0.79 degrees a step (`signoff sim signoff/phase_shifter.toml damp --schematic` on commit 4f28b27).

## Layout

`layout/damp.py` draws the tail at the bottom in two rows of 30 fingers in p-tap rings, the trim row above it, and over that the load quad R3 and R4 on the left and the input pair in the middle, turned over so that its drains face the trim row's output tracks. The coupling capacitors stand on top with the gate bias resistors R1 and R2 between them, the trim inverters on their left and the return resistors R5 and R6 on their right. `layout/damp_trim.py` draws the trim row: 30 units of two 5.5 um fingers around their output stripe, each an island of its own, with a dummy island at each end in one n-tap ring, and under each unit its leg, with a dummy leg at each end in one p-tap ring. The units right of the middle run HP 0P 0N 1P 1N 1N 1P 2P 2N 2N 2P 2N 2P 2P 2N from the middle out, and the left half is their mirror image with P and N exchanged. Every bit of each side therefore has its centroid at the middle (bit 0 and the half-step leg within one unit of it), and the row mirrored is itself with OUT_P and OUT_N exchanged. The output tracks swap in the middle of the row, so each output runs half its length on the inner track. An output stripe is contacted over its top 0.85 um only and a leg's stripes over their bottom 0.85 um, which keeps their Metal1 away from the gates, and each unit's gate strap stands in the gap beside it, away from the output strap. The load quad is ABBA in both rows, because a column with one role in each row would drop both legs' inner ends to the tracks between the rows at one x and join OUT_P to OUT_N; `resistor_rows` now refuses such a map.

| figure | extracted (`signoff run` on f8523a8) | budget |
|---|---|---|
| area | 79.41 by 103.96 um, 8,255 um2 | 3,000 um2 |
| OUT_P, OUT_N | 33.47, 33.12 fF | 20 fF, within 2 % (1.1 %) |
| GP, GN | 12.98, 14.28 fF | 30 fF, within 2 % (9.5 %) |
| MOS fingers | 156 | 200 |
| wiring resistors | 1,592 | |

The output wiring is mostly the trim row's own. Each unit's gate heads and strap couple 0.7 to 1.3 fF to its gate net, which is an AC ground, about 15 fF over the fifteen units of a side, and OUT_P couples 8 fF to OUT_N. GN couples 2.8 fF to TAIL and GP 1.1 fF, because the pair primitive stacks the tracks GP, GN and TAIL below the pair in that order. On the DAMP output path the P side carries 33.47 fF in the DAMP, 6.85 and 9.02 fF on the quadrant switch's IN_P and OUT_P, and 7.02 and 23.39 fF on the VGA's IN_P and VP, 79.75 fF against the 80 fF that the architecture leaves before the block routes. The N side carries 79.15 fF.
