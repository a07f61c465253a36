* trefa cmstep: common-mode step response, a cross-check of the loop bench
.include "leaves.spice"
.include "fixture.spice"
.include "start.spice"

* ============================================================================
* Sources
* ============================================================================
* Run 1 steps 3 nA into both outputs; run 2 steps 0.5 nA into VCMFB, where a
* second-order loop reads 23% overshoot at 45 degrees.
vdd    vdd   0     {vdd}
vhs0   hs0   0     0
vhs1   hs1   0     0
vst    st    0     0
vsp    sp    0     0
vsn    sn    0     0
istp   0     outp        pulse(0 3n 200u 1u 1u 10)
istn   0     outn        pulse(0 3n 200u 1u 1u 10)
istc   0     xdut.vcmfb  pulse(0 0 200u 1u 1u 10)

.control
set num_threads=1
save outp outn

foreach run 1 2
  if $run = 2
    alter @istp[pulse] = [ 0 0 200u 1u 1u 10 ]
    alter @istn[pulse] = [ 0 0 200u 1u 1u 10 ]
    alter @istc[pulse] = [ 0 0.5n 200u 1u 1u 10 ]
  end
  tran 0.2u 1.2m 0 0.2u
  let vocm = (v(outp) + v(outn))/2
  meas tran before avg vocm from=150u to=199u
  meas tran after avg vocm from=1.1m to=1.2m
  if after gt before
    meas tran extreme max vocm from=200u to=1.2m
  else
    meas tran extreme min vocm from=200u to=1.2m
  end
  let overshoot_pct = 100*(extreme - after)/(after - before)
  echo "overshoot_pct_run$run = $&overshoot_pct"
end
.endc

.end
