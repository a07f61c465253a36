* trefa model channel: differential gain of the transistors at 20 Hz
.include "@FIXTURE@"
.include "@HEADER@"
.include "@NETLIST@"

* ============================================================================
* Sources, HPSEL 00
* ============================================================================
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vsp    sp    0     dc 0  ac 0.5
vsn    sn    0     dc 0  ac -0.5

.control
set num_threads=1
op
ac lin 1 @F_GAIN@ @F_GAIN@
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
print gain_re gain_im
.endc

.end
