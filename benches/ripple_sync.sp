* ripple_sync: reads with 100 mVpp on VDD at 400 MHz, locked to CLK with its minimum at SAE
.param refsel=3 wake=0 awake=1 dv_mv=60 flips=1 first_extra=0 nreads=4 r_hi=100k drive=1
.param ripple_mv=100 ripple_hz=400e6 ripple_delay=0
.param t_sae={t_read1 + 6.75n}
.param ripple_phase={270 - 360*(t_sae/tclk - floor(t_sae/tclk))}
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../build/sa_seq_awake.ic
.include awake_array.ic
.include ../cells/sa_macro.sp
.include read_run.inc
.end
