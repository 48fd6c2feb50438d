* An awake start must have taken: READY high and every DOUT low half a nanosecond before RD is
* sampled. A sequencer or latch node that the initial conditions missed ends the run here.
let t_awake = v(tawake)[0]
let vdd_now = v(vddn)[0]
meas tran ready_awake find v(ready) at=$&t_awake
let awake_misses = ready_awake lt 0.9*vdd_now
foreach column 0 1 2 3 4 5 6 7
  meas tran dout_awake find v(dout$column) at=$&t_awake
  let awake_misses = awake_misses + (dout_awake gt 0.1*vdd_now)
end
if awake_misses > 0
  echo "awake start failed: READY or DOUT not at its level before the first read"
  quit 1
end
