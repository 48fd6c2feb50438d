* vref_ratio: each tap of the VREF ladder against its ratio of VDD, with mismatch
VSUP vdd 0 {vdd}
VEN en 0 {vdd}
VSEL0 sel0 0 {vdd}
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
XREF en 0 0 sel0 sel1 sel2 sel3 sel0 sel1 sel2 sel3 vref vbias vdd 0 vref_gen

.control
set num_threads=1

* One tap at a time, since a run keeps its mismatch draw across the operating points. The
* errors are kept in variables because every op opens a new plot.
op
let on = v(vdd)
set on = "$&on"
let value = abs(v(vref) - v(vdd)*1/12)*1e3
set e0 = "$&value"
alter vsel0 dc = 0
alter vsel1 dc = $on
op
let value = abs(v(vref) - v(vdd)*2/12)*1e3
set e1 = "$&value"
alter vsel1 dc = 0
alter vsel2 dc = $on
op
let value = abs(v(vref) - v(vdd)*3/12)*1e3
set e2 = "$&value"
alter vsel2 dc = 0
alter vsel3 dc = $on
op
let value = abs(v(vref) - v(vdd)*5/12)*1e3
set e3 = "$&value"

let e0_mv = $e0
let e1_mv = $e1
let e2_mv = $e2
let e3_mv = $e3
let ratio_err_mv = e0_mv
if e1_mv gt ratio_err_mv
  let ratio_err_mv = e1_mv
end
if e2_mv gt ratio_err_mv
  let ratio_err_mv = e2_mv
end
if e3_mv gt ratio_err_mv
  let ratio_err_mv = e3_mv
end
print e0_mv e1_mv e2_mv e3_mv ratio_err_mv
.endc
.end
