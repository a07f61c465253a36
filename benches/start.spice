* ----------------------------------------------------------------------------
* start.spice   Operating point started from a solution at larger gmin
* ----------------------------------------------------------------------------
* Included after the circuit and before the bench's own .control block, so
* its block runs first. At ff, 1.32 V, 0 C gmin stepping alone loses the
* operating point at the configuration's gmin of 1e-18, although the circuit
* has one there. A first solution at gmin 1e-15 gives both outputs as
* nodesets, and reset restores the configuration's options for the bench.
* Reset also clears every save, so the bench's saves must follow it. A
* transient with uic starts each nodeset node at its nodeset, so a bench that
* starts from zero sets both back to 0 V first.

* The defaults serve the first solution alone, which 0.3 and 0.66 V led to
* the same point.
.param start_outp = 0.45  start_outn = 0.45
.nodeset v(outp)={start_outp}  v(outn)={start_outn}

.control
set num_threads=1
option gmin=1e-15
op
let start_outp_v = v(outp)
let start_outn_v = v(outn)
alterparam start_outp = $&start_outp_v
alterparam start_outn = $&start_outn_v
reset
.endc
