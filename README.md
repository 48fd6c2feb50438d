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

Every figure comes from one run of `.ci/run` on a clean clone of commit 288683f, with nothing
beside it. It ended SIGNOFF OPEN for signoff/senseamp.toml, with the one failing row standing in
`signoff/pending`, and SIGNOFF PASS for signoff/sa_array.toml. A second run, of commit 4e9a659,
ended the same way with every figure identical. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives every figure with its limit, its worst corner and
whether it comes from the model, a schematic or the extracted array, and its plots.

Every row of the specification is met, on the extracted array wherever a bench includes the
array, apart from the stretch goal of 8 mV offset sigma. The worst offset sigma is 10.4 mV
(108.1 mV^2 at sf_hot, tap 3). The tightest rows are power-down current (4.92 uA against 5 uA at ff_hot and 105 C),
kickback (9.13 mV against 10 mV), the cycle at ss_cold (9.41 ns against 10 ns) and active power
(1.039 mW against 1.1 mW). The model's wake time is within 1.9% of the transistors' at every
corner, and the sequencer meets its bench, its reset test and the flow's rows. One row of the
project's own misses: with the bitlines 15 mV from VREF and 37 MHz ripple, 27 of 80 bits are
wrong at ss_cold, where the latch took 2.4 to 2.6 ns in the supply's low phase (doc/failures.md).

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Reads of a written pattern at typical | 0 bits | 0 bits | tt | met, extracted |
| Reads at 60 mV from VREF, all columns | 0 bits | 0 bits | every corner | met, extracted |
| Latch resolution after SAE at 60 mV | 1.5 ns | 1.337 ns | ss_cold tap 3 | met, extracted |
| CLK edge to DOUT valid | 10 ns | 9.41 ns | ss_cold tap 3 | met, extracted |
| Offset sigma squared, no trim | 144 mV^2 | 108.1 mV^2 | sf_hot tap 3 | met, extracted |
| Stretch: offset sigma squared | 64 mV^2 | 108.1 mV^2 | sf_hot tap 3 | missed, extracted (stretch) |
| Reads at 60 mV, ripple locked to CLK | 0 bits | 0 bits | every corner | met, extracted |
| Reads at 60 mV, ripple at 37 MHz | 0 bits | 0 bits | every corner | met, extracted |
| Peak kickback at the far column | 10 mV | 9.13 mV | ff_hot tap 3 | met, extracted |
| First read after PD falls, complete | 400 ns | 96.4 ns | ss_cold | met, extracted |
| First read after PD falls, correct | 0 bits | 0 bits | every corner | met, extracted |
| VREF error at READY | 2 mV | 0.117 mV | sf_hot | met, extracted |
| Power-down current at 105 C | 5 uA | 4.92 uA | ff_hot | met, extracted |
| VREF parked while PD is high | 5 mV | 0.025 mV | ss_cold | met, extracted |
| DOUT at 0 while PD is high | 0 bits | 0 bits | every corner | met, extracted |
| Active power at the 0.2 V tap | 1.1 mW | 1.039 mW | tt | met, extracted |
| Model wake time against the transistors | 10 % | 1.86 % | ss_cold | met, model |
| Stretch: read yield over 10,000 columns | reported | 100 % | every corner | measured, model (stretch) |
| Sequencer bench around the model | 0 checks | 0 of 1928 | | met, RTL |
| Sequencer reset test, unknown outputs | 0 | 0 | | met, netlist |
| Sequencer routing violations | 0 | 0 | | met, flow |
| Sequencer setup slack | 0 ns | 0.061 ns | slow | met, flow |
| Sequencer hold slack | 0 ns | 0.050 ns | fast | met, flow |
| Array area | reported | 8878 um2 | | measured, layout |
| DOUT transitions outside SAE | 0 | 0 | every corner | met, extracted |
| PD current with CLK running, above CLK stopped | 0.5 uA | 0.176 uA | ff_hot | met, extracted |
| READY after PD falls, WAKE = 0 | 100 ns | 85.8 ns | ss_cold | met, extracted |
| Input-device current 100 ps after SAE | 5 uA | 13.0 uA | ss_cold | met, schematic |
| One column reads a 1 and a 0 | 0 bits | 0 bits | every corner | met, schematic |
| BLS against a 0.61 V bitline | 5 mV | 3.82 mV | ss_cold | met, schematic |
| Ladder tap against its ratio, mismatch | 2 mV | 0.673 mV | tt | met, schematic |
| Break-before-make gap of the phase lines | 100 ps | 142.7 ps | fs_cold | met, extracted |
| EN to VREF within 2 mV | 150 ns | 21.7 ns | ff_hot | met, schematic |
| EN and BOOST to VREF within 2 mV, ripple | 80 ns | 71.6 ns | ss_cold | met, schematic |
| VREF deviation with ripple at 37 MHz | 6 mV | 5.15 mV | ff_hot | met, schematic |
| Reads at 15 mV, ripple locked to CLK | 0 bits | 0 bits | ss_cold tap 3 | met, extracted |
| Reads at 15 mV, ripple at 37 MHz | 0 bits | 27 bits | ss_cold tap 3 | missed, extracted |
| Array alone, two reads with source phases | 0 bits | 0 bits | tt, ss_cold, ff_hot | met, extracted |
| Stretch: array alone, latch resolution | 0.5 ns | 0.769 ns | ss_cold tap 0 | missed, extracted (stretch) |

