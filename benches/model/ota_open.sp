* trefa model OTA open loop: gain and input-referred noise
.include "@HEADER@"
.include "@NETLIST@"

* ============================================================================
* Supply and bias
* ============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  20n
virep  irep  0     0.6
xbias  iref  ibp   ibpc  vcm  irep  vdd  0  trefa_bias

* ============================================================================
* OTA and CMFB, inputs held, outputs loaded
* ============================================================================
* vd keeps the input difference of the operating-point deck, so the open
* loop sits where the closed one did.
xota   gp    gn    outp  outn  vcmfb  ibp   vdd  0  trefa_ota
xcmfb  outp  outn  vcm   vcmfb ibpc   vdd   0    trefa_cmfb
vgn    gn    0     dc @V_GN@
vd     gp    gn    dc @V_IN_DIFF@  ac 1
cadcp  outp  0     1p
cadcn  outn  0     1p

.control
set num_threads=1
op
let v_outp = v(outp)
let v_outn = v(outn)
print v_outp v_outn

* ============================================================================
* Differential gain, flat part and slope
* ============================================================================
ac lin 1 @F_A0@ @F_A0@
let a_low_re = real(v(outp) - v(outn))
let a_low_im = imag(v(outp) - v(outn))
print a_low_re a_low_im

ac lin 1 @F_SLOPE@ @F_SLOPE@
let a_high_re = real(v(outp) - v(outn))
let a_high_im = imag(v(outp) - v(outn))
print a_high_re a_high_im

* ============================================================================
* Input-referred noise density
* ============================================================================
noise v(outp, outn) vd dec @NOISE_POINTS@ @F_NOISE_LOW@ @F_NOISE_HIGH@
setplot previous
wrdata ota_noise.txt inoise_spectrum
.endc

.end
