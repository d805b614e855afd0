# Phase shifter

The phase shifter splits a differential RF input into I and Q with a tunable RC polyphase filter, amplifies each branch, selects its sign, weights it with a 4-bit VGA and sums both currents into a resistive load. Ten bits (SIGN_I, SIGN_Q, GAIN_I, GAIN_Q) select one of 1024 states. PPF and TRIM bits are calibration settings. The cells built so far are listed in the README. The block itself is not laid out yet, and its rows stand on the pending list.

## Ports

| pin | direction | function |
|---|---|---|
| IN_P, IN_N | input | RF input, must be AC-coupled (see below) |
| OUT_P, OUT_N | output | RF output, summed into the internal load |
| VDD, VSS | supply | 1.2 V nominal |
| IBIAS | input | 50 uA reference current sunk into the block |
| PPF[2:0] | input | PPF centre tuning, binary weighted |
| TRIM_I[2:0], TRIM_Q[2:0] | input | DAMP gain trims |
| SIGN_I, SIGN_Q | input | quadrant bits |
| GAIN_I[3:0], GAIN_Q[3:0] | input | VGA weights |

## Rules for integrators

The RF inputs must sit at 0 V common mode. The PPF has no series capacitor of its own and holds its inputs at VSS only through rhigh resistors, which cannot pull a driven input down. A driver at 0.6 V common mode turns the tuning devices on the driven inputs nearly off at the slow corner while those on the other inputs stay on, so I and Q leave quadrature by about 17 degrees, and no trim corrects phase. Couple each input through a capacitor of at least 8 pF, whose reactance at 4 GHz (5 ohm) is a tenth of the 50 ohm source on each side. The benches drive the inputs through that capacitor.

Calibrate at the operating frequency. In the constant-phase connection the I/Q magnitude ratio follows f/fc, so settings found at 5 GHz leave -1.9 dB at 4 GHz and +1.6 dB at 6 GHz, which alone breaks both RMS limits. The constellation bench calibrates at each of 4, 5 and 6 GHz and holds each to the same RMS limits.

## Characterisation over mismatch

The I/Q imbalance rows use the full-scale codes only, where every unit of a VGA adds up, so an error between bits is not seen there. `make characterise` also runs the 64 constellation states on each of the 30 calibrated mismatch samples and lists every sample that misses 2.5 degrees or 0.4 dB RMS.
