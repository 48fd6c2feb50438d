# sulcus-senseamp

sulcus-senseamp is the read path of an embedded resistive-memory array on IHP SG13G2. Eight
offset-canceling current-latched sense amplifiers (OC-CLSA) with reference-voltage biasing each
compare their bitline with one shared, power-gated VREF. The macro also contains the VREF ladder,
the bitline switches, the phase drivers, the output latches and a SystemVerilog sequencer. It runs
from 1.08 to 1.32 V on sg13_lv devices, from -40 to 105 C, with a 400 MHz clock, and a read takes
four clock periods.

Each input transistor stores its own threshold on a local capacitor during two cancel phases, so
the input pair's mismatch drops out of the offset. The thresholds are stored against VBIAS, one
ladder unit below VREF, and both sides then step to VREF, which keeps the input pair in strong
inversion when the latch fires. The technique follows Sections II and IV of "Offset-Canceling
Current-Latched Sense Amplifier With Slow Rise Time Control and Reference Voltage Biasing
Techniques" (Ishdorj, Kim, Ahn and Na, IEEE Transactions on Circuits and Systems I, 2023).

```
 CLK RD PD WAKE[5:0] REFSEL[1:0]                                  READY
   |                                                                ^
 sa_seq (SystemVerilog on sg13g2 cells) -----------------------------+
   | EN BOOST PARK VSEL[3:0] BSEL[3:0]  | phase enables, LATRST
 vref_gen                             phase_drv
   | VREF, VBIAS                        | true and complement phase lines
 sa_array = 8 x (bl_switch + sa_column + out_latch), VREF and VBIAS enter at column 0
   ^ BL[7:0]                            | DOUT[7:0]
```

After power-down, and after every REFSEL change, the sequencer raises BOOST for eight periods.
BOOST powers a second ladder of a tenth of the main one's resistance, whose taps drive VREF and
VBIAS through wide switches with half-width dummies, so VREF is within 2 mV of its settled value
about 70 ns after the code load at ss_cold instead of some 140 ns. READY then rises 80 ns after
the code load, about 86 ns after PD falls.

The array is drawn in Magic (layout/sa_array.tcl) and every bench that includes it simulates its
capacitance extraction. Magic gives a device whose source and drain share a net the whole net's
Metal1 as a junction, which put about 5.5 fF of undrawn junction on every input node through the
boost devices. The simulated netlist is therefore Magic's extraction with those terminals set to
their drawn diffusion (scripts/drawn_junctions.tcl), and `make test` checks every terminal of it
against what its drawn diffusion can hold (scripts/terminal_areas.tcl). The sequencer is taken through the kit's stock OpenROAD flow, and the
whole-macro benches simulate its routed netlist at transistor level, with each net's wire
capacitance from the flow's SPEF. Only the gated clock of the static registers gets a clock
tree, since every phase flop sits right behind its clock gate.

![sa_array layout](doc/sa_array_layout.png)

A real-number model of the macro (model/sa_macro_model.sv) runs the sequencer's RTL in Icarus.
VREF follows the boost ladder while BOOST is high, steps by the boost switches' charge when it
falls and then settles on the main ladder, each as one exponential. Each column compares its
bitline with VREF less its own offset at SAE, and DOUT follows after
t = t0 + tau_L ln(VDD/|dV|). The model bench fits these parameters at every corner to block runs
of the ladder with the array as its load, to offset runs and to sense-time runs, and compares
the model's wake time with the transistors'.

## Results

Every figure comes from one run of `.ci/run` on a clean clone of commit 0bab35f with a copy of
the shared folder beside it. It ended SIGNOFF OPEN for signoff/senseamp.toml, with the one
failing row standing in `signoff/pending`, and SIGNOFF PASS for signoff/sa_array.toml. A run of
commit 54d5204 (documents changed only) with nothing beside it ended the same way with every
figure the same. One of commit 76bcc13 gave every figure the same, except that the phase_gap
bench's operating point failed at tt (doc/failures.md), so it ended SIGNOFF FAIL. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives every figure with its limit, its worst corner and
whether it comes from the model, a schematic or the extracted array, and its plots.

