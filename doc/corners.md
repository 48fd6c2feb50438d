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
that the passives only reach a block through its own kit devices. Among the array's blocks only
sa_column has any (the two cap_cmim of C_SA), so for them the two typical crossings differ only in
C_SA (10% either way). The ladders of vref_gen are where the resistor corner matters.

## Run

Every figure below comes from one run on 2026-12-25, on commit 62ab4a5's circuits, with the array
extracted from its layout where a bench includes it (phase_gap) and the blocks' schematics
elsewhere:

```
signoff sim -j 8 --out build/signoff/crossings corners/crossings.toml column switch phase_gap \
    vref_settle vref_ratio --corner ss_cold_high,ff_hot_low,tt_rwcs_cbcs,tt_rbcs_cwcs
```

`make crossings` runs the same command on two cores. Every row that signoff judged there was met.
The offset bench and the whole-macro benches (read, ripple_sync, ripple_37mhz, wake, pd, power)
were not run at the crossings.

## Column bench

The column bench reads a 1 and a 0 at 60 mV on two columns (sa_column, bl_switch and out_latch,
schematic), then finds each column's offset by bisection. No mismatch is drawn, so the offset is
the systematic part only, at the bisection's resolution of 0.78 mV.

| Figure | REFSEL | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|---|
| Input-device current 100 ps after SAE (uA) | 0 | at least 5 | 25.91 | 19.33 | 19.79 | 20.55 | met |
| | 3 | at least 5 | 24.09 | 18.59 | 20.99 | 20.93 | met |
| Read errors (bits) | 0 and 3 | at most 0 | 0 | 0 | 0 | 0 | met |
| Sense time of the 1-read (ns) | 0 | at most 1.5 | 0.174 | 0.285 | 0.229 | 0.214 | met |
| | 3 | at most 1.5 | 0.154 | 0.255 | 0.209 | 0.189 | met |
| Sense time of the 0-read (ns) | 0 | at most 1.5 | 0.204 | 0.325 | 0.269 | 0.249 | met |
| | 3 | at most 1.5 | 0.184 | 0.295 | 0.244 | 0.224 | met |
| Systematic offset (mV) | 0 | | -1.95 | -1.95 | -1.95 | -1.95 | reported |
| | 3 | | -1.17 | -1.17 | -1.17 | -1.17 | reported |

The first two rows are the sign-off rows column_sae_current and column_reads. The sense-time limit
is the specification's for a 60 mV read, here on the schematic of one column.

## Switch bench

The switch bench measures bl_switch at the top of its ranges and the BLS error against a 0.61 V
bitline at the end of C2 (schematic).

| Figure | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|
| BLS error at the end of C2 (mV) | at most 5 | 0.156 | 0.143 | 0.166 | 0.169 | met |

## Phase-line gaps

The phase_gap bench drives phase_drv through one read and the next precharge, loaded with the
extracted array, and takes the smallest time between one switch opening and the next closing.

| Figure | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|
| Smallest break-before-make gap (ps) | at least 100 | 106.9 | 179.4 | 133.5 | 134.2 | met |

The smallest margin is at ss_cold_high, near the 108 ps that fs_cold gives among the sign-off
corners.

## VREF ladder

vref_settle raises EN and BOOST together, drops BOOST after 20 ns and times VREF into 2 mV of its
settled value, once quiet and once with 100 mVpp at 37 MHz on VDD at four phases of BOOST fall.
vref_ratio compares every tap with its ratio of VDD over ten fixed-seed mismatch samples. Both are
on the schematic of vref_gen.

| Figure | Limit | ss_cold_high | ff_hot_low | tt_rwcs_cbcs | tt_rbcs_cwcs | Status |
|---|---|---|---|---|---|---|
| Settling, quiet (ns) | at most 150 | 21.28 | 21.78 | 21.68 | 21.68 | met |
| Settling, worst ripple phase (ns) | at most 80 | 69.59 | 58.11 | 63.30 | 64.24 | met |
| Peak VREF ripple (mV) | at most 6 | 3.80 | 5.11 | 4.50 | 4.38 | met |
| Worst tap's ratio error, worst of 10 samples (mV) | at most 2 | 1.24 | 0.44 | 0.98 | 0.54 | met |
| Power-down current of vref_gen (nA) | | 2.3 | 960 | 15.8 | 15.8 | reported |

The resistor corners move the ladders' absolute resistance but not their ratios, so the two
typical crossings settle within 1 ns of each other. No block stopped working or missed a row at a
crossing, so no crossing is kept as a sign-off row.
