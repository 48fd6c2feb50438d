* Read-bench run: the read figures, and the charge the last read takes from VREF
.tran 10p {t_stop} {t_read1 - 6n} 50p

* The reads start one period ahead of t_read1, on the edge after READY or RD, so the data begin
* 3.5 ns before the first read for VREF's idle level.
VLAST tlast 0 {t_read1 + (nreads - 1)*4*tclk - tclk}

.control
set num_threads=1
.include read_save.inc
save tlast ready tawake
run
.include awake_check.inc

* net charge from the ladder into the array over the last read, through the 1 Ohm strap
let from = v(tlast)[0]
let to = from + 10n
let i_array = v(xmac.vref_d) - v(xmac.vref)
meas tran q_read integ i_array from=$&from to=$&to
let q_read_fc = q_read*1e15
print q_read_fc

.include read_vectors.inc
.endc
