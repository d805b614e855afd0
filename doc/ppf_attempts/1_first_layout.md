# PPF centre_high, attempt 1: first layout

Commit f470e67. R1's quad sat at the far end of each branch from the capacitor array, and every net ran on 0.3 um Metal3 tracks and Metal4 columns with single via cuts. `python -m kinvec.analysis.wiring` on the rc extraction gave 55 to 70 ohm from the port labels to each R1 leg and each capacitor unit, and with the wiring capacitors left out the outputs were 8 degrees from quadrature at 3 GHz.

`signoff sim signoff/phase_shifter.toml ppf_cell` (extracted):

| point | centre_low | centre_high | step ratio |
|---|---|---|---|
| slow, 125 C | 2.178 GHz | 4.218 GHz | 1.143 |
| typical, 25 C | 2.604 GHz | 5.065 GHz | 1.145 |
| fast, -40 C | 3.132 GHz | 6.095 GHz | 1.146 |

Shorting every wiring resistor of the extraction brought typical, 25 C back to 3.38 and 6.69 GHz, so the wiring resistance caused the shift.
