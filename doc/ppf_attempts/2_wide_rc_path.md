# PPF centre_high, attempt 2: wide RC path

Commit c92a32e. R1's quad moved next to the capacitor array. R1's ends run on 1.4 um tracks and columns with 3 x 3 via arrays, each leg end takes two rows of Via1 cuts, the tracks of the tuning legs' middle nodes are 2 um apart, and the Q branches, whose R1 ends on VSS, return to ground on a 1.4 um column of their own. The wiring from the ports to R1 fell to 4.4 and 8.0 ohm; the capacitor array was still reached through about 20 and 12 ohm.

`signoff run signoff/phase_shifter.toml` (extracted):

| point | centre_low | centre_high | step ratio |
|---|---|---|---|
| slow, 125 C | 2.654 GHz | 5.059 GHz | 1.134 |
| typical, 25 C | 3.233 GHz | 6.190 GHz | 1.136 |
| fast, -40 C | 3.967 GHz | 7.582 GHz | 1.136 |

Centre_high is met at the typical and fast corners and missed at all three slow points (5.059 to 5.205 GHz).
