* ----------------------------------------------------------------------------
* start.spice   Operating point started from a solution at larger gmin
* ----------------------------------------------------------------------------
* Included after the circuit and before the bench's own .control block, so
* its block runs first. ngspice starts every junction diode at its critical
* voltage, and at 0 C gmin stepping from there can lose the operating point
* at the configuration's gmin of 1e-18, although the circuit has one. The
* nodes that carry the well-junction estimates (OUTP, OUTN and VCM) are
* therefore held at a first solution, found at gmin 1e-16, while Newton's
* iteration starts. Reset restores the configuration's options for the bench
* and clears every save, so the bench's saves must follow it. A transient
* with uic starts each nodeset node at its nodeset, so a bench that starts
* from zero sets them back to 0 V first.

* The defaults serve the first solution alone.
.param start_outp = 0.45  start_outn = 0.45  start_vcm = 0.45
.nodeset v(outp)={start_outp}  v(outn)={start_outn}  v(xdut.vcm)={start_vcm}

.control
set num_threads=1
option gmin=1e-16
op

* A first solution that gmin and source stepping missed is the end of
* ngspice's 10 us transient fallback, with both outputs still near 0 V. It
* would seed a false operating point, so the run stops instead.
let start_outp_v = v(outp)
let start_outn_v = v(outn)
let start_vcm_v = v(xdut.vcm)
let start_low = 0.1
let start_high = v(vdd) - 0.1
if start_outp_v < start_low or start_outn_v < start_low or start_outp_v > start_high or start_outn_v > start_high
  echo "Error: the first solution puts the outputs at $&start_outp_v and $&start_outn_v V"
end
alterparam start_outp = $&start_outp_v
alterparam start_outn = $&start_outn_v
alterparam start_vcm = $&start_vcm_v
reset
.endc
