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
capacitance extraction.

![sa_array layout](doc/sa_array_layout.png)

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 62ab4a5, with a
read-only copy of the shared folder beside it. It ended SIGNOFF OPEN for signoff/senseamp.toml
(every failing item stands in `signoff/pending`) and SIGNOFF PASS for signoff/sa_array.toml. A
second run, of commit 1c14744 with nothing beside the clone, ended the same way with every figure
identical. The
array is simulated as extracted from its layout (capacitance only) in every bench that includes
it, and the other blocks as schematics, sa_seq as its Yosys netlist of sg13g2 cells at transistor
level. The Status column says "array extracted" for those benches, "schematic" for the block
benches that include no array, and "extracted" for the array's own configuration. Each row is the
worst over the corners tt, ss_cold, ff_hot, sf_hot and fs_cold and the taps it names, and offset
rows are the mean of 10 fixed-seed mismatch samples. Limits are the specification's, and the rows
after the area row are the project's own.

On the extracted array every row of the specification that has a bench is met, apart from the
stretch goal of 8 mV offset sigma: the macro reads every written pattern at every corner and tap
of its benches, with and without 100 mVpp of supply ripple, wakes to READY in 85.6 ns, and the
worst offset sigma is 10.4 mV (108.4 mV^2 at sf_hot, refsel 2). The tightest are active power
(1.092 mW against 1.1 mW), kickback (9.26 mV against 10 mV), the cycle at ss_cold (9.47 ns
against 10 ns) and the power-down current at ff_hot and 105 C (4.89 uA against 5 uA). The latch
core is drawn mirror-symmetric, and the output latches' sensing inverters have headers that CAN
turns off, so that they draw no current while OUT and OUTB sit at half of VDD in the cancel
phases (doc/failures.md gives the attempts). One project row misses: with the
bitlines 15 mV from VREF and 37 MHz ripple, 33 of 80 bits are wrong at ss_cold, where the latch
takes 2.4 to 2.6 ns in the supply's low phase.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole macro reads a written pattern at typical | at most 0 bits | 0 bits | tt refsel=0 | met, array extracted |
| Every read of a written pattern on all columns correct at 60 mV bitline-to-VREF | at most 0 bits | 0 bits | tt refsel=0 | met, array extracted |
| Latch resolves after SAE at 60 mV | at most 1.5 ns | 1.4182 ns | ss_cold refsel=3 | met, array extracted |
| Read sequence, cycle's clock edge to DOUT valid | at most 10 ns | 9.4657 ns | ss_cold refsel=3 | met, array extracted |
| Offset sigma squared after cancellation, all columns, no trim: at most (12 mV)^2 | at most 144 mV^2 | 108.44 mV^2 | sf_hot refsel=2, mean of 10 samples | met, array extracted |
| Stretch: offset sigma squared at most (8 mV)^2 | at most 64 mV^2 | 108.44 mV^2 | sf_hot refsel=2, mean of 10 samples | missed, array extracted (stretch) |
| Reads at 60 mV with 100 mVpp VDD ripple synchronous with CLK | at most 0 bits | 0 bits | tt refsel=3 | met, array extracted |
| Reads at 60 mV with 100 mVpp VDD ripple at 37 MHz | at most 0 bits | 0 bits | tt refsel=3 | met, array extracted |
| Peak kickback on VREF at the farthest column | at most 10 mV | 9.2641 mV | ff_hot refsel=3 | met, array extracted |
| First read after PD falls complete | at most 400 ns | 96.482 ns | ss_cold refsel=3 | met, array extracted |
| First read after PD falls correct | at most 0 bits | 0 bits | tt refsel=3 | met, array extracted |
| READY rises only after VREF has settled (within 2 mV) | at most 2 mV | 0.1098 mV | sf_hot refsel=3 | met, array extracted |
| Power-down current at 105 C | at most 5 uA | 4.8857 uA | ff_hot temp=105 | met, array extracted |
| VREF parked at ground while PD is high | at most 5 mV | 0.025858 mV | ss_cold temp=105 | met, array extracted |
| DOUT held at 0 while PD is high | at most 0 bits | 0 bits | tt temp=105 | met, array extracted |
| Active power, all columns reading 10 kOhm cells at the 0.2 V tap | at most 1.1 mW | 1.0918 mW | tt refsel=1 | met, array extracted |
| Model wake-up time against the transistors at the same corner | at most 10 % |  |  | not measured |
| Stretch: read yield over 10,000 columns at 60 mV, from the modelled offset distribution | reported |  |  | not measured (stretch) |
| Sequencer's self-checking bench around the model | at most 0 checks |  |  | not measured |
| Sequencer reset test in Icarus, unknown outputs | at most 0 outputs |  |  | not measured |
| Sequencer routed with no violation | at most 0 violations |  |  | not measured |
| Sequencer setup slack, worst of slow and fast | at least 0 ns |  |  | not measured |
| Sequencer hold slack, worst of slow and fast | at least 0 ns |  |  | not measured |
| Sense-amplifier array area, reported only | reported | 8877.7 um2 | the bounding box of sa_array | measured, extracted |
| DOUT transitions outside SAE | at most 0 transitions | 0 transitions | tt refsel=0 | met, array extracted |
| Power-down current with CLK running, less that with CLK stopped | at most 0.5 uA | 0.17785 uA | ff_hot temp=105 | met, array extracted |
| READY after PD falls with WAKE = 0 | at most 100 ns | 85.641 ns | ss_cold refsel=3 | met, array extracted |
| Input-device current 100 ps after SAE, column bench | at least 5 uA | 13.045 uA | ss_cold refsel=3 | met, schematic |
| Column bench reads a 1 and a 0 at 60 mV | at most 0 bits | 0 bits | tt refsel=0 | met, schematic |
| BLS against a 0.61 V bitline at the end of C2, refsel 3 | at most 5 mV | 3.8169 mV | ss_cold | met, schematic |
| Worst tap of the VREF ladder against its ratio of VDD, with mismatch | at most 2 mV | 0.67294 mV | tt sample 9 | met, schematic |
| Smallest break-before-make gap of the phase lines | at least 100 ps | 108.24 ps | fs_cold | met, array extracted |
| EN to VREF within 2 mV at the 5/12 tap | at most 150 ns | 21.74 ns | ff_hot | met, schematic |
| EN and BOOST to VREF within 2 mV, worst of four 37 MHz ripple phases at BOOST fall | at most 80 ns | 71.622 ns | ss_cold | met, schematic |
| Peak VREF deviation with 100 mVpp at 37 MHz on VDD, 5/12 tap | at most 6 mV | 5.1538 mV | ff_hot | met, schematic |
| Reads at 15 mV with 100 mVpp VDD ripple synchronous with CLK | at most 0 bits | 0 bits | ss_cold dv_mv=15 refsel=3 | met, array extracted |
| Reads at 15 mV with 100 mVpp VDD ripple at 37 MHz | at most 0 bits | 33 bits | ss_cold dv_mv=15 refsel=3 | missed, array extracted |

