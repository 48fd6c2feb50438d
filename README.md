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

Every figure below comes from one run, `signoff run signoff/senseamp.toml` inside `.ci/run` on a
clean clone of commit 32b4fad (circuits and benches are unchanged since), on the schematic netlists
with estimated wire loads, since no layout has been extracted yet. The sequencer is simulated as its
Yosys netlist of sg13g2 cells at transistor level. Each row is the worst over the corners tt,
ss_cold, ff_hot, sf_hot and fs_cold and the taps it names; offset rows are the mean of 10 fixed-seed
mismatch samples. Limits are the specification's; the last eleven rows are the project's own.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole macro reads a written pattern at typical | at most 0 bits | 0 bits | tt refsel=0 | met, schematic |
| Every read of a written pattern on all columns correct at 60 mV bitline-to-VREF | at most 0 bits | 0 bits | tt refsel=0 | met, schematic |
| Latch resolves after SAE at 60 mV | at most 1.5 ns | 0.36321 ns | ss_cold refsel=0 | met, schematic |
| Read sequence, cycle's clock edge to DOUT valid | at most 10 ns | 8.3547 ns | ss_cold refsel=0 | met, schematic |
| Offset sigma squared after cancellation, all columns, no trim: at most (12 mV)^2 | at most 144 mV^2 | 18.906 mV^2 | ff_hot refsel=2, mean of 10 samples | met, schematic (sigma 4.3 mV) |
| Stretch: offset sigma squared at most (8 mV)^2 | at most 64 mV^2 | 18.906 mV^2 | ff_hot refsel=2, mean of 10 samples | met, schematic (stretch) |
| Reads at 60 mV with 100 mVpp VDD ripple synchronous with CLK | at most 0 bits | 0 bits | tt refsel=3 | met, schematic |
| Reads at 60 mV with 100 mVpp VDD ripple at 37 MHz | at most 0 bits | 0 bits | tt refsel=3 | met, schematic |
| Peak kickback on VREF at the farthest column | at most 10 mV | 4.169 mV | ff_hot refsel=3 | met, schematic |
| First read after PD falls complete | at most 400 ns | 215.47 ns | ss_cold refsel=3 | met, schematic |
| First read after PD falls correct | at most 0 bits | 0 bits | tt refsel=3 | met, schematic |
| READY rises only after VREF has settled (within 2 mV) | at most 2 mV | 0.5103 mV | sf_hot refsel=3 | met, schematic |
| Power-down current at 105 C | at most 5 uA | 3.7175 uA | ff_hot temp=105 | met, schematic |
| VREF parked at ground while PD is high | at most 5 mV | 2.805 mV | ss_cold temp=105 | met, schematic |
| DOUT held at 0 while PD is high | at most 0 bits | 0 bits | tt temp=105 | met, schematic |
| Active power, all columns reading 10 kOhm cells at the 0.2 V tap | at most 1.1 mW | 0.81133 mW | tt refsel=1 | met, schematic |
| DOUT transitions outside SAE | at most 0 transitions | 0 transitions | tt refsel=0 | met, schematic |
| Power-down current with CLK running, less that with CLK stopped | at most 0.5 uA | 0.13486 uA | ff_hot temp=105 | met, schematic |
| VREF error at READY with WAKE = 0, so that N_MIN sets READY | at most 2 mV | 0.5161 mV | sf_hot refsel=3 wake=0 | met, schematic |
| First read after PD falls with WAKE = 0 | at most 0 bits | 0 bits | tt refsel=3 wake=0 | met, schematic |
| Input-device current 100 ps after SAE, column bench | at least 5 uA | 9.6194 uA | ss_cold refsel=0 | met, schematic |
| BLS against a 0.61 V bitline at the end of C2, refsel 3 | at most 5 mV | 1.9439 mV | ss_cold | met, schematic |
| Smallest break-before-make gap of the phase lines | at least 100 ps | 115.63 ps | fs_cold | met, schematic |
| EN to VREF within 2 mV at the 5/12 tap | at most 150 ns | 135.7 ns | ss_cold | met, schematic |
| Peak VREF deviation with 100 mVpp at 37 MHz on VDD, 5/12 tap | at most 6 mV | 5.2157 mV | ff_hot | met, schematic |
| Reads at 15 mV with 100 mVpp VDD ripple synchronous with CLK | at most 0 bits | 4 bits | ss_cold dv_mv=15 refsel=3 | missed, schematic (pending) |
| Reads at 15 mV with 100 mVpp VDD ripple at 37 MHz | at most 0 bits | 0 bits | ss_cold dv_mv=15 refsel=3 | met, schematic |

