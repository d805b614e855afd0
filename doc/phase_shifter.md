# Phase shifter

The phase shifter splits a differential RF input into I and Q with a tunable RC polyphase filter (PPF), amplifies each branch in a differential amplifier (DAMP), selects its sign in a quadrant switch, weights it with a 4-bit VGA and sums both currents into a resistive load. Ten bits (SIGN_I, SIGN_Q, GAIN_I, GAIN_Q) select one of 1024 states. PPF and TRIM bits are calibration settings. Every cell of the signal path is drawn as a schematic, and the README describes each. The PPF, the VGA and the summing load are laid out and extracted. The block itself is not laid out yet, and its rows stand on the pending list.

## Ports

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | RF input, must be AC-coupled (see below) |
| OUT_P, OUT_N | output | RF output, summed into the internal load |
| VDD, VSS | supply | 1.2 V nominal |
| IBIAS | input | 50 uA reference current sunk into the block |
| PPF[2:0] | input | PPF centre tuning, binary weighted; a higher code raises the centre |
| TRIM_I[2:0], TRIM_Q[2:0] | input | DAMP gain trims; a higher code lowers the gain |
| SIGN_I, SIGN_Q | input | quadrant bits, low is positive |
| GAIN_I[3:0], GAIN_Q[3:0] | input | VGA weights |

The schematic writes each bus bit by bit, PPF0 to PPF2 and so on, with bit 0 the least significant.

## Rules for integrators

The RF inputs must sit at 0 V common mode. The PPF has no series capacitor of its own and holds its inputs at VSS only through rhigh resistors, which cannot pull a driven input down. A driver at 0.6 V common mode turns the tuning devices on the driven inputs nearly off at the slow corner while those on the other inputs stay on, so I and Q leave quadrature by about 17 degrees, and no trim corrects phase. Couple each input through a capacitor of at least 8 pF, whose reactance at 4 GHz (5 ohm) is a tenth of the 50 ohm source on each side. The benches drive the inputs through that capacitor.

Calibrate at the operating frequency. In the constant-phase connection the I/Q magnitude ratio follows f/fc, so settings found at 5 GHz leave -1.9 dB at 4 GHz and +1.6 dB at 6 GHz, which alone breaks both RMS limits. Settings found at one frequency must not be reused at another.

## Tuning and trims

The PPF is driven in the constant-phase connection, so its outputs stay in quadrature over frequency and the tuning code moves only the I/Q magnitude ratio. The DAMP trims then equalise the two magnitudes.

The code spacing of the PPF must follow the resistor corner, not the transistor corner. Bare binary-weighted triode devices are up to three times stronger at the fast corner, which stretches the first code step to 30 to 60 % and leaves too much for the trims. Each tuning device therefore has a series rppd leg resistor that dominates its conductance. Adjacent centres must be at most 15 % apart at every corner and temperature, and the PPF bench prints the largest ratio between them (at most 1.141 on the schematic). While a leg is off, a shunt NMOS grounds the node between its resistor and its switch, because the off switch would otherwise couple a capacitance across R1 and turn the I/Q phase by up to 4 degrees. `doc/ppf_study.md` gives the figures.

The trims must not turn the branch phase. Each DAMP output drives fifteen VGA input gates, about 150 fF per side, so its load pole sits near the band, and a trim that changes only the load conductance turns the branch by about 6.6 p degrees per dB, where p = wC/G at the load. Either a capacitance is switched with each trim leg in proportion to its conductance, so that the load time constant stays fixed, or p is kept at 0.3 or below at 6 GHz. In the DAMP the switched capacitance is the channel of each leg's PMOS switch, which comes and goes with the leg, and the legs return to VDD through a capacitor, so they carry no DC and a trim leaves the output common mode alone. A trim step turns the branch by at most 0.42 degrees at 4 GHz and 0.21 degrees at 5 GHz over the corners. Calibration sees that rotation in its complex trim runs and weighs it against the magnitude each step buys, but it cannot remove it.

TRIM_Q's range is centred half a step away from TRIM_I's. With equal steps of about 0.5 dB the I/Q difference could otherwise move only in whole steps, and the offset halves the residual without another bit. The Q DAMP has a half-weight leg switched on for this, so with both trims at code 4 the Q branch is about 0.25 dB below the I branch. The PPF centre, which is measured at those trims, therefore reads about 3 % higher at the block output than at the filter.