The array's own configuration (DRC in the kit's deck, LVS, capacitance extraction and a read of
the array alone with source phases):

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Two back-to-back reads of one pattern at 60 mV, array alone with source phases | at most 0 bits | 0 bits | tt refsel=0 | met, extracted |
| Latch resolution after SAE on the first read, worst column, array alone | at most 0.5 ns | 0.76935 ns | ss_cold refsel=0 | missed, extracted (stretch) |
| Sense-amplifier array area, reported only | reported | 8877.7 um2 | the bounding box of sa_array | measured, extracted |

The model, the sequencer's self-checking bench, reset test and flow, and the datasheet are not
built yet, so their rows are not measured, and they are listed in `signoff/pending`.

Other figures of the same run: active power 1.092 mW at tt, of which the sequencer takes 0.28 mW
(236 uA); power-down current 4.89 uA at ff_hot and 105 C, of which the sequencer leaks 2.1 uA;
the CLK-to-SAE delay is 0.70 to 1.29 ns over the corners (read bench); each read takes 42 to
56 fC from VREF (q_read_fc, the last of eight reads); VREF's error at READY is at most 0.11 mV
against the replica ladder; with 37 MHz ripple at ss_cold, refsel 3, DOUT is within 0.08 VDD of
its final level at every sample.

## CPU time

The CPU time of that run, from `scripts/run_times.tcl` (each run's wall time on one thread, with
eight runs sharing eight cores), is below. The whole CI took 1713 s on 8 cores. DRC, LVS,
extraction and the two planted faults are not in the table and took about 40 s more.

