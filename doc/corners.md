# Corner crossings

The five sign-off corners tie supply, temperature and the passives to the process. Slow silicon
is run cold at the low supply, fast silicon hot at the high supply, and the kit's resistors and
MIM capacitors follow the transistors. The specification lets each of these vary on its own, so
before the corners count as closed we run the shortest bench of each block once more where the
ranges cross. These runs are kept out of CI, since a corner added to the sign-off configuration
would rerun every whole-macro bench there as well.

| Crossing | Process | VDD (V) | Temperature (C) | rppd | cap_cmim | HBT |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -40 | wcs | wcs | wcs |
| ff_hot_low | ff | 1.08 | 105 | bcs | bcs | bcs |
| tt_rwcs_cbcs | tt | 1.20 | 27 | wcs | bcs | typical |
| tt_rbcs_cwcs | tt | 1.20 | 27 | bcs | wcs | typical |

The crossings are declared in corners/crossings.toml, which includes the sign-off configuration
and adds these four corners, so the benches, cells and rows are the ones that CI runs. Note
that the passives only reach a block through its own kit devices. Of the blocks run here only
sa_column has any (the two cap_cmim of C_SA), so the two typical crossings differ only in C_SA
(10% either way) and the rppd corner changes nothing. The ladders of vref_gen are where the
resistor corner matters.

## Run

Every figure below comes from one run on 2026-12-24, on the schematic netlists:

```
signoff sim -j 2 --out build/signoff/crossings corners/crossings.toml column switch phase_gap \
    --corner ss_cold_high,ff_hot_low,tt_rwcs_cbcs,tt_rbcs_cwcs
```

This is the command that `make crossings` runs. It took 147 CPU-s (75 s on two cores). The blocks
sa_column, bl_switch, out_latch and phase_drv were as in commit 68539fe. The column bench runs at
REFSEL 0 and 3, as its rows ask, and the switch bench at REFSEL 3 with the bitline at 0.61 V.

The following benches were not run at the crossings: vref_settle and vref_ratio (vref_gen), the
offset bench, and the whole-macro benches (read, ripple_sync, ripple_37mhz, wake, pd, power).

## Column bench

The column bench reads a 1 and a 0 at 60 mV on two columns (sa_column, bl_switch and out_latch),
then finds each column's offset by bisection. No mismatch is drawn, so the offset is the systematic
part only, at the bisection's resolution of 0.78 mV.

| Figure | REFSEL | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|---|
| Input-device current 100 ps after SAE (uA) | 0 | at least 5 | 18.5 | 14.6 | 15.0 | 15.8 | met |
| | 3 | at least 5 | 15.2 | 14.5 | 16.0 | 14.9 | met |
| Read errors (bits) | 0 | at most 0 | 0 | 0 | 0 | 0 | met |
| | 3 | at most 0 | 0 | 0 | 0 | 0 | met |
| Sense time of the 1-read (ns) | 0 | at most 1.5 | 0.149 | 0.249 | 0.204 | 0.184 | met |
| | 3 | at most 1.5 | 0.114 | 0.199 | 0.164 | 0.144 | met |
| Sense time of the 0-read (ns) | 0 | at most 1.5 | 0.219 | 0.334 | 0.289 | 0.249 | met |
| | 3 | at most 1.5 | 0.159 | 0.254 | 0.214 | 0.194 | met |
| Input-device current at the end of C1 (uA) | 0 | | 1.63 | 2.03 | 1.48 | 2.02 | reported |
| | 3 | | 1.73 | 2.13 | 1.56 | 2.14 | reported |
| Systematic offset, both columns (mV) | 0 | | -1.95 | -1.17 | -1.17 | -1.17 | reported |
| | 3 | | -1.17 | -1.17 | -0.39 | -1.17 | reported |

The first two rows are the sign-off rows column_sae_current and column_reads, which signoff judged
met. The sense-time limit is the specification's for a 60 mV read. OUT - OUTB at the end of C1 stayed
below 0.001 mV in every run, so the equaliser holds at both ends of the supply. The smallest current
after SAE, 14.5 uA at ff_hot_low, is well above the 9.6 uA that CI finds at ss_cold.

## Switch bench

The switch bench measures each gate of bl_switch at the top of its range and the BLS error against
a 0.61 V bitline at the end of C2.

| Figure | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|
| BLS error at the end of C2 (mV) | at most 5 | 0.129 | 0.112 | 0.135 | 0.137 | not judged (below) |
| Isolation gate (kOhm) | | 8.86 | 6.72 | 8.10 | 8.10 | reported |
| BLS gate from VREF (kOhm) | | 7.93 | 9.98 | 9.52 | 9.52 | reported |
| RFS gate from VREF (kOhm) | | 7.78 | 7.37 | 8.30 | 8.30 | reported |
| Gate from VBIAS (kOhm) | | 1.94 | 4.06 | 2.77 | 2.77 | reported |
| Load on the bitline in C2B (fF) | | 11.5 | 15.6 | 15.6 | 15.8 | reported |

The switch works at every crossing, with errors about fourteen times below CI's worst (1.94 mV at
ss_cold). The row switch_bls_error is nevertheless left unjudged. signoff takes a figure that meets a
limit by such a wide margin everywhere for one printed without its unit's prefix, reports the row as
not measured, and exits with status 1. The figure is in millivolts, since the bench prints the
error in volts times 1000. Listing bls_err_abs_mv in as_printed on the switch bench's entry of the
sign-off configuration lets the row be judged. With that change in a scratch copy, the row was met
at 0.137 mV over the four crossings, and over the CI corners it still gave 1.94 mV at ss_cold. Until
that change lands, `make crossings` ends with status 1.

## Phase-line gaps

The phase_gap bench drives phase_drv through one read and the next precharge, with 80 fF on each
line, and takes the smallest time between one switch opening and the next one closing.

| Figure | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|
| Smallest break-before-make gap (ps) | at least 100 | 119.1 | 203.3 | 155.1 | 155.1 | met |
| Tightest pair | | CAN off, PREOB on | SAE off, PRE on | SAE off, BIAS on | SAE off, BIAS on | |
| SAE_EN to SAE (ns) | | 0.303 | 0.437 | 0.357 | 0.357 | reported |

phase_drv holds no kit passives, so both typical crossings give the typical figures. The smallest
margin is at ss_cold_high, 19 ps above the limit and close to the 115.6 ps that CI finds at fs_cold.

## Open items

| Item | State |
|---|---|
| switch_bls_error at the crossings | not judged by signoff until the switch bench lists bls_err_abs_mv in as_printed |
| vref_gen (vref_settle, vref_ratio) | not run at the crossings, and the rppd corners bear on this block alone |