Open rows, with their best figure and reason, are listed in `signoff/pending`, which CI prints. The
model, the sequencer's flow and reset test, and the array layout are not built yet, so their rows
are not measured.

Other figures of the same run: active power 0.81 mW at tt, of which the sequencer takes 0.29 mW
(239 uA); power-down current 3.7 uA at ff_hot and 105 C, of which the sequencer leaks 1.9 uA; the
CLK-to-SAE delay is 0.73 to 1.44 ns over the corners; at ss_cold, refsel 0, a 1-read resolves in
0.27 ns and a 0-read in 0.36 ns after SAE.

The CPU time of that run, from `scripts/run_times.tcl`, is below. The whole CI took 66 minutes on
8 cores. Every whole-macro run spends about 170 ns of its simulated time waking up, because the
wake floor of 16 counts applies to every bench, and the transistor-level sequencer costs about
2.5 s a nanosecond at tt.

| Bench | Runs | CPU time (s) | Longest run (s) |
|---|---|---|---|
| offset | 200 | 6941 | 67 |
| read | 10 | 5609 | 643 |
| wake | 10 | 5120 | 675 |
| ripple_37mhz | 6 | 4239 | 798 |
| ripple_sync | 6 | 3570 | 667 |
| pd | 5 | 3032 | 702 |
| power | 1 | 506 | 506 |
| column, switch, phase_gap, vref_settle | 25 | 175 | 16 |

`make r10` (twenty back-to-back reads at ss_cold, refsel 3, no bench driver) gave BLS - VREF
20 ps before each isolation opening between -81.5 and -77.2 mV on both the 100 kOhm column and the
10 kOhm column beside it, within 0.2 mV of each other, for a bitline 60 mV below VREF. No loss
from read to read was seen on the 100 kOhm cell. BLS sat about 17 mV beyond its bitline there. At
20 ps before the midpoint of the ISO line the isolation gate is already turning off, so the figure
holds part of its channel charge, which RFS receives too from its copy of that gate. The
differential BLS - RFS was not measured in this run.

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
| `make` | synthesises the sequencer (build/sa_seq.v, build/sa_seq.sp) and writes cells/sa_array.sp |
| `make read` | the read bench at typical, the main job |
| `make test` | the script and logic tests, the own layout rules, then the whole sign-off as CI runs it |
| `make layout` | draws sa_array in Magic (build/layout/sa_array.mag and .gds) |
| `make rules` | the project's own LU.b and wide-metal spacing scripts on the flattened array |
| `make layout-picture` | doc/sa_array_layout.png from the GDS |
| `make crossings` | the block benches at the four corner crossings, outside CI (doc/corners.md) |
| `make r10` | twenty back-to-back reads of a 100 kOhm column beside a 10 kOhm one at ss_cold |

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
| Icarus Verilog | the sequencer testbench, on the RTL and on the netlist |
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
| rtl/ | the sequencer and its synthesis script |
| benches/ | ngspice testbenches |
| scripts/ | measurement and generator scripts (Tcl) |
| tests/ | tcltest tests, the sequencer testbench, and tests/cases with the inputs they use, the planted faults among them |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
