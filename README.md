# Kinvec

Kinvec is a Python library of analog layout primitives for the IHP SG13G2 process. It places the kit's own device PCells, routes them with klayout.db and checks the result from geometry. The library is proved by one real block, a 4 to 6 GHz vector-sum active phase shifter with 10 control bits for a phased-array transmit tile. Each cell has an xschem schematic, which holds its device sizes, and a layout generator that reads those sizes from the netlist that xschem writes, so a size changed in the schematic reaches the layout and LVS keeps matching.

## Setting up

You need the following tools on PATH:

| tool | used for |
|---|---|
| the SG13G2 kit (`ihp-sg13g2`) under `PDK_ROOT` | device PCells, xschem symbols, ngspice models, DRC and LVS decks |
| KLayout | layout generators (`klayout -zz`), kit DRC |
| xschem | netlists from the schematics |
| ngspice | benches |
| `signoff` | the project's sign-off; it runs the kit's DRC, Magic and netgen LVS, extraction and the specification's benches |

`signoff` is a tool the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

The Python package installs with its dependencies (numpy, scipy, scikit-rf, matplotlib, pytest, pyyaml, klayout, docutils), all from PyPI:

```
python3 -m venv .venv
.venv/bin/pip install -e .
```

Two commands then build and test everything:

```
make                                  # every netlist (build/netlist) and layout (build/gds)
make test PYTHON=.venv/bin/python     # schematic and structure checks, pytest, then signoff run
```

signoff runs the benches and their scripts as `python3` from PATH, and the wiring bench needs numpy, so put the environment first (`. .venv/bin/activate`) before `make test` or `signoff run`. CI does the same.

`make CELLS="vga_unit"` remakes only the named cells. `make check` runs the multiplicity check on every schematic, the structure check on every built layout that holds MOS devices (`STRUCTURED` in the Makefile), which leaves out the summing load, and the latch-up check on every built layout. Note that xschem needs a `.xschem` folder in your home folder, which the Makefile creates. The Makefile also sets `PDK` to the kit for xschem, because the kit's xschemrc reads it, and puts `xschem/` on xschem's library path so that a schematic finds the project's own symbols. A netlist in which xschem reports a missing symbol is an error. CI runs `.ci/run`, which installs what it uses, calls `make test` and prints the pending list.

## Cells

The example cells `guard_ring`, `diffpair`, `unit_array`, `resistor_quad` and `mim_array`, and the cells `vga_unit`, `vga`, `summing_load` and `ppf`, are laid out, and each passes the kit's DRC, LVS against its schematic and extraction in `signoff run signoff/phase_shifter.toml`. The figures are in the run's `build/signoff/phase_shifter/report.json`. The other cells of the signal path exist as schematics only, and the block's benches run on their netlist.

### guard_ring

The example cell of the guard ring primitive. It is an inverter whose NMOS sits in a closed ptap ring and whose PMOS sits in a closed ntap ring inside an n-well.

| pin | direction | function |
|---|---|---|
| A | input | gate of both devices |
| Y | output | joined drains |
| VDD | supply | ntap ring and PMOS source |
| VSS | supply | ptap ring and NMOS source |

### diffpair

The example cell of the differential pair primitive. XM1 and XM2 (sg13_lv_nmos, 4 um, 0.13 um, 4 fingers) are each split into two units in an ABBA row with a dummy unit at each end, and share a source track.

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | gates of XM1 and XM2 |
| OUT_N, OUT_P | inout | drains of XM1 and XM2 |
| TAIL | inout | joined sources |
| VSS | supply | ptap ring, dummies and body |

### unit_array

The example cell of the unit array primitive. Four `diffpair` units stand in a 2 x 2 map with A on one diagonal and B on the other, so both centroids fall on the middle of the array, and twelve dummy units surround them. A dummy unit is the same cell with every port tied to its own ring, which is VSS. Units overlap by one ring side, so neighbouring units share it. Each port of an active unit goes up on a short Metal4 stub to a Metal5 bus that crosses the array row, and the buses of a net join on a Metal4 spine beside the array. The dummy units are in the schematic too (xd1 to xd12, every pin on VSS).

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | gates of every active unit |
| OUT_P, OUT_N | inout | drains of every active unit |
| TAIL_A, TAIL_B | inout | sources of the A units and of the B units |
| VSS | supply | rings of all units, and every port of a dummy unit |

A generator gives `unit_array` a `Unit`: the unit's cell and box, each port's track, the ring side that a dummy ties each port to, how far neighbours overlap, and the x of each port's stub, clear of the unit's own Metal4. `route_buses` takes each bus's height in the unit, or only their order, and each spine's side.

### resistor_quad

The example cell of the resistor quad primitive, and the quad that every R1 of the PPF uses. R1 (rppd, 1 um by 6.7 um, m=4) is drawn as two rows of two legs inside one ptap ring, with a dummy leg at each end of each row, so eight legs stand in a 4 by 2 block. The upper row is turned over, so A runs on the outer tracks above and below the block and B on the track between the rows, and the legs lie symmetric about the quad's centre. A dummy leg has both ends on the ring, and it is not in the schematic, because LVS drops a resistor with both ends on one net.

| pin | direction | function |
|---|---|---|
| A | inout | outer ends of the four legs, on two Metal3 tracks joined by Metal4 at both ends |
| B | inout | inner ends of the four legs, on the Metal3 track between the rows |
| VSS | supply | ptap ring and dummy legs |

`resistor_quad` takes the resistor's size as the schematic gives it, each role's pair of nets and a map of two rows, and refuses a map whose roles do not share one centroid (two resistors go in as AB over BA). `resistor_rows` draws any number of rows of one leg size, each with its dummies, and the PPF uses it for its tuning legs, gate resistors and bias resistors. A leg end reaches its Metal3 track on Metal2. Tracks named in `widths` are drawn wider, and their leg ends take two rows of Via1 cuts on a lengthened Metal1 end and a 2 x 2 Via2 array, because on the PPF's RC path every ohm counts (see `ppf`).

### mim_array

The example cell is a capacitor bank drawn by `mim_bank` as the PPF draws its own, with units of 4.14 um where the PPF's are 4.06 um. C1 to C4 (cap_cmim, four units of 4.14 um by 4.14 um each) stand as A to D in the PPF's 4 x 4 map, with the rows BDCA, ACDB, CABD and DBAC from the top. Every row and every column holds each capacitor once, every centroid falls on the middle, and the map turns into itself when mirrored about either axis, with A and B, or A and C, exchanged. The bank is drawn with the outputs on the bottom plates. Each capacitor's top plate (PLUS) is on VSS or an input. Twenty dummy units with both plates on VSS surround the map, and a ptap ring surrounds the dummies. The dummies are in the schematic as CD (m=20, both ends on VSS).

| pin | direction | function |
|---|---|---|
| I_P, I_N | inout | bottom plates of C1 and C3, top plates on VSS, at the ends of a Metal5 spine left of the ring (I_P at the top) |
| Q_P, Q_N | inout | bottom plates of C2 and C4, at the ends of a Metal5 spine right of the ring (Q_P at the top) |
| IN_P | inout | top plates of C2, on a TopMetal2 spine left of the ring |
| IN_N | inout | top plates of C4, on a TopMetal1 spine left of the ring |
| VSS | supply | ring, dummies, and the top plates of C1 and C3 |

You give `mim_bank` one unit's size, the map, each role's top and bottom plate nets and each output's corner (`top left` and so on), and it refuses a map in which any role's centroid lies off the middle. It draws the unit itself as one cell, placed once per unit: the MIM square, the Metal5 plate 0.6 um around it, one Vmim at the centre and a 1.9 um TopMetal1 pad, which holds a TopVia2 where the top plate is an input. An input unit's TopVia2 rises to a TopMetal2 stub into the gap above or below its row, where a TopMetal2 track runs along the gap. The gaps alternate between the inputs (IN_N above and below the map and between rows 1 and 2, IN_P between rows 0 and 1 and rows 2 and 3), so every unit has one track of each input beside it. The TopMetal2 spacing sets the pitch, 8 um for 4.14 um units, and the bank is 62.7 um by 49.7 um with its spines. Top plates on VSS are strapped on TopMetal1 to the dummies.

The units of one output touch each other only at corners, three of them along a diagonal. These are linked through their corners on Metal5, or on Metal4 where the links of two outputs cross, and the unit of each chain that lies nearest the output's side drops through a Via4 array to a 0.8 um Metal4 track, which runs under the dummy to the spine. The fourth unit stands alone at the far side of its row and reaches its spine on a 0.3 um Metal3 track under the three other plates. Every landing holds a via array, because a single cut is 9 ohm. The tracks of the upper outputs (I_P and Q_P) lie in the upper two rows and those of the lower outputs in the lower two, so each side needs one spine column, with the upper output's spine above the lower one's.