Every row of the specification is met, on the extracted array wherever a bench includes the
array, apart from the stretch goal of 8 mV offset sigma. The worst offset sigma is 9.07 mV
(82.2 mV^2 at ff_hot, tap 2), against 10.4 mV (108.1 mV^2 at sf_hot) in the CI run of 288683f,
before the junctions were drawn and the latch NMOS and diode switches widened. The tightest rows are
power-down current (4.91 uA against 5 uA at ff_hot and 105 C), kickback (9.27 mV against
10 mV), active power (1.058 mW against 1.1 mW) and the cycle with 37 MHz ripple at ss_cold
(9.83 ns against 10 ns). The model's wake time is within 2.1% of the transistors' at every
corner, and the sequencer meets its bench, its reset test and the flow's rows. One row of the
project's own misses: with the bitlines 15 mV from VREF and 37 MHz ripple, 13 of 80 bits are
wrong at ss_cold, where the latch took up to 2.23 ns after SAE in the supply's low phase
(doc/failures.md).

Where a figure is also judged with supply ripple, the table gives the worst of the quiet read
bench and the two ripple benches, and names the bench.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Reads of a written pattern at typical | 0 bits | 0 bits | tt | met, extracted |
| Reads at 60 mV from VREF, all columns | 0 bits | 0 bits | every corner | met, extracted |
| Latch resolution after SAE at 60 mV, quiet supply | 1.5 ns | 1.323 ns | ss_cold tap 3 | met, extracted |
| Latch resolution after SAE at 60 mV, worst with ripple | 1.5 ns | 1.377 ns | ss_cold tap 3, 37 MHz | met, extracted |
| CLK edge to DOUT valid, quiet supply | 10 ns | 9.41 ns | ss_cold tap 3 | met, extracted |
| CLK edge to DOUT valid, worst with ripple | 10 ns | 9.83 ns | ss_cold tap 3, 37 MHz | met, extracted |
| Offset sigma squared, no trim | 144 mV^2 | 82.2 mV^2 | ff_hot tap 2 | met, extracted |
| Stretch: offset sigma squared | 64 mV^2 | 82.2 mV^2 | ff_hot tap 2 | missed, extracted (stretch) |
| Reads at 60 mV, ripple locked to CLK | 0 bits | 0 bits | every corner | met, extracted |
| Reads at 60 mV, ripple at 37 MHz | 0 bits | 0 bits | every corner | met, extracted |
| Peak kickback at the far column | 10 mV | 9.27 mV | ff_hot tap 3 | met, extracted |
| First read after PD falls, complete | 400 ns | 96.4 ns | ss_cold | met, extracted |
| First read after PD falls, correct | 0 bits | 0 bits | every corner | met, extracted |
| VREF error at READY | 2 mV | 0.130 mV | sf_hot | met, extracted |
| Power-down current at 105 C | 5 uA | 4.91 uA | ff_hot | met, extracted |
| VREF parked while PD is high | 5 mV | 0.026 mV | ss_cold | met, extracted |
| DOUT at 0 while PD is high | 0 bits | 0 bits | every corner | met, extracted |
| Active power at the 0.2 V tap | 1.1 mW | 1.058 mW | tt | met, extracted |
| Model wake time against the transistors | 10 % | 2.10 % | ss_cold | met, model |
| Stretch: read yield over 10,000 columns | reported | 100 % | every corner | measured, model (stretch) |
| Sequencer bench around the model | 0 checks | 0 of 3517 | | met, RTL |
| Sequencer reset test, unknown outputs | 0 | 0 | | met, netlist |
| Sequencer routing violations | 0 | 0 | | met, flow |
| Sequencer setup slack | 0 ns | 0.056 ns | fast | met, flow |
| Sequencer hold slack | 0 ns | 0.066 ns | fast | met, flow |
| Array area | reported | 8878 um2 | | measured, layout |
| DOUT transitions outside SAE | 0 | 0 | every corner | met, extracted |
| PD current with CLK running, above CLK stopped | 0.5 uA | 0.177 uA | ff_hot | met, extracted |
| READY after PD falls, WAKE = 0 | 100 ns | 85.9 ns | ss_cold | met, extracted |
| Input-device current 100 ps after SAE | 5 uA | 12.6 uA | ss_cold | met, schematic |
| One column reads a 1 and a 0 | 0 bits | 0 bits | every corner | met, schematic |
| BLS against a 0.61 V bitline | 5 mV | 3.96 mV | ss_cold | met, schematic |
| Ladder tap against its ratio, mismatch | 2 mV | 0.550 mV | tt | met, schematic |
| Break-before-make gap of the phase lines | 100 ps | 140.9 ps | fs_cold | met, extracted |
| EN to VREF within 2 mV | 150 ns | 21.7 ns | fs_cold | met, schematic |
| EN and BOOST to VREF within 2 mV, ripple | 80 ns | 71.2 ns | ss_cold | met, schematic |
| VREF deviation with ripple at 37 MHz | 6 mV | 5.15 mV | ff_hot | met, schematic |
| Reads at 15 mV, ripple locked to CLK | 0 bits | 0 bits | ss_cold tap 3 | met, extracted |
| Reads at 15 mV, ripple at 37 MHz | 0 bits | 13 bits | ss_cold tap 3 | missed, extracted |
| Latch resolution, ripple locked to CLK | 1.5 ns | 0.973 ns | sf_hot tap 3 | met, extracted |
| CLK edge to DOUT valid, ripple locked to CLK | 10 ns | 9.32 ns | ss_cold tap 3 | met, extracted |
| Latch resolution, ripple at 37 MHz | 1.5 ns | 1.377 ns | ss_cold tap 3 | met, extracted |
| CLK edge to DOUT valid, ripple at 37 MHz | 10 ns | 9.83 ns | ss_cold tap 3 | met, extracted |
| Array alone, two reads with source phases | 0 bits | 0 bits | tt, ss_cold, ff_hot | met, extracted |
| Stretch: array alone, latch resolution | 0.5 ns | 0.748 ns | ss_cold tap 0 | missed, extracted (stretch) |

