* pd: after one read PD rises with CLK running, then CLK stops; supply current in each state
.param refsel=1 wake=0 awake=1 dv_mv=60 flips=1 first_extra=0 nreads=1 r_hi=100k drive=1
.param ripple_mv=0 ripple_hz=400e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n
.param t_pd_rise={t_read2 + 1n}
.param t_run_from={t_pd_rise + 20n}
.param t_run_to={t_run_from + 8*tclk}
.param t_clk_stop={t_run_to + 1.25n}
.param t_stop_from={t_clk_stop + 10n}
.param t_stop_to={t_stop_from + 8*tclk}
.include macro_rig.inc
.include ../build/sa_seq_awake.ic
.include awake_array.ic
.include ../cells/sa_macro.sp
* A 200 ps step limit let the trapezoidal method stop on 'timestep too small' at fs_cold
.tran 10p {t_stop_to + 0.1n} 0 50p

* bench switch that holds the CLK pin low once the clock is stopped
VCLKSTOP clkstop 0 pwl(0 0 {t_clk_stop} 0 {t_clk_stop+50p} 1)
.model swstop sw vt=0.5 vh=0.1 ron=1 roff=1e12
SCLKSTOP clk 0 clkstop 0 swstop

* window edges, for the measures
VWIN1 win1 0 {t_run_from}
VWIN2 win2 0 {t_run_to}
VWIN3 win3 0 {t_stop_from}
VWIN4 win4 0 {t_stop_to}

.control
set num_threads=1
save vddn win1 win2 win3 win4 vsup#branch vdd xmac.vdd_seq xmac.vref xmac.vbias ready tawake
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
run
.include awake_check.inc
let t1 = v(win1)[0]
let t2 = v(win2)[0]
let t3 = v(win3)[0]
let t4 = v(win4)[0]
meas tran i_run avg vsup#branch from=$&t1 to=$&t2
meas tran i_stop avg vsup#branch from=$&t3 to=$&t4
let iseq = (v(vdd) - v(xmac.vdd_seq))/0.5
meas tran i_seq_run avg iseq from=$&t1 to=$&t2
meas tran vref_max max v(xmac.vref) from=$&t1 to=$&t4
meas tran vref_min min v(xmac.vref) from=$&t1 to=$&t4
meas tran vbias_max max v(xmac.vbias) from=$&t1 to=$&t4
let i_pd_ua = -i_run*1e6
let i_pd_stop_ua = -i_stop*1e6
let i_pd_clk_delta_ua = i_pd_ua - i_pd_stop_ua
let i_seq_pd_ua = i_seq_run*1e6
let vref_mv = max(abs(vref_max), abs(vref_min))*1e3
let vbias_mv = abs(vbias_max)*1e3
let vh = v(vddn)[0]/2
let dout_high = 0
meas tran d0 find v(dout0) at=$&t4
meas tran d1 find v(dout1) at=$&t4
meas tran d2 find v(dout2) at=$&t4
meas tran d3 find v(dout3) at=$&t4
meas tran d4 find v(dout4) at=$&t4
meas tran d5 find v(dout5) at=$&t4
meas tran d6 find v(dout6) at=$&t4
meas tran d7 find v(dout7) at=$&t4
let dout_high = (d0 gt vh) + (d1 gt vh) + (d2 gt vh) + (d3 gt vh) + (d4 gt vh) + (d5 gt vh) + (d6 gt vh) + (d7 gt vh)
print i_pd_ua i_pd_stop_ua i_pd_clk_delta_ua i_seq_pd_ua vref_mv vbias_mv dout_high
.endc
.end
