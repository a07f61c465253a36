* trefa model pseudores: resistance and noise of the pseudo-resistors
.include "@HEADER@"
.include "@NETLIST@"

* ============================================================================
* Supply, bias and select pins
* ============================================================================
vdd    vdd    0       {vdd}
vs_pr  vdd    vdd_pr  0
iref   vdd    iref    20n
xbias  iref   ibp     ibpc   vcm  irep  vdd  0  trefa_bias
vhs0   hs0    0       {@HS0@*vdd}
vhs1   hs1    0       {@HS1@*vdd}
rhs0   hs0    hsel0   10k
rhs1   hs1    hsel1   10k
vst    st     0       0
rset   st     settle  10k

* ============================================================================
* Pseudo-resistors, both ends held at the output levels
* ============================================================================
* vpp and vpn sense the current into GP and GN. hprobe turns their difference
* into a voltage, because .noise reports voltages only.
xpr    gp     gn      outp   outn  vcm  irep  hsel0  hsel1  settle  vdd_pr  0  trefa_pseudores
vgp    gpx    0       dc @V_OUTN@  ac 0
vpp    gpx    gp      0
vgn    gnx    0       dc @V_OUTP@  ac 0
vpn    gnx    gn      0
voutp  outp   0       dc @V_OUTP@
voutn  outn   0       dc @V_OUTN@
hprobe probe  0       poly(2)  vpp  vpn  0  @PROBE_OHM@  -@PROBE_OHM@

.control
set num_threads=1
op

* ============================================================================
* Admittance from GP to OUTN and from GN to OUTP
* ============================================================================
alter vgp acmag = 1
ac lin 1 @F_PR_LOW@ @F_PR_LOW@
let t_outn_gp_low_re = real(i(voutn))
print t_outn_gp_low_re
ac lin 1 @F_PR_CAP@ @F_PR_CAP@
let t_outn_gp_cap_im = imag(i(voutn))
let t_gp_gp_cap_im   = imag(i(vgp))
print t_outn_gp_cap_im t_gp_gp_cap_im

alter vgp acmag = 0
alter vgn acmag = 1
ac lin 1 @F_PR_LOW@ @F_PR_LOW@
let t_outp_gn_low_re = real(i(voutp))
print t_outp_gn_low_re
ac lin 1 @F_PR_CAP@ @F_PR_CAP@
let t_outp_gn_cap_im = imag(i(voutp))
let t_gn_gn_cap_im   = imag(i(vgn))
print t_outp_gn_cap_im t_gn_gn_cap_im

* ============================================================================
* Noise current into GP less that into GN
* ============================================================================
noise v(probe) vgp dec @NOISE_POINTS@ @F_NOISE_LOW@ @F_NOISE_HIGH@
setplot previous
wrdata pr_noise_@CODE@.txt onoise_spectrum

* ============================================================================
* Supply current, transient from the operating point
* ============================================================================
tran @T_STEP@ @T_STOP@
meas tran idd_pr avg vs_pr#branch from=@T_FROM@ to=@T_STOP@
print idd_pr
.endc

.end
