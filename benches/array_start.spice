* ----------------------------------------------------------------------------
* array_start.spice   Array operating point started at larger gmin
* ----------------------------------------------------------------------------
* Included after the circuit and before the bench's own .control block, so
* its block runs first. With SETTLE low the array's operating point at gmin
* 1e-18 fails gmin and source stepping at slow_cold, and the transient
* fallback runs past 30 minutes. A first solution at gmin 1e-16 gives every
* channel's outputs as nodesets, and reset restores the configuration's
* options for the bench. Reset also clears every save, so the bench's saves
* must follow it. The first solution takes the benches' relative tolerance
* of 1e-3, because at 1e-4 it missed a tt sample, as did gmin 1e-12.

* The defaults serve the first solution alone.
.param start_p0=0.45 start_n0=0.45 start_p1=0.45 start_n1=0.45 start_p2=0.45 start_n2=0.45
.param start_p3=0.45 start_n3=0.45 start_p4=0.45 start_n4=0.45 start_p5=0.45 start_n5=0.45
.param start_p6=0.45 start_n6=0.45 start_p7=0.45 start_n7=0.45 start_p8=0.45 start_n8=0.45
.param start_p9=0.45 start_n9=0.45
.nodeset v(xarr.outp0)={start_p0} v(xarr.outn0)={start_n0} v(xarr.outp1)={start_p1} v(xarr.outn1)={start_n1}
.nodeset v(xarr.outp2)={start_p2} v(xarr.outn2)={start_n2} v(xarr.outp3)={start_p3} v(xarr.outn3)={start_n3}
.nodeset v(xarr.outp4)={start_p4} v(xarr.outn4)={start_n4} v(xarr.outp5)={start_p5} v(xarr.outn5)={start_n5}
.nodeset v(xarr.outp6)={start_p6} v(xarr.outn6)={start_n6} v(xarr.outp7)={start_p7} v(xarr.outn7)={start_n7}
.nodeset v(xarr.outp8)={start_p8} v(xarr.outn8)={start_n8} v(xarr.outp9)={start_p9} v(xarr.outn9)={start_n9}

.control
set num_threads=1
option gmin=1e-16 reltol=1e-3
op
let start_p = v(xarr.outp0)
alterparam start_p0 = $&start_p
let start_n = v(xarr.outn0)
alterparam start_n0 = $&start_n
let start_p = v(xarr.outp1)
alterparam start_p1 = $&start_p
let start_n = v(xarr.outn1)
alterparam start_n1 = $&start_n
let start_p = v(xarr.outp2)
alterparam start_p2 = $&start_p
let start_n = v(xarr.outn2)
alterparam start_n2 = $&start_n
let start_p = v(xarr.outp3)
alterparam start_p3 = $&start_p
let start_n = v(xarr.outn3)
alterparam start_n3 = $&start_n
let start_p = v(xarr.outp4)
alterparam start_p4 = $&start_p
let start_n = v(xarr.outn4)
alterparam start_n4 = $&start_n
let start_p = v(xarr.outp5)
alterparam start_p5 = $&start_p
let start_n = v(xarr.outn5)
alterparam start_n5 = $&start_n
let start_p = v(xarr.outp6)
alterparam start_p6 = $&start_p
let start_n = v(xarr.outn6)
alterparam start_n6 = $&start_n
let start_p = v(xarr.outp7)
alterparam start_p7 = $&start_p
let start_n = v(xarr.outn7)
alterparam start_n7 = $&start_n
let start_p = v(xarr.outp8)
alterparam start_p8 = $&start_p
let start_n = v(xarr.outn8)
alterparam start_n8 = $&start_n
let start_p = v(xarr.outp9)
alterparam start_p9 = $&start_p
let start_n = v(xarr.outn9)
alterparam start_n9 = $&start_n
reset
.endc
