* read: the whole macro reads a written pattern eight times, flipping it after each read
.param refsel=0 wake=0 awake=1 dv_mv=60 flips=1 first_extra=0 nreads=8 r_hi=100k drive=1
.param ripple_mv=0 ripple_hz=400e6 ripple_delay=0 ripple_phase=0
.param t_rd=1n t_pd_rise=1
.include macro_rig.inc
.include ../build/sa_seq_awake.ic
.include awake_array.ic
.include ../cells/sa_macro.sp
.include read_run.inc
.end
