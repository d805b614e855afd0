VGA cost of one operating point and one AC point, extracted
* The circuit of the vga bench at code 15. The solver line is set by benches/vga_cost.py.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VCM cm 0 0.9
VDP sp cm dc 0 ac 0.5
VDN cm sn dc 0 ac 0.5
RSP sp inp 50
RSN sn inn 50
VHIGH high 0 {vdd}

Xbias ibias vbg vbv vdd 0 bias
Xdut inp inn high high high high vbv outp outn vdd 0 vga
Xload outp outn vdd 0 summing_load

.control
set num_threads=1
SOLVER
rusage time
op
rusage time
ac lin 1 5e9 5e9
rusage time
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let g_mag = mag(gain)
echo "gain_mag = $&g_mag"
.endc
.end
