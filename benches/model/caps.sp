* trefa model caps: input and feedback capacitance of each side
.include "@HEADER@"
.include "@NETLIST@"

* ============================================================================
* Capacitor banks, every plate held
* ============================================================================
* The GP, GN and output plates sit at the OTA bench's output levels, as in
* the channel.
vinp   inp   0  dc 0         ac 0
vinn   inn   0  dc 0         ac 0
vgp    gp    0  dc @V_OUTN@  ac 0
vgn    gn    0  dc @V_OUTP@  ac 0
voutp  outp  0  dc @V_OUTP@  ac 0
voutn  outn  0  dc @V_OUTN@  ac 0
xcaps  inp   inn  gp  gn  outp  outn  trefa_caps

.control
set num_threads=1
op

* ============================================================================
* Current into the held plate, one driven plate at a time
* ============================================================================
alter vinp acmag = 1
ac lin 1 @F_CAPS@ @F_CAPS@
let t_gp_inp_im = imag(i(vgp))
print t_gp_inp_im

alter vinp acmag = 0
alter vinn acmag = 1
ac lin 1 @F_CAPS@ @F_CAPS@
let t_gn_inn_im = imag(i(vgn))
print t_gn_inn_im

alter vinn acmag = 0
alter voutn acmag = 1
ac lin 1 @F_CAPS@ @F_CAPS@
let t_gp_outn_im = imag(i(vgp))
print t_gp_outn_im

alter voutn acmag = 0
alter voutp acmag = 1
ac lin 1 @F_CAPS@ @F_CAPS@
let t_gn_outp_im = imag(i(vgn))
print t_gn_outp_im
.endc

.end