Limits are the specification's, and the rows from the array area on are the project's own.
"Extracted" is the array as extracted from its layout, with the other blocks as transistors from
their netlists, sa_seq as routed. "Schematic" is a block bench without the array.

### Budget lines of the plan

Five lines of the plan's budget are not met, though the rows that they feed are.

| Line | Plan | Design | Why |
|---|---|---|---|
| BLS node capacitance | 8 fF | about 16.5 fF | 6.5 fF of extracted wire on about 10 fF of devices |
| Sequencer leakage in power-down | 1 uA | 2.11 uA at ff_hot, 105 C | the pd bench's share of the routed netlist; the macro meets 5 uA with 4.92 uA |
| Ladder power | 0.12 mW | about 0.35 mW at tt | the VREF ladder was halved in resistance to hold kickback on the drawn array |
| Charge a read takes from VREF | about 8 fC | 36 to 52 fC | read bench, extracted array |
| CLK to phase enable | 1.2 ns | 1.22 ns at the slow corner | the flow's figure for the latest enable; the cycle is met with 0.59 ns to spare |

On the schematic array a read's VREF charge splits into about 9 fC from the BIAS switches, 7 fC
from the VREF gates, 6 fC from the diode switches and 10 fC from the 0.1 V step (vref_kick).
Dummies on the BLS and RFS islands would cut it by about a quarter and are not drawn yet.
`make r10` records what back-to-back 100 kOhm reads lose to the BLS node.

## CPU time

In a second clean-clone run, of commit 4e9a659, which gave every figure of the run of 288683f
again, the processes of CI used 10,830 CPU-s (10,752 s user and 78 s system, bash's `times` at
the end of `.ci/run`). That is within the budget of 12,000 CPU-s, or about 90 minutes at two runs
at a time on a two-core machine. The whole CI took 1899 s on 8 cores. The same measure gave
11,242 CPU-s for commit 7424819 and 14,107 CPU-s in a later run of that commit with a copy of the
shared folder beside the clone, so on this machine CPU time moves by some 30% from run to run and
the budget is not met with margin.

The table gives each bench's runs in that run from `scripts/run_times.tcl`, which adds up each
run's wall time on one thread, with eight runs sharing eight cores. Those wall times add up to
more than the CPU time, which points to other work on the machine during both runs: the read
bench took 4164 s here against 1590 s in the run of 288683f, and array_read 193 s against 806 s.
They serve to compare the benches within one run. DRC, LVS, extraction and the four planted
faults are not in the table.

| Bench | Runs | Wall time (s) | Longest run (s) |
|---|---|---|---|
| column | 10 | 105 | 12 |
| model | 5 | 510 | 105 |
| offset | 200 | 4402 | 45 |
| pd | 5 | 450 | 93 |
| phase_gap | 5 | 354 | 77 |
| power | 1 | 81 | 81 |
| read | 10 | 4164 | 485 |
| ripple_37mhz | 6 | 1056 | 188 |
| ripple_sync | 6 | 522 | 90 |
| seq_bench | 1 | 0 | 0 |
| seq_flow | 1 | 50 | 50 |
| seq_reset | 1 | 0 | 0 |
| switch | 5 | 9 | 3 |
| vref_ratio | 10 | 5 | 1 |
| vref_settle | 5 | 86 | 18 |
| wake | 5 | 782 | 168 |
| array_read | 6 | 193 | 33 |
| total | 282 | 12769 | 485 |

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
