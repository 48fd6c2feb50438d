* wake: PD falls, READY rises after the wake count, and the first read follows
.param refsel=3 wake=0 awake=0 dv_mv=60 flips=1 first_extra=0 nreads=1 r_hi=100k drive=1
.param ripple_mv=0 ripple_hz=400e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../cells/sa_macro.sp
* A 100 ps step limit let the trapezoidal method stop on 'timestep too small' at tt
.tran 10p {t_stop} 0 50p

* Replica ladder, always on and unloaded, for VREF's settled value at the same supply. The
* selected tap of the real ladder carries the charging current, so it shows only a few per
* cent of VREF's error.
VREPEN repen 0 {vdd}
VREPSEL0 repsel0 0 {vdd*(refsel==0)}
VREPSEL1 repsel1 0 {vdd*(refsel==1)}
VREPSEL2 repsel2 0 {vdd*(refsel==2)}
VREPSEL3 repsel3 0 {vdd*(refsel==3)}
XREPLICA repen 0 0 repsel0 repsel1 repsel2 repsel3 repsel0 repsel1 repsel2 repsel3
+ vref_settled vbias_replica vdd 0 vref_gen

.control
set num_threads=1
.include read_save.inc
save pd ready vref_settled
run

let vh = v(vddn)[0]/2
meas tran t_ready when v(ready)=$&vh rise=1
meas tran vfar_ready find v(xmac.vref) at=$&t_ready
meas tran settled_ready find v(vref_settled) at=$&t_ready
let vref_err_at_ready_mv = abs(vfar_ready - settled_ready)*1e3
let t_ready_ns = (t_ready - 4.025n)*1e9
print t_ready_ns vref_err_at_ready_mv

.include read_vectors.inc
.endc
.end
