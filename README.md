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
capacitance extraction. The sequencer is taken through the kit's stock OpenROAD flow, and the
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
`signoff/pending`, and SIGNOFF PASS for signoff/sa_array.toml. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives every figure with its limit, its worst corner and
whether it comes from the model, a schematic or the extracted array, and its plots.

Every row of the specification that has a bench is met on the extracted array, apart from the
stretch goal of 8 mV offset sigma. The worst offset sigma is 10.4 mV (108.1 mV^2 at sf_hot,
tap 3). The tightest rows are power-down current (4.92 uA against 5 uA at ff_hot and 105 C),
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

The CPU time of that run, from `scripts/run_times.tcl` (each run's wall time on one thread, with
eight runs sharing eight cores), is below. DRC, LVS, extraction and the four planted faults are
not in the table and took about 140 s more. The whole CI took 2195 s on 8 cores.

| Bench | Runs | Wall time (s) | Longest run (s) |
|---|---|---|---|
| column | 10 | 275 | 34 |
| model | 5 | 1340 | 279 |
| offset | 200 | 4437 | 34 |
| pd | 5 | 1087 | 245 |
| phase_gap | 5 | 815 | 179 |
| power | 1 | 182 | 182 |
| read | 10 | 1590 | 172 |
| ripple_37mhz | 6 | 1511 | 311 |
| ripple_sync | 6 | 650 | 139 |
| seq_bench | 1 | 1 | 1 |
| seq_flow | 1 | 151 | 151 |
| seq_reset | 1 | 0 | 0 |
| switch | 5 | 22 | 6 |
| vref_ratio | 10 | 12 | 2 |
| vref_settle | 5 | 178 | 40 |
| wake | 5 | 1534 | 352 |
| array_read | 6 | 806 | 139 |
| total | 282 | 14591 | 352 |

The wall times add up to 14,591 s, over the budget of 12,000 CPU-s, but they are not CPU time.
The run of e0fe36d, one commit earlier with nearly the same circuits, added up to 11,358 s, and
the benches that did not change between the two took more than four times as long in the second
(array_read 187 against 806 s), so the machine was shared with other work during it. `.ci/run`
now also prints the CPU time of every process that it waited for, which load does not inflate.

## Pins

The pins, operating conditions and timing are in the datasheet. The WAKE code of its figures is
0, which gives the floor of N_MIN = 8 and READY about 86 ns after PD falls. Any code below 8
gives the floor, so READY never rises before VREF has settled.

## Commands

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer (build/sa_seq.v), takes it through the stock OpenROAD flow (build/seq_flow) into build/sa_seq_routed.sp, and writes cells/sa_array.sp |
| `make read` | the read bench at typical, the main job |
| `make test` | the script and logic tests, the own layout rules, then the whole sign-off as CI runs it |
| `make layout` | draws sa_array in Magic (build/layout/sa_array.mag and .gds) |
| `make rules` | the project's own LU.b and wide-metal spacing scripts on the flattened array |
| `make layout-picture` | doc/sa_array_layout.png from the GDS |
| `make crossings` | the block benches at the four corner crossings, outside CI (doc/corners.md) |
| `make r10` | twenty back-to-back reads of a 100 kOhm column beside a 10 kOhm one at ss_cold |
| `make plots` | the datasheet's plots from the last sign-off run, into build/plots |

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