Limits are the specification's, and the rows from the array area on are the project's own.
"Extracted" is the array as extracted from its layout, with the other blocks as transistors from
their netlists, sa_seq as routed. "Schematic" is a block bench without the array. The cycle with
37 MHz ripple at ss_cold stays above the goal of 9.7 ns that the review set (9.83 ns); an
earlier SAE reached 9.72 ns but cut the break-before-make gap to 14 ps (doc/failures.md).

### Offset split

`make offset-stats` on the offset bench's runs of the same CI run gives, for each corner and
tap, the mean offset over the columns and samples, the sigma within the macro (the columns
about their sample's mean) and the sigma common to the macro (of the sample means, less what
the within part explains), in mV, and os_ms, the row's figure (mean of 10 samples). "Against
VREF at RFS" refers each trip point to VREF at the same read's RFS opening instead of VREF's
idle level, which takes out VREF's own dip in the read.

| Corner | Tap | os_ms (mV^2) | Mean | Within | Common | Mean against VREF at RFS |
|---|---|---|---|---|---|---|
| tt | 0 | 27.8 | -3.56 | 3.96 | 0 | -1.32 |
| tt | 1 | 30.6 | -4.19 | 3.69 | 0 | -0.86 |
| tt | 2 | 31.3 | -4.19 | 3.77 | 0 | -0.53 |
| tt | 3 | 27.0 | -3.72 | 3.70 | 0 | 0.16 |
| ss_cold | 0 | 11.9 | -1.63 | 3.10 | 0 | 0.01 |
| ss_cold | 1 | 15.3 | -2.25 | 3.30 | 0 | 0.08 |
| ss_cold | 2 | 15.0 | -2.16 | 3.31 | 0 | 0.41 |
| ss_cold | 3 | 14.1 | 0.47 | 3.81 | 0 | 3.49 |
| ff_hot | 0 | 76.1 | -5.38 | 6.97 | 0 | -2.77 |
| ff_hot | 1 | 82.0 | -6.22 | 6.72 | 0 | -2.30 |
| ff_hot | 2 | 82.2 | -6.31 | 6.61 | 0 | -1.94 |
| ff_hot | 3 | 68.1 | -5.34 | 6.38 | 0 | -0.38 |
| sf_hot | 0 | 26.4 | -2.66 | 4.46 | 0 | -0.59 |
| sf_hot | 1 | 30.2 | -3.09 | 4.63 | 0 | -0.22 |
| sf_hot | 2 | 29.2 | -2.97 | 4.58 | 0 | 0.21 |
| sf_hot | 3 | 23.6 | -1.41 | 4.72 | 0 | 2.17 |
| fs_cold | 0 | 19.1 | -2.50 | 3.65 | 0 | -0.96 |
| fs_cold | 1 | 20.5 | -3.22 | 3.23 | 0 | -0.79 |
| fs_cold | 2 | 20.9 | -3.28 | 3.21 | 0 | -0.40 |
| fs_cold | 3 | 20.3 | -3.13 | 3.31 | 0 | 0.32 |

