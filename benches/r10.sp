* r10: twenty back-to-back reads of one pattern, 100 kOhm columns beside 10 kOhm ones
.param refsel=3 wake=0 awake=1 dv_mv=60 flips=0 first_extra=0 nreads=20 r_hi=100k drive=0
.param ripple_mv=0 ripple_hz=400e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../build/sa_seq_awake.ic
.include awake_array.ic
.include ../cells/sa_macro.sp
.tran 10p {t_stop} {t_read1 - 6n} 100p

.control
set num_threads=1
save vddn xmac.iso xmac.xarray.bls0 xmac.xarray.bls2 xmac.vref ready tawake dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7
run
.include awake_check.inc
* BLS against VREF 20 ps before each isolation opening
let vh = v(vddn)[0]/2
let gap0 = v(xmac.xarray.bls0) - v(xmac.vref)
let gap2 = v(xmac.xarray.bls2) - v(xmac.vref)
let k = 1
let worst0 = 1
let worst2 = 1
repeat 20
  meas tran t_open when v(xmac.iso)=$&vh fall=$&k
  let when = t_open - 20p
  meas tran b0 find gap0 at=$&when
  meas tran b2 find gap2 at=$&when
  let d0 = b0*1e3
  let d2 = b2*1e3
  print k d0 d2
  if abs(b0) lt worst0
    let worst0 = abs(b0)
  end
  if abs(b2) lt worst2
    let worst2 = abs(b2)
  end
  let k = k + 1
end
let bls_signal_10k_mv = worst0*1e3
let bls_signal_100k_mv = worst2*1e3
print bls_signal_10k_mv bls_signal_100k_mv
.endc
.end
