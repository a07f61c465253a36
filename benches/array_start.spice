* ----------------------------------------------------------------------------
* array_start.spice   Array operating point seeded at every node
* ----------------------------------------------------------------------------
* Included after the circuit and before the bench's own .control block, so
* its block runs first. With SETTLE low the array's operating point at gmin
* 1e-18 needs gmin stepping from every start that seeds only chosen nets,
* and in some mismatch samples the stepping fails and the transient fallback
* runs past 30 minutes: with the twenty outputs seeded, or each channel's
* outputs, VCM, OTA inputs, feedback and bias nets, a tt sample was lost
* either way. The nodes that hold it back include the controller's gate
* stacks between two off devices, set by leakage alone, and the channels'
* inner nets. Seeded at every node from a first solution, the same sample
* solved without stepping.
*
* The start therefore solves once at gmin 1e-16 from 0.45 V on the outputs,
* writes every node voltage (wrnodev) and the expanded circuit (listing r)
* into the run folder, joins the two with each .ic line made a .nodeset, and
* loads that circuit in place of the bench's. The expanded circuit holds
* each device's mismatch draw as a number, so the loaded circuit is the
* same sample, and it carries the configuration's .option line (gmin 1e-18),
* but not its .temp, which the start reads from a probe and sets again. The
* bench's saves must follow the start. The first solution takes the
* benches' relative tolerance of 1e-3, because at 1e-4 it missed a tt
* sample, as did gmin 1e-12. It keeps the Sparse solver: with KLU it took
* 3 minutes at slow_cold instead of about 10, but missed a tt sample that
* Sparse solves. The first circuit's CPU time is printed before the load,
* since the count starts again with the loaded circuit.

.nodeset v(xarr.outp0)=0.45 v(xarr.outn0)=0.45 v(xarr.outp1)=0.45 v(xarr.outn1)=0.45
.nodeset v(xarr.outp2)=0.45 v(xarr.outn2)=0.45 v(xarr.outp3)=0.45 v(xarr.outn3)=0.45
.nodeset v(xarr.outp4)=0.45 v(xarr.outn4)=0.45 v(xarr.outp5)=0.45 v(xarr.outn5)=0.45
.nodeset v(xarr.outp6)=0.45 v(xarr.outn6)=0.45 v(xarr.outp7)=0.45 v(xarr.outn7)=0.45
.nodeset v(xarr.outp8)=0.45 v(xarr.outn8)=0.45 v(xarr.outp9)=0.45 v(xarr.outn9)=0.45

* Temperature probe, in volts per degree Celsius
bstart_temp  start_temp  0  v=temper

.control
set num_threads=1
option gmin=1e-16 reltol=1e-3
op

* A first solution that gmin and source stepping missed is the end of
* ngspice's transient fallback, with the outputs near a rail. It would seed
* a false operating point, so the start prints an error, which voids the
* run.
foreach start_ch 0 1 2 3 4 5 6 7 8 9
  let start_p = v(xarr.outp{$start_ch})
  let start_n = v(xarr.outn{$start_ch})
  if start_p < 0.1 or start_n < 0.1 or start_p > v(vdd) - 0.1 or start_n > v(vdd) - 0.1
    echo "Error: the first solution puts the outputs of channel $start_ch at $&start_p and $&start_n V"
  end
end

rusage time
let start_t = v(start_temp)
set start_temp_c = $&start_t
wrnodev start_nodes.ic
listing r > start_deck.sp
* One sed pass over the expanded circuit and the node voltages: drop the
* first solution's nodesets and the closing .end, make each .ic a .nodeset.
shell sed -n -e /^.nodeset/d -e /^.end/d -e s/^.ic/.nodeset/ -e wstart_seeded.sp start_deck.sp start_nodes.ic
shell rm -f start_deck.sp
source start_seeded.sp
shell rm -f start_seeded.sp
option temp=$start_temp_c
.endc