With 10 samples the common part is below what the samples resolve at every corner (zero
after the within part's share is taken out; 0.15 mV against VREF at RFS at fs_cold, tap 2).
The search steps by 2.5 mV, so a mean or sigma below about 1 mV is at its resolution. ff_hot is
the worst corner: 6.4 to 7.0 mV within the macro and a mean of -5.3 to -6.3 mV, of which VREF's
dip in the read is 2.6 to 5.0 mV.

### Offset budget

`make offset-budget` runs the offset bench at refsel 3 with mismatch in one device group at a
time (6 samples each, schematic and extracted array) and a read after three back-to-back reads.
The first table is the run of commit 7278b13, before the latch NMOS and the diode switches
were widened, which pointed at them; the second is the same bench at ff_hot on the extracted
array of commit 20e39ca, which has them widened (signoff sim of the offset_budget bench with
the make target's settings, groups 0 to 8). Figures are sigma within the macro in mV. At
ff_hot the rows of the phase drivers and the ladders are the same to the last digit (0.88 mV,
mean -5.94 mV), which points to the columns' systematic difference and not to mismatch in
those blocks.

| Group, commit 7278b13 | tt, extracted | sf_hot, extracted |
|---|---|---|
| all devices | 5.92 (common 2.25) | 8.83 (common 3.65) |
| latch NMOS pair | 4.05 | 5.91 |
| input pair | 2.60 | 3.64 |
| diode switches | 0.96 | 3.22 |
| latch PMOS pair | 1.40 | 2.00 |
| offset capacitors | 0.65 | 0.89 |
| output latch | about 0.6 | about 0.6 |
| phase drivers, ladders | 0 | 0 |

On the schematic array the whole figure was 4.08 mV at tt and 5.09 mV at sf_hot with no common
part, and os_ms 15.9 and 24.0 mV^2 against 45.6 and 87.8 mV^2 extracted. The fourth of four
back-to-back reads at tt had VREF 7.00 mV low at the RFS opening against 3.60 mV in the first,
and os_ms 78.9 against 45.6 mV^2 (97.7 against 87.8 mV^2 at sf_hot).

| Group, commit 20e39ca, ff_hot | Within | Mean |
|---|---|---|
| all devices | 6.81 | -4.64 |
| input pair | 4.61 | -5.16 |
| latch NMOS pair | 4.41 | -4.90 |
| latch PMOS pair | 2.54 | -5.31 |
| switches of the column and the bitline | 1.77 | -5.42 |
| output latch | 1.23 | -5.47 |
| offset capacitors | 1.11 | -5.83 |
| phase drivers | 0.88 | -5.94 |
| ladders | 0.88 | -5.94 |

At ff_hot the input pair, whose threshold is stored, leaves as much as the latch NMOS pair: the
cancellation holds the threshold at the current that ends cancel 1, and a mismatch of its
current factor stays at the larger sensing current. The three attempts toward 8 mV are in
doc/failures.md.

### Budget lines of the plan

Five lines of the plan's budget are not met, though the rows that they feed are.

| Line | Plan | Design | Why |
|---|---|---|---|
| BLS node capacitance | 8 fF | about 16.5 fF | 6.5 fF of extracted wire on about 10 fF of devices |
| Sequencer leakage in power-down | 1 uA | 2.36 uA at ff_hot, 105 C | the pd bench's share of the routed netlist; the macro meets 5 uA with 4.91 uA, with the VREF ladder's header at 0.18 um (0.20 uA against 0.47 uA at 0.13 um) |
| Ladder power | 0.12 mW | about 0.35 mW at tt | the VREF ladder was halved in resistance to hold kickback on the drawn array |
| Charge a read takes from VREF | about 8 fC | 33 to 55 fC | read bench, extracted array |
| CLK to phase enable | 1.2 ns | 1.23 ns at the slow corner | the flow's figure for the latest enable; the cycle is met with 0.59 ns to spare on a quiet supply and 0.17 ns with 37 MHz ripple |

On the schematic array a read's VREF charge splits into about 9 fC from the BIAS switches, 7 fC
from the VREF gates, 6 fC from the diode switches and 10 fC from the 0.1 V step (vref_kick).
Dummies on the BLS and RFS islands would cut it by about a quarter and are not drawn yet.
`make r10` records what back-to-back 100 kOhm reads lose to the BLS node.

## CPU time

The whole CI is held to 12,000 CPU-s, and on this machine it is not met. In the clean-clone run
of commit 0bab35f with a copy of the shared folder beside it, the processes of CI used
18,450 CPU-s (18,363 s user and 87 s system, bash's `times` at the end of `.ci/run`), and the
whole CI took 2684 s on 8 cores. A clean-clone run of commit 54d5204, which differs from 0bab35f
only in documents, with nothing beside it, ended the same way with every figure the same and
used 17,880 CPU-s (17,795 s user and 85 s system) in 2618 s. A clean-clone run of commit
76bcc13 with nothing beside it used 18,998 CPU-s (18,902 s user and 96 s system) in 2867 s and
ended SIGNOFF FAIL on phase_gap's operating point. The budget stands as an unmet row,
ci_cpu_time, in `signoff/pending`.

Earlier clean-clone runs, of commits 4e9a659 and 7424819, used 10,830 to 14,107 CPU-s, with the
offset bench's 200 runs adding up to 4402 s of wall time, about 22 s a run, before its step
control was loosened. In the runs above the loosened bench took about 30 s a run, and two
samples at tt run alone took 54 s of user time on commit 6eeb350 and 59 s with the 2 um latch,
so the latch adds little. What else moved the cost between those runs and these was not found;
about 6,500 CPU-s would have to go.

The table gives each bench's runs in the run of 0bab35f from `scripts/run_times.tcl`, which adds
up each run's wall time on one thread, with eight runs sharing eight cores. They serve to compare
the benches within one run. DRC, LVS, extraction and the four planted faults are not in the
table.

| Bench | Runs | Wall time (s) | Longest run (s) |
|---|---|---|---|
| column | 10 | 233 | 26 |
| model | 5 | 891 | 198 |
| offset | 200 | 6096 | 50 |
| pd | 5 | 890 | 185 |
| phase_gap | 5 | 941 | 237 |
| power | 1 | 170 | 170 |
| read | 10 | 3218 | 380 |
| ripple_37mhz | 6 | 2178 | 458 |
| ripple_sync | 6 | 1062 | 203 |
| seq_bench | 1 | 0 | 0 |
| seq_flow | 1 | 96 | 96 |
| seq_reset | 1 | 1 | 1 |
| switch | 5 | 29 | 12 |
| vref_ratio | 10 | 14 | 2 |
| vref_settle | 5 | 209 | 43 |
| wake | 5 | 1491 | 318 |
| array_read | 6 | 365 | 63 |
| total | 282 | 17884 | 458 |

The levers taken so far, each measured with one bench at one corner, are these.

| Lever | Measured | Effect |
|---|---|---|
| Trapezoidal integration | read bench at tt, 68539fe: 502 s a run with gear, 386 s with trap, figures within 2% (kickback within 8%) | about -23% on every bench |
| Boost window, N_MIN 16 to 8 | wake bench at WAKE = 0: READY 85.6 ns after PD falls against 165 ns | about 90 ns less in every whole-macro run |
| Wake rows at the floor | wake bench now runs at WAKE = 0 and the two repeated rows went | 5 whole-macro runs fewer |
| pd bench: one read, 8-period windows | 176 ns simulated against 326 ns, boost included | about -45% |
| offset: no lead-in, stop at the cycle's end | 10 ns a read against 13.5 ns | about -25% |
| Whole-macro benches start awake | read bench at tt: 203 s a run against 356 s from the wake | about -43% on the read bench; the ripple, pd and power benches start awake too |
| offset: a read ends 8.25 or 9 ns into it once every latch has resolved, and the operating point goes straight to gmin stepping | the same trip points in 46 runs | about -23% on the offset bench |
| offset: five reads in one transient | tried and dropped: VREF's droop from read to read moved the trip points (doc/failures.md) | none |
| offset: truncation-error factor 30 and a 200 ps step limit | offset bench at one corner, 10 samples: 76 of 80 trip points the same, 4 moved by one 2.5 mV step | about -40% on the offset bench |
| read bench: truncation-error factor 30, or a 200 ps step limit | read bench at tt: 246 and 280 s a run against 249 s, and the figures moved | none, not taken |
| phase_gap: a 25 ps step limit instead of 10 ps, or reltol at its default instead of 1e-4 | phase_gap at fs_cold on commit a18a6c7's design, one run alone: 168 and 222 s of user time against 177 s, gap 141.08 and 140.93 ps against 140.95 ps | none, not taken |
| offset: what the operating points cost | offset bench at tt, refsel 3, with a separate op before each of the five reads of one sample: 0.9 to 5.0 s an op, 11.8 s in all, against about 29 s for a whole run | none yet; an operating point that needs no gmin stepping would be the largest lever left |

Three benches keep a 50 ps step limit, since the trapezoidal method stopped on 'timestep too
small' with a looser one (pd at fs_cold, power and wake at tt).

`make r10` (twenty back-to-back reads at ss_cold, refsel 3, no bench driver) was last run on the
schematic of 32b4fad, before the array was drawn. BLS - VREF 20 ps before each isolation opening lay
between -81.5 and -77.2 mV on both the 100 kOhm column and the 10 kOhm column beside it, within
0.2 mV of each other, for a bitline 60 mV below VREF, so no loss from read to read was seen on the
100 kOhm cell. It has not been run on the extracted array.


## Pins

The pins, operating conditions and timing are in the datasheet. The WAKE code of its figures is
0, which gives the floor of N_MIN = 8 and READY about 86 ns after PD falls. Any code below 8
gives the floor, so READY never rises before VREF has settled.

## Commands

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer (build/sa_seq.v), takes it through the stock OpenROAD flow (build/seq_flow) into build/sa_seq_routed.sp, and writes cells/sa_array.sp |
| `make read` | the read bench at typical on the extracted array, the main job; it builds the sequencer, the layout and the array's netlist first |
| `make test` | the script and logic tests, the own layout rules and junction check, then the whole sign-off as CI runs it |
| `make layout` | draws sa_array in Magic (build/layout/sa_array.mag and .gds) |
| `make rules` | the project's own LU.b and wide-metal spacing scripts on the flattened array |
| `make terminal-areas` | the junction check on the array's simulated netlist |
| `make offset-stats` | mean, within-macro and macro-common offset sigma of each corner and tap, from the last sign-off run |
| `make offset-budget` | the offset budget at tt and sf_hot, tap 3: mismatch in one device group at a time, schematic and extracted, and a read after back-to-back reads (outside CI, about 80 CPU-minutes) |
| `make layout-picture` | doc/sa_array_layout.png from the GDS |
| `make crossings` | the block benches at the four corner crossings, outside CI (doc/corners.md) |
| `make r10` | twenty back-to-back reads of a 100 kOhm column beside a 10 kOhm one at ss_cold |
| `make plots` | the datasheet's plots from the last sign-off run, into build/plots |

`make read` in a fresh clone of commit 942f04d, with an empty HOME, built the sequencer through
the flow, drew and extracted the array and ran the read bench at tt on both taps in 10 min 7 s
(10 min 51 s of user time, with other runs sharing the machine). It read every bit right, with
t_sense 0.775 ns and t_cycle 8.28 ns at refsel 3.

`make test` is the test command that CI runs. Its sign-off step is `signoff run` on each
configuration in signoff/ (senseamp.toml for every row of the specification, sa_array.toml for the
array's DRC, LVS, extraction and its own row), and each one's last line is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off command that judges every row of the specification |
| ngspice (with the kit's OSDI models) | every bench |
| Yosys with read_slang | sequencer synthesis onto sg13g2_stdcell |
| OpenROAD-flow-scripts in FLOW_HOME (platform ihp-sg13g2) | the sequencer's placement, clock tree, routing and slow and fast timing |
| Icarus Verilog | the real-number model, the sequencer's testbenches and its reset test |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots |
| tclsh 8.6 with tcllib | measurement scripts, generators and their tcltest tests |
| Magic | the array layout, its flattening for the own rule scripts |
| KLayout (with $PYTHON_EXE) | the kit's DRC deck (through signoff) and the layout picture |
| IHP SG13G2 PDK under PDK_ROOT | devices, standard cells and models |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE of each block; sa_array.sp is generated by scripts/gen_sa_array.tcl |
| layout/ | the Magic script of the array, its flattening script and the picture script |
| corners/ | the configuration and make target of the corner crossings |
| rtl/ | the sequencer, its synthesis script, its constraints and its flow configuration |
| model/ | the real-number model of the macro, its wake and yield runs, and the typical parameters the sequencer's bench uses |
| benches/ | ngspice testbenches; benches/model holds the model bench's block decks |
| scripts/ | measurement and generator scripts (Tcl) |
| tests/ | tcltest tests, the sequencer testbench, and tests/cases with the inputs they use, the planted faults among them |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and their gnuplot script, the design review table, the notes on design failures, the corner crossings and the layout picture |