| Bench | Runs | CPU time (s) | Longest run (s) |
|---|---|---|---|
| column | 10 | 116 | 12 |
| offset | 200 | 6430 | 72 |
| pd | 5 | 554 | 113 |
| phase_gap | 5 | 124 | 26 |
| power | 1 | 98 | 98 |
| read | 10 | 1778 | 185 |
| ripple_37mhz | 6 | 1256 | 224 |
| ripple_sync | 6 | 618 | 108 |
| switch | 5 | 10 | 3 |
| vref_ratio | 10 | 7 | 1 |
| vref_settle | 5 | 103 | 23 |
| wake | 5 | 795 | 181 |
| array_read | 6 | 189 | 33 |
| total | 274 | 12078 | 224 |

The total of 12,078 CPU-s is 78 CPU-s (0.7%) over the budget of 12,000 CPU-s. The same benches
added up to 12,360 CPU-s on commit 59bca98, and to 11,446 CPU-s in a second clean-clone run of
commit 1c14744 (the same circuits, no shared folder beside it, every figure identical), so the
total moves by several percent from run to run. At two runs at a time on a two-core machine
12,078 CPU-s is about 100 minutes. Runs sharing the cores take
longer than alone: one offset run at tt took 17 s alone against 32 s in CI. The levers taken so
far, each measured with one bench at one corner, are these.

| Lever | Measured | Effect |
|---|---|---|
| Trapezoidal integration | read bench at tt, 68539fe: 502 s a run with gear, 386 s with trap, figures within 2% (kickback within 8%) | about -23% on every bench |
| Boost window, N_MIN 16 to 8 | wake bench at WAKE = 0: READY 85.6 ns after PD falls against 165 ns | about 90 ns less in every whole-macro run |
| Wake rows at the floor | wake bench now runs at WAKE = 0 and the two repeated rows went | 5 whole-macro runs fewer |
| pd bench: one read, 8-period windows | 176 ns simulated against 326 ns, boost included | about -45% |
| offset: no lead-in, stop at the cycle's end | 10 ns a read against 13.5 ns | about -25% |
| Whole-macro benches start awake | read bench at tt: 203 s a run against 356 s from the wake | about -43% on the read bench; the ripple, pd and power benches start awake too |
| offset: five reads in one transient | tried and dropped: VREF's droop from read to read moved the trip points (doc/failures.md) | none |

The offset bench is over half of the total. Of one offset run alone at tt (17 s), parsing takes
1.4 s and each of the five approximation reads about 3.1 s, of which 0.4 s is its own operating
point; starting the five reads from one operating point is the next lever, worth about a tenth
of that bench. Two benches keep a 50 ps step limit, since the trapezoidal method stopped on
'timestep too small' with a looser one (pd at fs_cold, power at tt).

`make r10` (twenty back-to-back reads at ss_cold, refsel 3, no bench driver) was last run on the
schematic of 32b4fad, before the array was drawn. BLS - VREF 20 ps before each isolation opening lay
between -81.5 and -77.2 mV on both the 100 kOhm column and the 10 kOhm column beside it, within
0.2 mV of each other, for a bitline 60 mV below VREF, so no loss from read to read was seen on the
100 kOhm cell. It has not been run on the extracted array.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 400 MHz read clock |
| RD | in | read request, sampled on rising CLK edges while READY is high; held high, reads run back to back |
| PD | in | power-down and reset, asynchronous; must be high at power-up |
| WAKE[5:0] | in | wake count in units of four periods; READY rises max(WAKE, 8) x 4 periods after the code load, which comes two periods after PD falls |
| REFSEL[1:0] | in | VREF tap: 0, 1, 2, 3 give 1/12, 2/12, 3/12 and 5/12 of VDD (0.1, 0.2, 0.3 and 0.5 V at 1.2 V) |
| BL[7:0] | in | bitlines, never driven by the macro; each is joined to its column only in C2B |
| DOUT[7:0] | out | read data, 1 when BL is above VREF; valid at the end of the 10 ns read cycle and held until the next SAE; 0 in power-down |
| READY | out | high once VREF has settled; low in power-down and after a REFSEL change until the count has run again |
| VDD, VSS | supply | 1.08 to 1.32 V |

The datasheet code for WAKE is 8, the floor N_MIN, which gives READY about 86 ns after PD falls.
Any code below 8 gives the floor, so READY never rises before VREF has settled.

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