## Calibration

Calibration runs at the operating frequency with only the I branch on (a = 15, b = 0) and with only the Q branch on (a = 0, b = 15), and no sign is ever changed by it:

1. Run the eight PPF codes with both trims at code 4, and take the balance code, whose I/Q magnitude difference is nearest 0 dB (the lower code on a tie).
2. At the balance code, sweep TRIM_I with the I branch on and TRIM_Q with the Q branch on. Trim code 4 is the PPF run already made there, so 14 runs are new.
3. Predict the I-only and Q-only vectors of every (code, TRIM_I, TRIM_Q) as V_I = V_I(code) T_I(TRIM_I) / T_I(4) and V_Q = V_Q(code) T_Q(TRIM_Q) / T_Q(4), and pick the smallest I/Q error abs(V_Q / (j V_I) - 1).
4. Treat candidates within 0.003 of the smallest as a tie, which costs at most about 0.06 degrees and 0.01 dB RMS. A tie goes to the smallest summed distance of the trims from code 4, then to the balance code, then to the lower TRIM_I, the lower PPF code and the lower TRIM_Q.
5. Run the states at the chosen setting. The two full-scale axis states among them confirm the choice.

That is 30 calibration runs and 64 states, 94 in all. A zero or non-finite vector among the calibration runs is an error that names the run.

The I/Q error weighs gain and phase imbalance alike: 0.1 dB and 0.66 degrees each give 0.0115. A choice by magnitude alone would chase thousandths of a dB with trims far from code 4 and leave their rotation as quadrature error. The design target is a confirmed I/Q error of 0.0175 or less (1 degree or 0.15 dB alone) at every corner and temperature at 4, 5 and 6 GHz, and the constellation bench prints the predicted and confirmed I/Q error, I/Q difference and I/Q phase error.

## Benches

The constellation bench reads the operating frequency from the parameter `freq_ghz`, which a bench command gets as `SIGNOFF_FREQ_GHZ`, and uses 5 GHz when it is not set. It calibrates at that frequency. The rows rms_phase_error and rms_amplitude_error run it at 5 GHz, and the band-edge rows rms_phase_error_band_edges and rms_amplitude_error_band_edges at 4 and 6 GHz, each under the same RMS limits. signoff runs every `at` combination as its own invocation, so no run is shared between frequencies. The band-edge rows are measured on the schematic together with the 5 GHz rows, and all of them pass there.

The `ppf` bench sweeps the I-only (a = 15, b = 0) and Q-only (a = 0, b = 15) outputs of every PPF code from 1.5 to 20 GHz with both trims at code 4, and `benches/ppf_post.py` finds each code's centre as the peak of the image rejection. The `supply` bench takes the DC operating point of six states, each with both trims at 0 and at 7, and the row judges every one. That is the average current with no RF applied. The current under a large input is left to the compression bench.

The constellation bench calibrates as above and then runs the 64 short-form states, and the `impedance` bench measures the differential output impedance at 5 GHz over 18 VGA codes with the input terminated. `doc/constellation.md` describes both and gives their figures.

Every bench steps its codes inside one ngspice process with `alter`, because the setup of an extracted netlist costs several seconds per process. The constellation bench needs three processes per invocation, one each for the PPF runs, the trim runs and the states, because the PPF code and then the trims are chosen in Python between them. On the extracted block that will add two setups, about 8 s, to each of its 27 invocations. A short-form point is `ac` alone, since `ac` solves its own operating point again after an `op`. On the extracted VGA with its summing load, one `ac` point takes 12 to 22 s with ngspice's default solver and 1.5 to 7.1 s with KLU, which gives the same gain (`make vga-cost`), so the `vga` bench runs with KLU.

## Characterisation

`make characterise` runs the `ppf` and `supply` benches, and a check of each VGA unit's current against its bias replica, at the MOS corners sf and fs, and writes `doc/characterise.md` with every miss.

The I/Q imbalance rows use the full-scale codes only, where every unit of a VGA adds up, so an error between bits is not seen there. Once the mismatch bench exists, `make characterise` will also run the 64 constellation states on each of the 30 calibrated mismatch samples and list every sample that misses 2.5 degrees or 0.4 dB RMS.
