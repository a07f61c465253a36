* trefa model OTA held: admittances of the OTA at its operating point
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
* OTA and CMFB, every port held at its operating point
* ============================================================================
* The levels come from the operating-point deck, so the OTA carries the same
* currents as in the channel and no hold source carries DC.
xota   gp    gn    outp  outn  vcmfb  ibp   vdd  0  trefa_ota
xcmfb  outp  outn  vcm   vcmfb ibpc   vdd   0    trefa_cmfb
vgp    gp    0     dc @V_GP@    ac 0
vgn    gn    0     dc @V_GN@    ac 0
voutp  outp  0     dc @V_OUTP@  ac 0
voutn  outn  0     dc @V_OUTN@  ac 0
cadcp  outp  0     1p
cadcn  outn  0     1p

.control
set num_threads=1

* With every terminal held, the femtoamp tolerance left ngspice's operating
* point unsolved at slow_cold for some held levels, and its transient
* fallback gave a wrong bias. The picoamp tolerance solves it, and only the
* small-signal admittances are taken from this deck.
option abstol=1e-12
op
let i_gp_dc   = i(vgp)
let i_gn_dc   = i(vgn)
let i_outp_dc = i(voutp)
let i_outn_dc = i(voutn)
print i_gp_dc i_gn_dc i_outp_dc i_outn_dc

* ============================================================================
* Current out of each port into its hold source, one port driven at a time
* ============================================================================
* GP driven
alter vgp acmag = 1
ac lin 1 @F_OTA@ @F_OTA@
let t_gp_gp_re       = real(i(vgp))
let t_gp_gp_im       = imag(i(vgp))
let t_gn_gp_re       = real(i(vgn))
let t_gn_gp_im       = imag(i(vgn))
let t_outp_gp_re     = real(i(voutp))
let t_outp_gp_im     = imag(i(voutp))
let t_outn_gp_re     = real(i(voutn))
let t_outn_gp_im     = imag(i(voutn))
print t_gp_gp_re t_gp_gp_im t_gn_gp_re t_gn_gp_im
print t_outp_gp_re t_outp_gp_im t_outn_gp_re t_outn_gp_im

* GN driven
alter vgp acmag = 0
alter vgn acmag = 1
ac lin 1 @F_OTA@ @F_OTA@
let t_gp_gn_re       = real(i(vgp))
let t_gp_gn_im       = imag(i(vgp))
let t_gn_gn_re       = real(i(vgn))
let t_gn_gn_im       = imag(i(vgn))
let t_outp_gn_re     = real(i(voutp))
let t_outp_gn_im     = imag(i(voutp))
let t_outn_gn_re     = real(i(voutn))
let t_outn_gn_im     = imag(i(voutn))
print t_gp_gn_re t_gp_gn_im t_gn_gn_re t_gn_gn_im
print t_outp_gn_re t_outp_gn_im t_outn_gn_re t_outn_gn_im

* OUTP driven
alter vgn acmag = 0
alter voutp acmag = 1
ac lin 1 @F_OTA@ @F_OTA@
let t_gp_outp_re     = real(i(vgp))
let t_gp_outp_im     = imag(i(vgp))
let t_gn_outp_re     = real(i(vgn))
let t_gn_outp_im     = imag(i(vgn))
let t_outp_outp_re   = real(i(voutp))
let t_outp_outp_im   = imag(i(voutp))
let t_outn_outp_re   = real(i(voutn))
let t_outn_outp_im   = imag(i(voutn))
print t_gp_outp_re t_gp_outp_im t_gn_outp_re t_gn_outp_im
print t_outp_outp_re t_outp_outp_im t_outn_outp_re t_outn_outp_im

* OUTN driven
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 @F_OTA@ @F_OTA@
let t_gp_outn_re     = real(i(vgp))
let t_gp_outn_im     = imag(i(vgp))
let t_gn_outn_re     = real(i(vgn))
let t_gn_outn_im     = imag(i(vgn))
let t_outp_outn_re   = real(i(voutp))
let t_outp_outn_im   = imag(i(voutp))
let t_outn_outn_re   = real(i(voutn))
let t_outn_outn_im   = imag(i(voutn))
print t_gp_outn_re t_gp_outn_im t_gn_outn_re t_gn_outn_im
print t_outp_outn_re t_outp_outn_im t_outn_outn_re t_outn_outn_im
.endc

.end
