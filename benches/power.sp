* power: back-to-back reads of 10 kOhm cells at the 0.2 V tap, data toggling every read
.param refsel=1 wake=0 awake=1 dv_mv=60 flips=1 first_extra=0 nreads=4 r_hi=10k drive=1
.param ripple_mv=0 ripple_hz=400e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../build/sa_seq_awake.ic
.include awake_array.ic
.include ../cells/sa_macro.sp
* A 100 ps step limit let the trapezoidal method stop on 'timestep too small' at tt
.tran 10p {t_stop} {t_read1 - 6n} 50p

VWIN1 win1 0 {t_read1}
VWIN2 win2 0 {t_read5}

.control
set num_threads=1
save vddn win1 win2 vsup#branch vsup vdd xmac.vdd_seq ready tawake dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7
run
.include awake_check.inc
let t1 = v(win1)[0]
let t2 = v(win2)[0]
let psup = -v(vsup)*vsup#branch
let pseq = v(xmac.vdd_seq)*(v(vdd) - v(xmac.vdd_seq))/0.5
meas tran p_avg avg psup from=$&t1 to=$&t2
meas tran pseq_avg avg pseq from=$&t1 to=$&t2
meas tran iseq_avg avg pseq from=$&t1 to=$&t2
let p_mw = p_avg*1e3
let p_seq_mw = pseq_avg*1e3
let i_seq_ua = pseq_avg/v(vddn)[0]*1e6
print p_mw p_seq_mw i_seq_ua
.endc
.end
