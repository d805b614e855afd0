VGA bench circuit at full scale with both solvers
* The circuit of the vga bench at code 15, solved first with the default solver, then with
* the bench's own solver options, which the test writes over the marker line below.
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

* default solver
ac lin 1 5e9 5e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let g_re = real(gain)
let g_im = imag(gain)
echo "default_re = $&g_re"
echo "default_im = $&g_im"
destroy all

* the bench's options
OPTIONS
ac lin 1 5e9 5e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let g_re = real(gain)
let g_im = imag(gain)
echo "bench_re = $&g_re"
echo "bench_im = $&g_im"
.endc
.end