The wiring of each output from `signoff extract signoff/phase_shifter.toml mim_array`, read by `capacitance_split`, is given below in fF. The resistance is the equal-share figure of `python -m kinvec.analysis.wiring build/extracted/mim_array.spice NET`. A resistance in series with a filter capacitor turns the I/Q phase by atan(2 pi f R C), 0.19 degrees per ohm at 5 GHz and 105 fF.

| net | total | supply | I_P | I_N | Q_P | Q_N | IN_P | IN_N | series (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| I_P | 13.99 | 9.42 | | 1.35 | 1.76 | 0.35 | 0.42 | 0.69 | 4.26 |
| I_N | 14.06 | 9.46 | 1.35 | | 0.40 | 1.76 | 0.35 | 0.75 | 3.89 |
| Q_P | 14.10 | 8.10 | 1.76 | 0.40 | | 1.65 | 1.76 | 0.42 | 4.01 |
| Q_N | 14.05 | 8.11 | 0.35 | 1.76 | 1.65 | | 0.46 | 1.72 | 4.37 |

The I outputs see more supply and the Q outputs more of their own input, because a unit's top plate is VSS for C1 and C3 and the input for C2 and C4. Between its plates Magic puts 0.07 fF on the bare unit and 0.34 fF with an input's TopVia2 and stub, against 0.28 fF on the kit's cmim PCell. The widths trade capacitance against series resistance. Links and Metal4 tracks of 0.3 um (`LINK_WIDTH` and `OPEN_TRACK`) and a 1 um spine give 12.9 to 13.1 fF at 6.4 to 7.0 ohm. An earlier form of this routing with single cuts and every track and link 0.3 um wide gave 11.7 to 11.9 fF at 27 to 31 ohm.

The PPF places its capacitors with `mim_bank` (section `ppf`). The older primitive `mim_array`, whose top plates are the outputs, carried 56 to 58 fF of wiring on each top net of this map at under 1 ohm in series, and no cell uses it now.

You give `mim_array` one unit's size, the map, each role's top and bottom plate nets and each net's spine side. A top plate net takes a spine to the left or right and a bottom plate net one above or below, and any other side is refused. It places one cmim PCell instance per unit, all of one variant on one grid, and refuses a map in which any role's centroid lies off the middle. Its pitch follows from the top plate's exit. A top plate can leave its unit only on TopMetal1, which must stay 1.64 um from the next unit's plate, so it runs out into the gap on the side that faces the nearer edge of the array. The exit is as tall as the next unit's exit allows and holds a column of six TopVia1 cuts over a Metal5 island between the bottom plates. A Via4 array takes the island down to Metal4, which runs along the gap to the net's track and widens there to the whole gap for a Via3 array. A bottom plate drops through a Via4 array under its whole height onto its net's track. For 4.14 um units the pitch is 7.5 um.

Top plates run on Metal3 tracks under the rows and bottom plates on Metal4 tracks under the columns. The tracks of a row or column share its width between them, 0.5 um apart in a row and 0.3 um in a column, so a row of two tracks gives each 3.24 um and a row of four 1.36 um. Beyond the last row a column track takes Metal3 under its Metal4, and where it must pass a spine of another net before its own, it goes on in Metal3 alone. Every track runs from its farthest unit to its spine only and ends in a via array under it. A spine is 3 um of Metal4, Metal5 and TopMetal1, stitched together along its whole length, and its Metal4 is the pin. The dummies are strapped to each other on TopMetal1 and Metal5, and the four corner dummies to the ring.

The tracks are chosen to keep the map's mirror symmetry where the map allows it. Two nets that are mirror images in a row share a track if they never meet there. Otherwise they take tracks at mirrored heights, so that the row turned over maps onto itself. The rows below the middle take the tracks of the rows above turned by a half turn, and the spines follow the same turn (the top plates of A and D innermost). The two branches of the I pair then couple to each other exactly as those of the Q pair do. Among the orders left, the one is taken whose couplings, counted as overlap per distance, are least and change least under the map's mirrors. The bottom plates of A and C have spines of their own (`tied`), the mirror images of those of B and D. These join the ring near its corners and through Metal2 and Metal3 risers in the gaps between the columns.

### vga_unit

One pseudo-differential unit of the 4-bit VGA. The main tree is the RF input pair XM1 and XM2 under the switch pair XM3 and XM4. The dummy tree is the input pair XM5 and XM6, biased without RF, under the switch pair XM7 and XM8. Both trees drain into OUT_P and OUT_N, so each unit always has one switch pair on, and its own output admittance and DC current do not depend on the bit (3.34 uS and 2.72 fF differential at 5 GHz at the typical corner and 25 C in both states, `make constellation`, on the earlier four-finger devices). Each device is one finger of 4 um by 0.13 um.

The layout (`layout/vga_unit.py`) draws the eight fingers on one active area, drawn by the generator rather than by the kit's PCell so that only the VSS and output stripes carry contacts and Metal1. From the left the gates are VB, B_N, B, IN_P, IN_N, B, B_N, VB, over the stripes VSS, DUMMY_P, OUT_N, MAIN_P, VSS, MAIN_N, OUT_P, DUMMY_N, VSS. Each output stripe is shared by the two switches that drive it, and the switch and input of each tree share the node between them, so no stripe but VSS and the outputs is wired. The stripes beside the input fingers are 0.70 um wide against 0.38 um for a contacted stripe, because the extraction couples neighbouring fingers' poly across a stripe, and that coupling was most of an input's wiring. The gate contacts stand in one row below the strip, and a VSS rail on Metal1 runs above it, across the unit's whole width, so that neighbouring units' rails and end stripes overlap. The cell on its own adds a dummy finger at each end and one p-tap ring, with each gate net and output on a Metal3 track. The unit cell itself draws only the two edge fingers; the array draws the six inner fingers into each active unit, and ties a dummy unit's two fingers to VSS with a Metal1 bar over its gate contacts and its diffusion, contacted throughout, up to the rail.

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | RF gates of the main tree, biased from outside |
| VB | input | gate bias of the dummy tree |
| B | input | bit, high turns on the main switches |
| B_N | input | complement of B, high turns on the dummy switches |
| OUT_P, OUT_N | inout | drains of both trees, into the summing load |
| VSS | supply | ptap rings, sources of the input pairs, dummies and body |

An input on IN_P pulls current from OUT_N, so the unit inverts. The unit current is set by the input bias that the VGA's mirror gives; the unit itself has no bias device.

### ppf

The polyphase filter in the constant-phase connection. IN_P and IN_N drive the I resistors and the Q capacitors, and the second input of each pair is VSS, so Q leads I by 90 degrees at every frequency and the tuning code moves only the I/Q magnitude ratio. Each R1 is four pairs of rppd half legs in parallel (about 450 ohm) and each capacitor four cap_cmim units of 4.06 um (about 100 fF). Three tuning legs per R1 are weighted 1, 2 and 4. A leg is an NMOS switch (6 um, one finger) from the input end to the leg's middle node X and an rppd leg (0.5 um by 5.4 um) from X to the output. While a leg is off, MH grounds X and MG grounds the switch's gate, which otherwise floats behind its rhigh gate resistor. rhigh resistors hold IN_P and IN_N at 0 V. The study behind these choices is `doc/ppf_study.md`.

Two parts of the filter are there for its layout. MC, a small NMOS from each bit's X to the output, cancels the lag that the capacitance at X gives an on leg. CM, a 3.15 um cap_cmim at the middle of each R1, lags R1 by the same angle at every code and cancels the lead that the extracted filter's coupling leaves. Both are sized on the extraction, so the schematic filter alone reads +2.43 to +2.80 degrees of I/Q phase error at the code centres and the extracted one -0.46 to +0.38 degrees (`signoff sim ... ppf_cell --schematic` and `signoff run` on ea79201).

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | RF input at 0 V common mode |
| PPF0, PPF1, PPF2 | input | tuning bits, weights 1, 2 and 4; high turns a leg on and raises the centre |
| I_P, I_N, Q_P, Q_N | output | I and Q outputs, Q leading |
| VDD, VSS | supply | VDD only for the three bit inverters |

The layout (`layout/ppf.py`) places the capacitors in the middle as a MIM bank (see `mim_array`), with the outputs on the bottom plates, the I outputs leaving on the left and the Q outputs on the right. One branch is drawn as the cell `ppf_branch` (`layout/ppf_branch.py`) and placed at the four corners. The I_P branch sits at the upper left, the Q_P branch is its mirror image about the vertical axis, the I_N branch its mirror image about the horizontal axis and the Q_N branch is turned by a half turn, each with its output bus facing the bank. In a branch, R1's two rows of half legs stand on the outer side with CM over their middle node, and the gate resistors and the clamp strip above them. Inside of them the switch strip stands over the seven leg resistors (2222110) and the shunt strip over the three MC fingers, each strip of single fingers with a dummy at each end. The A bus and the three X buses run between the strips and the legs, and the gate and bit tracks above the strips leave on the outer side. One ptap ring holds the branch.

The bank's input spines carry the IN_P and IN_N ports. Each runs along the gap between the bank and its I branch and down or up outside the branch to the branch's A bus, so that the wiring between a port and its Q capacitor is the bank's own. Two VSS spines right of the bank are the mirror images of the input spines and feed the Q branches' A buses the same way, so R2 returns to VSS as R1 comes from its input. The VSS port stands on the TopMetal1 one, to which the bank's ground is strapped at its two right corners. Each output leaves its Metal5 spine straight for its branch's output bus and meets it through a 2 um via array. The bits and their inverses run round the outside on Metal4 columns and join across the top on Metal5. The bit inverters stand left of the columns beside the bank, between the two bias resistors, each of which joins its input's spine.

The extracted figures below are from `signoff run` on commit ea79201 (rows ppf_*, benches `wiring_ppf` and `ppf_cell`).

| figure | I_P | I_N | Q_P | Q_N |
|---|---|---|---|---|
| wiring, fF | 21.75 | 22.27 | 22.50 | 22.64 |
| to the supplies, fF | 15.90 | 15.89 | 15.47 | 15.67 |
| coupling to IN_P, fF | 0.57 | 0.35 | 1.75 | 0.46 |
| coupling to IN_N, fF | 0.79 | 1.50 | 0.47 | 1.75 |

| figure | value |
|---|---|
| area | 11,827 um2 (96.06 um by 123.12 um) |
| MOS fingers, dummies included | 126 |
| wiring resistors | 2,500 |
| all-on to all-off centre ratio, nine points | 2.003 to 2.026 |
| centre shift from the schematic, typical, 25 C | -2.6 % (code 0) to -4.1 % (code 7) |

In the block with the VGAs, the PPF and the summing load extracted (`make standin`, `doc/standin.md`, on commit ea79201), the calibrated I/Q error that the short form confirms is 0.0047 (0.185 degrees and -0.03 dB) against 0.0437 (2.44 degrees) on the schematic, whose filter carries the compensation's offset alone. The PPF outputs lie 0.97 dB (I) and 0.64 dB (Q) below the schematic's, and one `ac` run takes 0.403 s on one core against 0.072 s.

### damp

The differential amplifier of one branch. The inputs are AC-coupled through 18 um cap_cmim and biased from VBG through rhigh. The pair (6 x 4 um) sits on a 1.5 mA tail mirrored from IBIAS, and its load is an rppd pair of about 470 ohm that carries all of the DC current. Three binary-weighted trim legs and a half-weight leg (HALF) each add a PMOS switch and an rppd in parallel with the load. The legs of both sides return to one node, RT, which R5 and R6 hold at VDD. RT lies midway between equal legs on OUT_P and OUT_N, so it is an AC ground for the differential signal, and a trim never moves the output common mode. A higher trim code lowers the gain. The Q amplifier has HALF tied high, which puts TRIM_Q half a step from TRIM_I.

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | from the PPF |
| TRIM0, TRIM1, TRIM2 | input | gain trim, weights 1, 2 and 4 |
| HALF | input | half-step offset leg, tied off in the block |
| VBG | input | gate bias from the bias cell |
| VNB | input | tail gate, the IBIAS node |
| OUT_P, OUT_N | output | to the quadrant switch; M1 on IN_P drains OUT_N, so OUT_P - OUT_N follows IN_P - IN_N |
| VDD, VSS | supply | |

Each trim unit is a PMOS switch of 11 um in two fingers and an rppd leg of 0.5 um by 9 um, one instance each in the schematic, sized against the extracted load that the DAMP output drives (5.5 um and 8.6 um before). `layout/damp.py` and `layout/damp_trim.py` draw the cell: the tail in two rows of 30 fingers at the bottom, the trim row of 30 units with a leg under each, the load quad and the input pair turned over above it, and the coupling capacitors on top. The trim row is its own mirror image with OUT_P and OUT_N exchanged, and every bit of each side has its centroid at its middle. The `damp` bench (`benches/damp.sp`) drives the DAMP from a source with the PPF's output impedance and loads it with the quadrant switch and the VGA by name. It steps the sixteen trim settings in one process and prints the gain at code 4, the trim range, the largest step and the largest phase turn per step. `doc/damp.md` gives the bench, the rows at the nine points, the trim sizes tried and the layout's figures.

| row | figure | limit | extracted, worst of nine points (`signoff run` on f8523a8) |
|---|---|---|---|
| damp_gain | damp.gain_db | at least -10.3405 dB | -10.605 dB (fast, 125 C), pending |
| damp_trim_up | damp.trim_up_db | at least 1.5 dB | 2.668 dB |
| damp_trim_down | damp.trim_down_db | at most -1.5 dB | -1.576 dB |
| damp_step | damp.step_max_db | at most 0.6 dB | 0.476 dB |
| damp_phase_turn | damp.phase_turn_max_deg | at most 0.5 degrees | 0.619 degrees (slow, -40 C), pending |
| damp_area | damp.area_um2 | at most 3,000 um2 | 8,255 um2, pending |
| damp_wiring_out | wiring_damp.out_ff | at most 20 fF | 33.47 fF, pending |
| damp_wiring_gate | wiring_damp.gate_ff | at most 30 fF | 14.28 fF |
| damp_wiring_balance | wiring_damp.balance_pct | at most 2 % | 9.50 % (GP and GN), pending |
| damp_size_fingers | wiring_damp.mos_fingers | at most 200 | 156 |

At typical, 25 C and 5 GHz the extracted DAMP, with its loads extracted, reads -9.153 dB and -74.22 degrees at code 4 against -7.864 dB and -68.75 degrees on the schematic (`signoff sim signoff/phase_shifter.toml damp` with and without `--schematic`, typical corner, on commit f8523a8), 1.29 dB and 5.5 degrees apart against the architecture's 1 dB and 2 degrees.

In the block with every laid-out cell extracted (`make standin`, `doc/standin.md`, from the extractions of the `signoff run` on fd08605, typical, 25 C, 5 GHz), the full-scale output with both branches on reads 0.0941 V against 0.1355 V on the schematic, 3.16 dB lower, and the DAMP outputs lie 2.22 dB (I) and 1.85 dB (Q) below the schematic's. After calibration the confirmed I/Q error is 0.0041 and the RMS phase error 0.48 degrees. One `ac` run takes 1.268 s on one core against 0.157 s on the schematic, over the architecture's 0.5 s (0.905 s against 0.095 s from the extractions of f8523a8 on an earlier day, and 1.121 s against 0.182 s from those of d38332e, before the VGA's tap bar, on the same day as fd08605's).

### quadrant_switch

Four PMOS pass devices of four 4 um fingers each. SIGN low turns on the straight pair (M1 from IN_P to OUT_P, M2 from IN_N to OUT_N), SIGN_N low the crossed pair (M3 from IN_P to OUT_N, M4 from IN_N to OUT_P). The block draws one sign inverter per branch (MSI1, MSI2 and MSQ1, MSQ2), so that each switch's two gate inputs can be wired apart. Their channels sit at the DAMP output common mode, at least 0.73 V at the slow corner (0.737 V at 125 C).

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | from the DAMP |
| SIGN | input | low passes straight |
| SIGN_N | input | low passes crossed, the complement of SIGN |
| OUT_P, OUT_N | inout | to the VGA's coupling capacitors |
| VDD | supply | the devices' bulk and the n-tap ring |

`layout/quadrant_switch.py` draws the sixteen fingers as two islands of eight in one row, every stripe shared, with a dummy island at each end of each island and one n-tap ring around them. The finger order is `ACCADBBD` and `BDDBCAAC` (A to D are M1 to M4). Every device has its centroid at the middle of the row, the right island is the left one with P and N exchanged, and the row mirrored about its middle is itself with the straight and crossed pairs exchanged. So both pairs see the same neighbours, the same diffusion and the same wiring, which is what the straight-to-crossed budget of the architecture asks (design review R22). The SIGN gates take their heads above the strip and SIGN_N below it, each on its own Metal1 bus that leaves on Metal2 to the left. The output stripes are strapped on Metal2 to two Metal3 tracks above the ring and the input stripes to two tracks below it. Each pair of tracks swaps in the middle of the row, so each net runs half its length on the inner track. At the swap one net steps through Metal2 and the other crosses over on Metal4, each through one pair of vias. The cell measures 19.28 by 11.80 um (227.5 um2) and holds 20 fingers, four of them dummies. The generator checks the centroids and refuses devices of unequal size, and `tests/test_quadrant_layout.py` checks the order, the ports and the mirror symmetry of the drawn diffusion.

The `quadrant_switch` bench (`benches/quadrant_switch.sp`) drives the switch from a source with the DAMP's output impedance, 192.7 ohm in parallel with 247.5 fF per side since the DAMP's trims were sized against the extracted load (209 ohm and 129 fF before) at the DAMP output common mode, and loads it with the VGA at full scale on the summing load, its VBV from the bias cell. One ngspice process runs both states at 4, 5 and 6 GHz. It prints the phase difference between the states less 180 degrees, their gain difference and the straight state's insertion gain over the source's 1 V open-circuit voltage. Calibration sees each branch in its positive state only, so a difference between the states reaches every state with that branch negative, and two rows hold it:

| row | figure | limit | extracted, worst of nine points |
|---|---|---|---|
| quadrant_state_phase | quadrant_switch.phase_error_deg | at most 0.5 degrees | 0.0204 degrees (slow, -40 C) |
| quadrant_state_gain | quadrant_switch.gain_difference_db | at most 0.05 dB | 0.00080 dB (typical, 125 C) |

The extracted figures are from `signoff run` on commit 02b7e14, with the switch, the VGA, the summing load and the bias cell extracted. The insertion gain reads -8.11 dB at typical, 25 C (-7.50 dB on the schematic) and -12.55 dB at slow, -40 C (-11.21 dB). The source's impedance is the DAMP cell's own output admittance at typical, 25 C and 5 GHz, which moves between 185 and 244 ohm and 113 and 141 fF over 4 to 6 GHz and the nine points (`tests/cases/damp_output.sp`). A copy of half the DAMP's DC path gives the common mode, because an instance of the DAMP, which has no layout yet, would hold the extracted rows back; a test holds it within 0.5 mV of the DAMP's. `tests/test_quadrant_bench.py` runs the same deck and post script on networks of known phase and gain differences and reads them back within 0.5 %, and holds the insertion gain at typical, 25 C within 10 % of a hand calculation from the devices' on-resistance (241 ohm each), the source and the VGA's input impedance.

In the block (`make standin`, `doc/standin.md`, from the extractions of the `signoff run` on 02b7e14) the extracted switch alone lowers the I branch's switch output by 0.23 dB against the schematic, while the DAMP output rises by 0.19 dB, because the layout's shared stripes carry less junction capacitance than the schematic's single fingers. With the VGA, the PPF, the switch and the bias cell extracted, the switch outputs lie 1.25 dB (I) and 0.94 dB (Q) below the schematic's and the block output 0.97 dB with both branches on. The calibrated confirmed I/Q error is 0.0112 there, against 0.0440 on the schematic, whose PPF is set for its extraction. One `ac` run of that block takes 0.648 s on one core (0.920 s in a first invocation of the same study), and 0.613 s with the summing load extracted too, against 0.077 to 0.126 s on the schematic. That is over the architecture's 0.5 s for the block with every laid-out cell extracted.

### vga

Sixteen `vga_unit` instances, each repeated and never given `m=`. Bit k drives 2^k units (x1, x2 and x3, x4 to x7, x8 to x15), and x16 is held off with both switch pairs low. The inputs are AC-coupled through 20 um cap_cmim and biased from VBV through rhigh. Each GAIN bit goes through two own inverters to B and B_N.

The unit's eight devices are single fingers of 4 um by 0.13 um (`ng=1`), drawn so since the RF layout budgets; they were four fingers of 1 um before. The bias cell's replica of the unit, XM5 and XM9, changed with them, and so did the copies of that branch in the `vga` bench and in `benches/unit_admittance.sp`. With one finger the kit's model takes each device's source and drain as an unshared stripe, while the layout shares every stripe between two fingers, so the schematic now carries more junction capacitance on the outputs than the drawn VGA. On the `vga` bench the schematic's full-scale gain fell from 2.55 to 2.00 dB at typical, 25 C, and its lowest point over the nine from 1.59 dB (typical, 125 C) to 0.98 dB (slow, 125 C) (`signoff sim signoff/phase_shifter.toml vga --schematic` on commits b45b7dd and 8d57546). In the block, the schematic's full-scale output with both branches on fell from 0.246 to 0.194 V (`make standin`, typical, 25 C, on commits 11c0293 and 8d57546). Every row of the block's schematic still passes (`signoff run`, items `/schematic`).

The layout (`layout/vga.py`) places the sixteen units in a 2 x 8 common-centroid map inside a ring of twenty-four dummy units, all of them instances of one unit cell. The map, top row first, with X for the off unit:

```
3 3 2 0 1 2 3 3
3 3 2 1 X 2 3 3
```

Bit 3 takes both ends of both rows, bit 2 the places inside them, bit 1 one diagonal of the middle and bit 0 with X the other. The unit pitch is 5.08 um across and 17.595 um up. Bits 1 to 3 are centred; a single unit cannot sit on the middle of an even grid, so bit 0 lies half a pitch off it each way, 9.16 um, and X the same distance on the other side (the generator prints each centroid error).

The two active rows face each other with their gates, and each turns its outputs to the dummy row beyond it. Between them run the gate buses: each row's input bus through its own gate contacts on Metal5 and its other input bus 2.4 um further on, then the static buses on Metal3 (VSS for X, B1, B1_N, B2, B2_N, VBV, B3, B3_N, B0, B0_N from the lower row up). Each gate reaches its bus on a Metal2 stub, and in every column the lower row's bus lies nearer to it than the upper row's, so that the two rows' stubs never meet on different nets (the generator refuses a layout where they do). The upper row's units take VN on IN_P and give OUT_N from the stripe that is OUT_P elsewhere, which is the same circuit, so VP and VN, and OUT_P and OUT_N, each have one bus at the gate contacts and one further out. The output buses run 1.0 and 3.3 um beyond each active row's rail, and the two rows' output buses meet on Metal4 spines one unit either side of the middle, which run down past the ring to the ports. VP and VN come down from the input network on Metal4 two units either side of the middle, and VBV on the middle line, on the lines between units where no unit has Metal4 of its own. The static buses turn up to Metal5 beside the ring and run over the bit inverters, which stand left of the array, to their bit lines. The dummy units carry only their two edge fingers, the array draws the six inner fingers into the active units, and a dummy's diffusion is contacted throughout and tied to VSS, so that LVS drops its fingers as shorted and the schematic holds no dummy units. One p-tap ring encloses the array. Its sides lie more than 20 um from the middle units of the active rows, so a p-tap bar crosses the ring halfway between the two rows' gate pads (`tap_bar` in `kinvec/primitives/guard_ring.py`). It joins the ring's left side, where VSS is labelled, in diffusion and Metal1, and stops 1 um short of the right side. It runs between the B2_N and VBV buses, and only the Metal2 stubs of static gates and the Metal4 joins of VP and VN and the output spines, each pair in mirror, cross it. Every part of the diffusion then lies within 10.5 um of a tie, the bar's edge at 28.995 um less the far edge of the lower row's diffusion at 18.495 um (`make check`, section Latch-up check). Joined to both sides, the bar closed a loop in the extraction's VSS mesh, and the block's operating point with the VGA extracted took 51 Newton iterations a run against 30 before the bar; joined to the left side alone it takes 29, and to the right side alone 30. These counts are from the stand-in's deck (`make standin CELLS="vga"`) with `rusage totiter`, at typical, 25 C, on `signoff extract` of each layout, which were not kept; three extractions each of the bar joined to both sides and of the bar joined to the left gave the same counts, and the count before the bar is from one extraction. The VGA measures 72.0 um by 86.3 um, 6,213 um2.

The extracted figures below are from `signoff run` on commit fd08605, with the tap bar; the run's `report.json` holds them. The run on 8d57546, before the bar, gave 1,528 wiring resistors and 23.39 and 23.24 fF on VP and VN, and the other figures of the table as now.

| figure | extracted | budget (section "Layout for RF") |
|---|---|---|
| area | 6,213 um2 | 8,000 um2 |
| MOS fingers | 200 | 400 |
| wiring resistors | 1,668 | 4,000 |
| wiring on OUT_P, OUT_N | 23.44, 23.56 fF | 40 fF |
| wiring on VP, VN | 23.41, 23.25 fF | 25 fF |
| wiring on IN_P, IN_N | 7.02, 7.02 fF | 15 fF |
| largest P/N difference | 0.68 % (VP, VN) | 3 % |

The `wiring_vga` bench splits each net by its far end. VP carries 11.32 fF to the supplies, 3.87 fF to VN, 1.43 fF to IN_P across C1's edge, 1.10 fF to the outputs and the rest to the bit lines and VBV; OUT_P carries 13.52 fF to the supplies, 4.53 fF to OUT_N and 4.34 fF to other nets. In the layout study for this change (`signoff extract` of intermediate layouts, which were not kept), widening the stripes beside the input fingers from 0.38 to 0.70 um cut VP's coupling to the bit lines from 6.0 to 3.1 fF, while a 1.2 um middle stripe changed nothing. Moving the input buses onto Metal5, 2.4 um apart in place of 1.4, and narrowing them to 0.2 um took a further 1.0 fF off VP. A sparser contact row in the array's ring (2 um) cut 90 resistors but doubled the Newton iterations of the block's operating point, and contacting a dummy's whole diffusion, in place of leaving it open between its edge fingers, brought them back from 43 to 30 a run.

On the extracted VGA with its summing load at 5 GHz (the `vga` bench, nine corner and temperature points, `signoff run` on commit fd08605), every gain step lies between 0.958 and 1.039 ideal steps, the output impedance changes by at most 0.745 % over the 16 codes, and the full-scale gain reads 0.672 to 2.305 dB (0.655 to 2.287 dB and at most 0.74 % on 8d57546, before the tap bar). In the run on 8d57546, at typical, 25 C the extracted gain lay 0.25 to 0.37 dB below the schematic's at every code from 1 to 15 (6.0 to 6.7 dB below it with the first layout):

| code | schematic (dB) | extracted (dB) | difference (dB) |
|---|---|---|---|
| 0 | -91.70 | -57.44 | +34.26 |
| 1 | -21.30 | -21.55 | -0.25 |
| 2 | -15.29 | -15.59 | -0.29 |
| 3 | -11.79 | -12.10 | -0.31 |
| 4 | -9.30 | -9.62 | -0.31 |
| 5 | -7.38 | -7.71 | -0.32 |
| 6 | -5.81 | -6.14 | -0.33 |
| 7 | -4.49 | -4.83 | -0.34 |
| 8 | -3.35 | -3.65 | -0.31 |
| 9 | -2.34 | -2.66 | -0.32 |
| 10 | -1.44 | -1.77 | -0.33 |
| 11 | -0.63 | -0.97 | -0.34 |
| 12 | 0.11 | -0.23 | -0.34 |
| 13 | 0.79 | 0.44 | -0.35 |
| 14 | 1.42 | 1.06 | -0.36 |
| 15 | 2.00 | 1.63 | -0.37 |

At code 0 the extracted VGA passes -57 dB from input to output through wiring coupling, against -92 dB on the schematic. The schematic column is `signoff sim signoff/phase_shifter.toml vga --schematic` on commit 8d57546, the extracted one the `vga` bench of its `signoff run`. In the block, with the VGAs extracted and everything else on its schematic (`make standin CELLS="vga"`, `doc/standin.md`, from the extractions of the `signoff run` on fd08605), the full-scale output with both branches on reads 0.1316 V against 0.1355 V, 0.25 dB lower, and the quadrant switch outputs 0.18 dB (I) and 0.19 dB (Q) lower; on 8d57546 the output lay 0.27 dB lower, and with the first layout 12 dB. One `ac` run of that block takes 0.451 s on one core against 0.170 s on the schematic, over the VGAs' 0.3 s share of the block's 0.5 s. On the same day the VGA before the tap bar (extractions of d38332e) gave 0.533 and 0.684 s in two invocations on two extractions, and on 8d57546 the run took 0.249 s against 0.070 s; the seconds scatter from day to day and between extractions, and the Newton iterations a run (29 now, 30 before the bar, section vga above) do not.

The input network is drawn by `draw(cell, sizes)` in `layout/vga_input.py`, for the VGA's generator to place. C1, R1, R2 and C2 stand side by side in that order, the C2/R2 side mirroring the C1/R1 side. Each top plate reaches its rhigh end through a TopMetal1 tab, a TopVia1 beside the plate and Metal5 over the ring, and R1 and R2 sit in a ptap ring between two dummy legs whose ends are tied to the ring. The returned group has its lower left corner at the origin and these pins:

| pin | layer | place |
|---|---|---|
| IN_P, IN_N | Metal5 | bottom plates of C1 and C2 |
| VP, VN | Metal4 | stubs that end on the bottom edge, beside the ring |
| VBV | Metal4 | stub that ends on the top edge, on the middle line |
| VSS | Metal1 | bottom side of the ring |

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | from the quadrant switch |
| GAIN0 to GAIN3 | input | weight bits, high adds the bit's units to the main tree |
| VBV | input | input bias from the bias cell |
| OUT_P, OUT_N | inout | into the summing load, shared with the other VGA |
| VDD, VSS | supply | |

### summing_load

Two rppd loads to VDD, each four legs of 597 ohm in parallel (149 ohm).

The eight legs stand in one row in the order ABBAABBA, with A for R1 and B for R2, and a dummy leg at each end whose two ends are tied to the ptap ring around the row. The upper ends join a Metal3 VDD track above the row, and the lower ends join the OUT_P and OUT_N Metal3 tracks below it. signoff drops the shorted dummies, so the schematic holds R1 and R2 alone.

| pin | direction | function |
|---|---|---|
| OUT_P, OUT_N | inout | block outputs |
| VDD | supply | top of the loads |
| VSS | supply | resistor body |

### bias

Mirrors from the 50 uA IBIAS reference. VBV comes from a replica of one side of a VGA unit at 75 uA, whose M9 stands in for the unit's switch so that the replica's input device sees the unit's drain voltage. VBG comes from a replica of one sixth of the DAMP pair on one twelfth of its tail at 125 uA. The DAMP tails take their gate from the IBIAS node.

| pin | direction | function |
|---|---|---|
| IBIAS | input | 50 uA sunk into the block |
| VBG | output | DAMP input bias |
| VBV | output | VGA input bias |
| VDD, VSS | supply | |

`layout/bias.py` draws the PMOS mirror (M4, M3 and M6, twenty 8 um by 1 um fingers) as one row in an n-tap ring, and below it three rows in p-tap rings: the NMOS mirror (M2, M1 and M8), the DAMP replica (M7) and the VGA unit replica (M5, then M9 with its gate on VDD). Every row ends in a dummy at both ends. M5's source reaches its ring on a Metal1 bar, because four single via cuts there (about 43 ohm) lifted VBV by about 4 mV and the unit's current by about 4 %. IBIAS, VBG and VBV are labelled where no current flows. The cell measures 45.68 by 29.26 um (1,336.6 um2) and holds 43 fingers, 8 of them dummies.

The `bias` bench (`benches/bias.sp`) sets one extracted VGA unit as it sits in the block, its inputs on VBV from the extracted bias cell and its outputs on the summing load, which 29 more units' currents load as well. It prints the unit's current over twice its replica's (`bias.unit_ratio`), which row bias_unit_current holds within 15 % at every corner and at -40, 25 and 125 C. The replica cannot be probed inside an extraction, so a second operating point pulls VBV to 0 V and reads the replica's current from its mirror. `tests/test_bias_bench.py` holds that figure equal to the replica device's own current on the schematic.

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| typical | 1.0132 | 1.0261 | 1.0616 |
| slow | 1.0035 | 1.0056 | 1.0113 |
| fast | 1.0674 | 1.1026 | 1.1581 |

The figures are from `signoff sim signoff/phase_shifter.toml bias` on commit d34da4e. Fast, 125 C misses by 0.008, as the schematic does (1.1588), and the row stands on the pending list. The replica's switch M9 drains into VBV (0.488 V there), while the unit's switch drains into the output (0.910 V), so the unit's 0.13 um input device sees about 0.25 V more drain voltage than the replica's. At the slow corner the two drains lie within 12 mV and the ratio is about 1.00. No resizing of this circuit closes the gap, because a drain reached through M9 cannot rise above VBV. A replica drained through an rppd from VDD, with an amplifier setting VBV from it, is the fix to study. It is not built, and its figures are not recorded here.

### phase_shifter

The block, drawn as a schematic. Its ports are those of `doc/phase_shifter.md`, with each bus written bit by bit (PPF0 to PPF2, TRIM_I0 to TRIM_I2, TRIM_Q0 to TRIM_Q2, GAIN_I0 to GAIN_I3, GAIN_Q0 to GAIN_Q3). On the schematic, with the I branch alone at full scale, PPF code 4, trims at code 4 and a 1 V open-circuit differential source of 100 ohm behind 8 pF per side at 5 GHz, and 100 fF on each output, the differential output is 0.105 V at the typical corner and 25 C, and 0.0707 V with every laid-out cell extracted (`make standin`, `doc/standin.md`, from the extractions of the `signoff run` on fd08605). After calibration the short-form constellation on the schematic is within 0.51 degrees and 0.13 dB RMS at 4, 5 and 6 GHz at every corner and temperature, the confirmed I/Q error is at most 0.0161, every ring down to 8 dB meets both RMS limits, and the output impedance changes by at most 2.6 % over the VGA codes at the nine corner and temperature points; at fast transistors, 1.32 V and 125 C with slow resistors and capacitors it fails the 5 % row. `doc/constellation.md` gives the figures and the runs that made them.

## Layout primitives

A generator script places primitives into a `Cell` and labels its ports:

```python
from kinvec import Cell
from kinvec.primitives import diffpair
from kinvec.sizes import from_netlist

sizes = from_netlist(netlist)
cell = Cell("diffpair")
pair = diffpair(cell, sizes["XM1"], sizes["XM2"], pattern="ABBA", dummies=1, nets=nets)
cell.port("OUT_P", pair.pin("OUT_P"))
cell.write(gds)
```

| module | content |
|---|---|
| `kinvec/tech.py` | layers, the few rule values the generators use (named as in the kit's rule deck), kit selection |
| `kinvec/cell.py` | a cell under construction, its subcells, ports and GDS output |
| `kinvec/devices.py` | nmos, pmos, rppd, rhigh and cmim from the SG13_dev PCells, with terminals found from their pin shapes (a cmim's from its drawn plates, since it has no pin shapes) |
| `kinvec/route.py` | wires, via stacks up to TopMetal1, straps and port labels |
| `kinvec/sizes.py` | MOS, resistor and MIM sizes from the xschem netlist, by instance name |
| `kinvec/primitives/row.py` | a row of MOS units with gate straps and a Metal3 track per net |
| `kinvec/primitives/guard_ring.py` | closed ptap or ntap ring around a device group, and a tap bar across a ring |
| `kinvec/primitives/diffpair.py` | common-centroid pair with end dummies inside a ring |
| `kinvec/primitives/unit_array.py` | copies of a unit cell on a grid from a common-centroid map, in a ring of dummy units, with Metal5 buses and Metal4 spines |
| `kinvec/primitives/resistor_quad.py` | rows of rppd or rhigh legs with tied dummy legs at both ends in a ptap ring, and the symmetric quad of two rows |
| `kinvec/primitives/mim_array.py` | cmim units on a grid from a common-centroid map, in a ring of dummy units tied to a ptap ring: `mim_array` with Metal3 row tracks, Metal4 column tracks and spines of Metal4, Metal5 and TopMetal1, and `mim_bank` with the outputs on the bottom plates and the inputs on TopMetal2 |
| `kinvec/checks/structure.py` | tap ring and dummy check from geometry |
| `kinvec/checks/latchup.py` | the kit's latch-up rule LU.b on every part of the N+ diffusion |
| `kinvec/checks/multiplicity.py` | refuses m= on instances of the project's own subcircuits, in schematics and decks |
| `kinvec/analysis/ppf.py` | image rejection, PPF centre search, I/Q ratio and the calibration choices |
| `kinvec/analysis/spice_data.py` | reader for ngspice `wrdata` output |
| `kinvec/analysis/wiring.py` | wiring resistance from a net's port label to the device terminals on it, and the wiring capacitance of a net, in an rc extraction |
| `kinvec/spice.py` | ngspice runs at the kit's corners for studies outside signoff |

Routing follows one plan in every row. Gate fingers are joined by a poly strap under the active area, sources and drains go up to Metal2 from their own stripes, drain nets get Metal3 tracks above the row and gate and source nets tracks below it. Nets between rows run on Metal4. A finger must be at least 0.3 um wide for the stripe vias to fit, and the unit count of a pattern must divide the device's fingers.

The generators run inside KLayout, which holds the kit's PCell library, so the Makefile calls them as `klayout -zz -r layout/CELL.py` with `KLAYOUT_PATH` set to the kit's klayout folder. Only `ihp-sg13g2` is drawn. A generator started with any other kit name (`KINVEC_KIT`) stops with an error.

## Structure check

`python -m kinvec.checks.structure FILE.gds ...` reads each layout and fails (exit 1) when:

- an NMOS finger does not lie in the hole of a closed ptap ring, or a PMOS finger in the hole of a closed ntap ring;
- a matched group (equal fingers of two or more devices in one row, no gap over 3 um) does not end in a dummy at both ends. A dummy has its gate and both diffusions on one net that reaches a tap of its own type (ptap for NMOS).

A tap ring counts only when it is closed and carries contacts. Fingers belong to one row when they are equal and their spans across the row overlap by half or more, for vertical and horizontal gates alike.

Resistor legs (rppd and rhigh) are read from the PolyRes body together with the poly beyond each of its ends, so a PolyRes shape without poly is no leg. Each end's net is taken from its poly and contacts, never from a marker. Legs of equal body size and orientation form rows and chains in the same way as fingers, and the check fails when:

- a chain holding two or more legs that are not dummies does not end in a dummy leg at both ends. A dummy leg has both ends on tap nets (ptap or ntap);
- an end of any leg reaches no tap, port label or other device (the leg floats);
- a PolyRes body has poly at one end only, or at more than two places.

The check also reads every unit array, that is instances of one cell in one parent cell whose centres fill at least three columns and three rows of one grid. Units may hold MOS fingers, resistor legs or MIM capacitors (cmim placed directly as the unit, or a drawn unit cell). A unit is active when a gate, a leg end or a MIM plate inside it lies on a net that leaves the unit (to another unit, another device or a port label) and is not a tap. Any other unit is a dummy. A dummy is tied off when every gate inside it lies on a tap of its own type and no diffusion reaches a net outside the unit other than a tap, and when both ends of each leg and both plates of each MIM lie on tap nets. The check fails when:

- an active unit has no unit at one of the eight places around it (four sides and four corners);
- a dummy unit is not tied off;
- units of one cell fill three columns and three rows but stand off one grid.

The planted cases in `tests/cases/array_*.patch` remove an edge dummy and a corner dummy from the `unit_array` cell and leave one dummy floating, `quad_dummy_removed.patch` and `quad_dummy_floating.patch` leave out one dummy leg of the `resistor_quad` cell and leave another untied, and `mim_bank_ring_unit_removed.patch` takes one ring unit out of the capacitor bank of the `ppf` cell and of the `mim_array` cell. Each must fail (`tests/test_planted.py`).

Nets run from diffusion and poly through every metal up to TopMetal2. The resistor body is cut out of the poly, so the two ends of a leg stay two nets. A TopVia1 or Vmim over the MIM joins TopMetal1 to the top plate only, and a TopVia1 away from the MIM joins Metal5 to TopMetal1, as in the kit's LVS; a TopVia2 joins TopMetal1 to TopMetal2. Port labels are read from the top cell on Metal1 to Metal5, TopMetal1 and TopMetal2. A passing layout prints its counts of fingers, rings, resistor legs, MIM units and unit arrays.

A missing or unreadable file, or a layout with no MOS finger, resistor leg or MIM, is an error (exit 2). The known weaknesses of the check are listed in `doc/misses.md`.

## Latch-up check

The kit's rule LU.b reads: the space from any portion of N+ Activ in the p-well to a pSD tie in the p-well is at most 20 um. The kit's DRC deck, which `signoff run` runs, passes a whole diffusion shape as soon as any part of it lies within reach of a tie, so a row of units whose diffusions merge into one shape passes when only its ends are tied. `python -m kinvec.checks.latchup FILE.gds ...` measures every part instead, and fails (exit 1) on each part of N+ Activ in the p-well that lies farther than the rule's distance from a tie. It prints the centre of each such part and its area. The distance comes from the kit's rule table (`LU_b`). The derivations are those of the kit's deck: the p-well is the layout's extent less NWell, the PWell block and the DigiSub edge, N+ Activ is Activ outside pSD and the nSD block, and a tie is pSD Activ in the p-well; a tie counts only where it holds a contact. The reach is drawn as a 256-sided polygon whose corners lie on its circle, rounded to the database grid, so the check errs by less than 0.002 um either way. `make check` runs it on every built layout.

A missing or unreadable file, a layout with other than one top cell or another database unit, another kit, or a rule table without the distance is an error (exit 2). A layout with no N+ Activ in the p-well passes and says so. `tests/test_latchup.py` holds the limit at 19.95 and 20.05 um, measures a part beyond reach against a hand calculation, and plants `tests/cases/vga_tap_bar_removed.patch`, which draws the VGA without its tap bar: the check then reports the two places at (25.590, 20.947) and (25.590, 37.342), 38.316 um2 each, and `make check` fails. The known weakness of the check is listed in `doc/misses.md`.

## Multiplicity check

An instance of one of the project's own subcircuits must never carry `m=`. Repeat the instance instead. The own symbols write only `@name @pinlist @symname`, so xschem leaves an `m=` out of the netlist without a word, and ngspice can drop it as well. `python -m kinvec.checks.multiplicity FILE.sch ...` reads each schematic and fails (exit 1) on any `m` attribute (`m=1` included) of an instance whose symbol is a `type=subcircuit` symbol in the schematic's own folder, or on an `m` in such a symbol's template. `m=` on a kit device is fine. A missing file, or one that is not an xschem file (no version record, an unclosed brace, an instance without its placement), is an error (exit 2).

A file ending in `.sp` is read as a SPICE deck instead. Every `X` line, with its continuation lines, that names a subcircuit with an own `type=subcircuit` symbol in `--symbols` (default `xschem/`) must carry no `m`. `make check-schematics` reads every schematic and every bench deck.

## Benches and studies

The benches that `signoff run` runs are ngspice decks in `benches/`. Each of the block's benches instantiates `phase_shifter`, drives IN_P and IN_N from a 100 ohm differential source at 0 V through 8 pF per side, loads each output with 100 fF, and steps its codes with `alter` in one single-threaded ngspice process. The `vga` bench runs the VGA alone in the same way, and the `ppf_cell` bench the PPF.

| bench | content | prints |
|---|---|---|
| `ppf` | I-only and Q-only output vectors of every PPF code from 1.5 to 20 GHz (405 log points), trims at code 4; `benches/ppf_post.py` finds each centre with `kinvec/analysis/ppf.py` | centre_low_ghz, centre_high_ghz, centre_step_ratio, and each code's centre |
| `supply` | the DC operating point of six states, each with both trims at 0 and at 7 | idd_ma for every state; the row judges each |
| `constellation` | a bench command, `benches/constellation.py`: 30 calibration runs and the 64 short-form states at `freq_ghz` (5 GHz unless set), in three ngspice processes; Python picks the setting with the smallest predicted I/Q error between them with `kinvec/analysis/constellation.py` | rms_phase_error_deg, rms_amplitude_error_db, amplitude_range_db, the balance code and chosen codes, the predicted and confirmed I/Q error, difference and phase, and each ring's RMS errors |
| `impedance` | the differential output impedance at 5 GHz of 18 VGA codes with the input terminated and no next-stage load; `benches/impedance_post.py` | zout_change_pct and each code's magnitude |
| `vga` | the extracted VGA on its extracted summing load, driven from 100 ohm at 0.9 V: the gain and the differential output impedance of each of the 16 codes at 5 GHz, with KLU; VBV comes from the bench's own copy of the bias cell's VGA branch, because the bias cell has no layout yet; `benches/vga_post.py` with `kinvec/analysis/vga.py` | gain_step_min and gain_step_max (each step in ideal steps, the ideal step being (\|G(15)\| - \|G(0)\|) / 15), zout_change_pct and each code's gain in dB |
| `ppf_cell` | the PPF alone, driven as in the block and loaded by both DAMP input networks with their bias, drawn in the deck device for device because damp and bias have no layout yet (trim legs at code 4, the Q DAMP's half-step leg on, 150 fF per DAMP output for the next stage); I and Q differential outputs of every PPF code from 1.5 to 20 GHz (405 log points), with KLU, which gives the default solver's centres to 1e-4 (`tests/test_ppf_cell.py`) and takes 12 s against 110 s per invocation on the extracted PPF; `benches/ppf_cell_post.py` | centre_low_ghz, centre_high_ghz, centre_step_ratio, centre_ratio (code 7 over code 0), each code's centre, the I/Q phase error at each code's centre and iq_phase_error_max_deg, the largest in magnitude |
| `wiring_vga`, `wiring_ppf`, `wiring_vga_unit`, `wiring_summing_load` | a bench command, `benches/wiring.py CELL`, once for each laid-out signal cell: it reads the capacitors of the cell's extraction (`$SIGNOFF_NETLIST`) with `capacitance_split` in `kinvec/analysis/wiring.py` and simulates nothing | for each signal net its wiring capacitance (`NET_ff`), its capacitance to VDD and VSS (`NET_supply_ff`), its coupling to each other signal net (`NET_to_OTHER_ff`) and the rest (`NET_other_ff`); each P/N pair's difference over their mean (`P_N_balance_pct`) and the largest (`balance_pct`); the largest net of each group (`out_ff`, `in_ff`, `gate_ff`, `outputs_ff`); for the PPF the largest difference among the four outputs in capacitance to the supplies (`supply_spread_ff`) and in coupling to IN_P and to IN_N (`coupling_in_p_spread_ff`, `coupling_in_n_spread_ff`), and the largest of these (`balance_ff`); the MOS fingers (`mos_fingers`, ng times m of each MOS instance) and the wiring resistors (`wiring_resistors`, the R elements) of the extraction |

The wiring bench knows each cell's signal nets and P/N pairs. Everything else, the control bits, bias nets and unnamed inner nets, is counted under the rest, and so is a capacitor between two pieces of one net. A net's total is the sum of every capacitor with a terminal on a piece of it (NET or NET__*), as `net_capacitance` reads it.

| cell | signal nets | groups |
|---|---|---|
| `vga` | IN_P, IN_N, VP, VN, OUT_P, OUT_N | in, gate, out |
| `ppf` | IN_P, IN_N, I_P, I_N, Q_P, Q_N | inputs, outputs |
| `vga_unit` | IN_P, IN_N, OUT_P, OUT_N | in, out |
| `summing_load` | OUT_P, OUT_N | out |

You can also run it on any extraction: `python3 benches/wiring.py vga build/signoff/phase_shifter/netlists/vga.spice`. signoff runs a bench only for the rows that read it, so `signoff run` skips `wiring_vga_unit` and `wiring_summing_load`, which have no row yet. `signoff sim signoff/phase_shifter.toml wiring_summing_load` runs one of them on its extraction.

Six make targets run studies outside CI. The first three use the schematic netlist and the runner `kinvec/spice.py` and write reports that say they are generated, `make ppf-caps` and `make vga-cost` print their figures, and `make standin` does both:

| target | runs | report |
|---|---|---|
| `make ppf-study` | the PPF outputs in both connections and the DAMP trims at the nine corner and temperature points | `doc/ppf_study_tables.md` |
| `make characterise` | the `ppf`, `supply` and unit-current benches at the MOS corners sf and fs | `doc/characterise.md` |
| `make constellation` | all 1024 states, the impedance of all 256 VGA codes and the VGA unit's output admittance (`benches/unit_admittance.sp`) at the nine corner and temperature points | `doc/constellation_tables.md`, `doc/constellation.png` |
| `make ppf-caps` | `signoff extract` of the PPF, then the extracted capacitance of every branch node (`benches/ppf_caps.py`) | printed: each node in the four branches and their spread |
| `make vga-cost` | `signoff extract` of the VGA, its load and the unit, then one `op` and one `ac` point at full scale with each solver, and once without the wiring capacitors (`benches/vga_cost.py`, typical, 25 C) | printed: the times, the gains and the wiring capacitance of the VGA's outputs and inputs |
| `make standin CELLS="vga ppf"` | the block's schematic netlist with each named cell replaced by its extraction from the last `signoff run` (every laid-out cell of the signal path and the bias cell, `ppf vga summing_load quadrant_switch bias`, without CELLS), beside the schematic, at typical, 25 C and 5 GHz with KLU and one thread (`benches/standin.py`, `benches/standin.sp`) | printed and put into `doc/standin.md`, one section for each cell list: the amplitude at each stage for I only, Q only and both, one calibrated constellation point and the time of one `ac` run |

The stand-in takes each extraction from `build/signoff/phase_shifter/netlists`, checks that its ports stand in the order of the schematic's subcircuit, and refuses a cell whose layout has changed since that sign-off run (the run's `report.json` holds a hash of every layout it read). The amplitudes are differential at 5 GHz for a 1 V open-circuit source of 100 ohm behind 8 pF per side, at PPF code 4, both trims at code 4, both signs positive and each branch that is on at gain 15. The nodes are the block input, the PPF outputs (I_P, I_N and Q_P, Q_N), the DAMP gates (GP, GN in each DAMP), the DAMP outputs, the quadrant switch outputs and the block output. The constellation point runs the constellation bench's own calibration and short form. The time of one `ac` run, which solves its own operating point, is the least of three runs of the same state in one process. The architecture's target for the block with every laid-out cell extracted is 0.5 s. `tests/test_standin.py` holds the PPF output of the block on its schematic within 1 % of a second simulation of the PPF alone on both DAMPs, with 150 fF on each DAMP output in place of the quadrant switch and the VGA (`tests/cases/standin_ppf_alone.sp`, 0.5 % apart at typical, 25 C).

## Documents

| file | content |
|---|---|
| `doc/phase_shifter.md` | the block, its ports, the rules for integrators, calibration and benches |
| `doc/design_review.rst` | every finding of the plan's design review with its severity, fix and covering test or run |
| `doc/ppf_study.md` | the PPF study: the choice of connection, its figures and the commands that made them |
| `doc/ppf_study_tables.md` | generated by `make ppf-study` |
| `doc/characterise.md` | generated by `make characterise` |
| `doc/constellation.md` | the constellation and output impedance benches, their figures and the commands that made them |
| `doc/constellation_tables.md`, `doc/constellation.png` | generated by `make constellation` |
| `doc/standin.md` | generated by `make standin` |
| `doc/misses.md` | known weaknesses of the project's own checks |

## Sign-off status

The sign-off configuration is `signoff/phase_shifter.toml`. It includes the specification's limits, `signoff/phase_shifter.limits.toml`, which is a copy of the locked file and is never edited. Every specification row whose bench or layout does not exist yet, and every cell, fault and view not built yet, stands in `signoff/pending`, so the verdict is `SIGNOFF OPEN` until the block is finished.

The configuration adds the project's own rows for the extracted VGA on its summing load, at every corner and at -40, 25 and 125 C:

| row | figure | limit |
|---|---|---|
| vga_zout_change | vga.zout_change_pct | at most 5 % |
| vga_gain_step_min | vga.gain_step_min | at least 0.5 |
| vga_gain_step_max | vga.gain_step_max | at most 1.5 |

A step at or below zero would break the gain's monotonic rise, and the least step must stay at or above 0.5. The fault dummy_drive_high (`tests/faults/dummy_drive_high.patch`) ties the dummy-tree switch gates of units x1 to x15 to VDD in the schematic and in the layout generator, and two entries of it must fail the block's zout_change row on the schematic and the VGA's vga_zout_change row on the extraction. In `signoff run` the first reads 38.4 to 49.3 % under the fault at the nine points, against at most 2.6 % clean, and the second 1.87 to 6.23 %, against at most 0.88 % clean, so it is caught at fast, 125 C alone (`doc/misses.md`).

Three more rows judge the PPF alone on its extraction, through the `ppf_cell` bench, at every corner and at -40, 25 and 125 C:

| row | figure | limit |
|---|---|---|
| ppf_centre_low_cell | ppf_cell.centre_low_ghz | at most 4.5 GHz |
| ppf_centre_high_cell | ppf_cell.centre_high_ghz | at least 5.5 GHz |
| ppf_step_ratio_cell | ppf_cell.centre_step_ratio | at most 1.15 (design review R12) |

The DAMP inputs load I_P and Q_P alike, so they leave V_Q / V_I = j w R C and the centres do not move with them. The Q DAMP's half-step leg makes the two loads differ a little, and the centres with the DAMP inputs lie within 0.23 % of those without them at the nine points. `tests/test_ppf_cell.py` compares the code 0 centre at typical, 25 C with 1 / (2 pi R1 C1), where R1 and C1 come from the ppf netlist and the kit's rppd and cap_cmim models, with and without the DAMP inputs. The test reads the schematic netlist until the configuration gives the ppf a layout, and the output of `signoff extract` from then on.

On the extracted PPF (`signoff run` on commit ea79201) ppf_centre_low_cell reads at most 4.156 GHz (fast, -40 C), ppf_centre_high_cell at least 5.624 GHz (slow, 125 C) and ppf_step_ratio_cell at most 1.149 (typical, -40 C), and all three are met at the nine points. The all-on to all-off ratio is 2.003 to 2.026 there, as design review R23 asks. The PPF alone lies about 3.5 % below the block output, where the Q DAMP's half-step offset lifts the centres, and the block's rows read 4.427 and 6.040 GHz on the schematic (`doc/ppf_study.md`). At typical, 25 C the extraction lowers the eight centres by 2.6 % (code 0) to 4.1 % (code 7) against the schematic (3.495 to 7.154 GHz against 3.403 to 6.864 GHz).

The fault r1_half (`tests/faults/r1_half.patch`) draws both halves of R1 to R4 2 um wide in place of 1 um, which halves their resistance. One entry must fail the block's ppf_centre_low row on the schematic and the other the PPF's own ppf_centre_low_cell row on the extraction. The build lays the PPF out again with the halved R1 and signoff extracts it. Under the fault the first reads 5.91 to 8.79 GHz at the nine points and the second 5.53 to 8.17 GHz, against at most 4.43 and 4.16 GHz clean (`signoff run` on commit ea79201).

The RF layout budgets of the architecture (section "Layout for RF") stand as own rows on the extracted VGA and PPF. The wiring rows read the `wiring_vga` and `wiring_ppf` benches. These say `no_corners`, because an extraction is the same at every corner, so signoff judges their rows once. The gain and quadrature rows run at every corner and at -40, 25 and 125 C.

| row | figure | limit |
|---|---|---|
| vga_area | vga.area_um2 | at most 8,000 um2 |
| vga_gain_full_scale | vga.gain_code15_db | at least 0.0902 dB, the lowest schematic figure over the nine points (1.5902 dB at typical, 125 C) less 1.5 dB; the schematic's lowest point is 0.9846 dB since the unit's devices became single fingers, and the floor stays |
| vga_wiring_out | wiring_vga.out_ff, the larger of OUT_P and OUT_N | at most 40 fF |
| vga_wiring_in | wiring_vga.in_ff, the larger of IN_P and IN_N | at most 15 fF |
| vga_wiring_gate | wiring_vga.gate_ff, the larger of VP and VN | at most 25 fF |
| vga_wiring_balance | wiring_vga.balance_pct, the largest P/N difference over the pair's mean | at most 3 % |
| vga_size_fingers | wiring_vga.mos_fingers, the MOS fingers of the extraction, dummies included | at most 400 |
| vga_size_resistors | wiring_vga.wiring_resistors, the R elements of the rc extraction | at most 4,000 |
| ppf_area | ppf.area_um2 | at most 12,000 um2 |
| ppf_wiring | wiring_ppf.outputs_ff, the largest of I_P, I_N, Q_P and Q_N | at most 25 fF |
| ppf_wiring_balance | wiring_ppf.balance_ff, the largest difference among the four outputs in capacitance to the supplies and in coupling to IN_P and to IN_N | at most 0.5 fF |
| ppf_size_fingers | wiring_ppf.mos_fingers, the MOS fingers of the extraction, dummies included | at most 150 |
| ppf_quadrature_cell | ppf_cell.iq_phase_error_max_deg, the largest I/Q phase error in magnitude at any code's centre | at most 0.5 degrees |

The first layouts predated these budgets, and every row but vga_wiring_in missed (`signoff run` on b191ba2). The VGA was laid out again within its budgets (section `vga` above), and every `vga_*` row passes at every point (`signoff run` on 8d57546). The PPF was laid out again too (section `ppf` above). ppf_area (11,827 um2), ppf_wiring (22.64 fF at most), ppf_size_fingers (126) and ppf_quadrature_cell (0.456 degrees at fast, -40 C) pass at every point (`signoff run` on ea79201). ppf_wiring_balance (1.41 fF, the Q outputs' coupling to their own input) misses and stands on the pending list with its reason, which `doc/ppf_study.md` gives in full. The first layout carried 84.2 to 91.8 fF on its outputs and left -3.2 to -4.7 degrees of I/Q phase error at typical, 25 C.

The quadrant switch and the bias cell have rows of their own on their extractions. The wiring rows read the `wiring_quadrant_switch` bench, once, and the others run at every corner and at -40, 25 and 125 C.

| row | figure | limit | `signoff run` on 02b7e14 |
|---|---|---|---|
| quadrant_area | quadrant_switch.area_um2 | at most 3,000 um2 | 227.5 um2 |
| quadrant_wiring | wiring_quadrant_switch.signal_ff, the largest of IN_P, IN_N, OUT_P and OUT_N | at most 10 fF | 9.02 fF (OUT_P) |
| quadrant_wiring_balance | wiring_quadrant_switch.balance_pct, the larger P/N difference over the pair's mean | at most 2 % | 1.22 % (IN) |
| quadrant_size_fingers | wiring_quadrant_switch.mos_fingers | at most 40 | 20 |
| quadrant_state_phase | quadrant_switch.phase_error_deg | at most 0.5 degrees | 0.0204 degrees |
| quadrant_state_gain | quadrant_switch.gain_difference_db | at most 0.05 dB | 0.00080 dB |
| bias_unit_current | bias.unit_ratio | 0.85 to 1.15 | 1.0035 to 1.1581, pending at fast, 125 C |

The fault quadrant_gates_swapped (`tests/faults/quadrant_gates_swapped.patch`) swaps the SIGN and SIGN_N wires of the I branch's switch in the block schematic, which mirrors the constellation about the Q axis. A second entry, quadrant_pair_swapped (`tests/faults/quadrant_pair_swapped.patch`), exchanges the gates of M1 and M4 in the switch, so that both outputs follow one input in either state and neither branch passes a differential signal. Both must fail the block's rms_phase_error row on the schematic until the block is laid out whole, and the constellation bench must print failing figures rather than stop. Under the faults the row reads 86.6 to 93.0 degrees and 85.7 to 103.1 degrees at the nine points, against at most 2.5 (`signoff run` on commit 02b7e14).
