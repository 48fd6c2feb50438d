* ripple_37mhz: ten reads with 100 mVpp on VDD at 37 MHz
.param refsel=3 wake=0 awake=1 dv_mv=60 flips=1 first_extra=0 nreads=10 r_hi=100k drive=1
.param ripple_mv=100 ripple_hz=37e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../build/sa_seq_awake.ic
.include awake_array.ic
.include ../cells/sa_macro.sp
.include read_run.inc
.end
