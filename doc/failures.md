# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Column: slow 0-reads at ff_hot with the cancel foot on CAN
With the cancel foot gated by CAN, COM floated during C2 and charged to about 0.3 V. When SAE
grounded it, both inputs were pulled down by about 120 mV, and a 0-read at ff_hot, refsel 0, took
1.35 ns. The hold foot is now gated by PREIB, so COM stays grounded from C1 to the end of SAE
(column bench, schematic: 0.25 ns at the same corner).

## Column: equaliser off at ss_cold
A 0.13 um equaliser did not conduct at ss_cold with OUT and OUTB near 0.6 V, and OUT - OUTB at the
end of C1 reached 82 mV. The equaliser is now a transmission gate with a 0.5 um NMOS and a 0.25 um
PMOS (column bench, schematic: 0.2 mV).

## Column: too little input current at the end of C1 with 25 fF of C_SA
With 25 fF offset-storage capacitors only about 1.2 uA flowed in each input device at the end of
C1, and a 0-read at ff_hot, refsel 0, took 1.29 ns. C_SA is now about 40 fF, and an SAE-gated
boost device lifts IN and INB by about 0.1 V when SAE rises.

## Macro: VREF kickback at refsel 3
The first whole-macro read at tt showed 26 mV of kickback on VREF at the far column at refsel 3
(5 mV at refsel 0), against a limit of 10 mV, and VREF sat 17.7 mV below its cycle mean when RFS
opened. Two causes were found with a block bench (benches/vref_kick.sp: the real array, drivers
and ladder with source enables). VBIAS shared the ladder with VREF, so the 0.55 pC that the
offset-storage capacitors pull from VBIAS in C1 moved the taps, and VREF followed by 15 to 20 mV.
The charge that VREF itself delivers in C2A is also about 34 fC a read, far above the 1 fC a column
that the plan assumed, which was a 15 mV step on 2.36 pF. VBIAS now has its own 24 kOhm string with
7.1 pF, and VREF's ladder is 9.6 kOhm with 8.3 pF and no series resistor (vref_kick, schematic:
at most 4.3 mV peak and 2.7 mV at the RFS opening, every corner and tap). The ladders now draw
175 uA at tt, about 0.21 mW against the plan's 0.12 mW line.

## Benches: comparison operators in ngspice control blocks
`if d0 > vh` in a .control block is read by ngspice as an output redirection and stops the run
with "ambiguous output redirect". The benches use `gt` and `lt`.

## Macro: reads at 15 mV with synchronous ripple at ss_cold
With each bitline moved 15 mV towards VREF (the 60 mV less the 45 mV offset allowance) and 100 mVpp
of ripple locked to CLK, the first read after wake at ss_cold, refsel 3, read all four 1s as 0
(ripple_sync, schematic, first attempt). Later reads were right, but their 1-reads took 0.71 ns
against 0.2 ns at 60 mV.

The second attempt traced two reads of columns 0 and 1 at ss_cold, with and without the ripple
(ripple_sync deck with BLS, RFS, IN, INB, VBIAS and the phase lines saved). VBIAS at the end of C1
was 299 mV in the first read and 313 mV in the second, the same on both sides of a column, so it
did not cause the miss. Without ripple, IN - INB at SAE was +15.6 mV for the 1 and -19.6 mV for
the 0. With ripple it was +7.9 mV and -27.3 mV, a shift of about 8 mV towards 0 on both columns,
and the 1 was lost. The shift came from the two openings. REFR fell about 150 ps before ISO,
because ISO_EN passed an AND gate in the sequencer and REFR_EN came straight from its flop. RFS
and INB then floated alone while the supply was rising by some 18 mV after its minimum, and they
followed it through the PMOS junctions and the precharge device, while BLS was still held by the
bitline. Both enables now come from the same flop through the same kit AND gate, whose second
input is static at that edge.

The third attempt reran the same trace with that sequencer, still on the ladder without the boost. IN - INB at SAE was +17.5 mV and
-17.4 mV in the first read and +20.2 mV and -14.8 mV in the second, and every read was right.
The row is judged again in the sign-off run.

## Benches: a measure on an expression
`meas tran x find v(a)-v(b)` is refused by ngspice ("no such vector"). The benches measure a vector
made first with `let`.

## Ladder: boost at a fifth of the main resistance
A boost ladder of a fifth of the main ladder's resistance settled VREF with a 7 ns time
constant, because VBIAS charges through the same lower units, and left VREF 26.6 mV short when
BOOST fell at ss_cold (vref_settle, schematic). The boost ladder is now a tenth of the main one,
about 960 Ohm, and draws about 1.25 mA at tt while BOOST is high.

## Ladder: boost dummies and the footer
Half-width dummies driven from the boost switches' NAND output turned on before their switch had
closed and were refilled from the tap. Each dummy gate is now the NOR of its switch gate and the
inverted enable, so it turns on after the switch closes and stays off in power-down. A slow ramp
on the switch gates, tried first, let the footer open while a switch still conducted, and VREF
overshot by about 8 mV. With the idle boost ladder at ground, its switches would have leaked
about 2 uA out of VREF at ff_hot, so an NMOS footer now holds the idle boost ladder at VDD, where
the switches are reverse-biased. Its turn-off is delayed by two long inverters so that the taps
cannot rise before the switches have closed.

## Ladder: ripple frozen at BOOST fall
With the boost taps at the main ladder's ratios, the 37 MHz ripple state frozen at BOOST fall
and the 4 mV left at the end of the window gave a settling time of 73 to 77 ns at ss_cold. The
boost ladder's top unit is trimmed so that every boost tap sits 0.9% above the main one, which
brings VREF to its final value when BOOST falls (65.9 ns with ripple at ss_cold, vref_settle,
schematic).

## Ladder: ratio error with 2 um units
With main-ladder units 2 um wide, one of ten fixed-seed mismatch samples at tt gave a 2.30 mV
error at the 5/12 tap against its ratio of VDD (vref_ratio, schematic), over the 2 mV row. The
units are now 5 um wide at the same resistance, which halves the spread (1.46 mV worst of ten at
ss_cold).

## Layout: first array drawing
Several slips were met while drawing the array. The kit's transistor generator with its default
vias broke Metal2 spacing and the Metal1 and Metal2 minimum area on small devices, so the
devices are drawn without them and the script adds its own. Magic reads a cell that it finds on
disk before creating a new one, so a leftover column cell doubled every device; the build now
deletes old cells first, and two builds must never share build/layout. A TopMetal1 lead that
left its capacitor's top plate broke TM1.a. In the first extraction every column read 0, since
INB's stubs ran beside SAE's and picked up 2.6 fF against 0.4 fF on IN; both sides of each pair
now have equal stubs on matching tracks. DOUT stuck at 0 at ss_cold while the sensing inverters'
inputs carried 24 fF of wire beside CAN and CANB, and those wires are now short.

## Layout: wiring slowed the latch and loaded VREF
The first drawn array, a strip of one device per row with a Metal3 track per net, put 13 to
14 fF of wire on OUT and OUTB, 10 fF on BLS and up to 306 fF on the phase lines (SAE). With it,
the read bench at tt gave a sense time of 1.77 ns against 1.5 ns, each read took 49 fC from
VREF against 20 fC on the schematic, and kickback was 18.6 mV (extracted). The array was drawn
again as rows of devices with Metal2 channels between them. OUT and OUTB now carry 8.1 and
9.5 fF, BLS and RFS 6.5 fF, SAE 90 fF and the other phase lines 22 to 76 fF, and the area fell
from 19,758 to 9,017 um2 (array_read, ss_cold: 0.96 ns against 1.10 ns).

## Drivers: break-before-make gap on the drawn array
Loaded with the drawn array instead of 80 fF each, the phase drivers left only 85 ps between
SAE turning off and BIAS turning on at fs_cold (phase_gap, extracted). SAE's output stage is
now twice the size of the others, which gives 114 ps at fs_cold.

## Macro: reads at ss_cold on the extracted array
On the schematic the latch resolved 0.36 ns after SAE at ss_cold. On the extracted array it is
the slowest part of the read, and at ss_cold DOUT is not always valid at the end of the 10 ns
cycle (read bench, extracted). The first drawn array gave 1.77 ns at tt already. The redrawn one
gave 1.41 and 1.69 ns at ss_cold, refsel 0 and 3, and 28 and 37 of 64 bits wrong there, since
DOUT came about 2.2 ns after SAE, 1.1 ns after the outputs had resolved. The third attempt moved
IN away from SAE (0.8 fF of coupling kicked IN up by some 17 mV when SAE rose) and evened OUT and
OUTB (8.7 and 8.2 fF of wire against 8.1 and 9.5), shortened SAE's first driver stage from 1 to
0.5 um (CLK to SAE 1.31 ns against 1.52 ns), and widened the output latch's sensing inverters
from 0.3 to 0.5 um. That left 0 and 4 wrong bits at refsel 0 and 3, but the sense time grew to
1.67 and 1.96 ns with the larger inverter gates on the outputs. The cause left is the wire on OUT
and OUTB in a latch core of separate devices. The next step is a compact core with shared
diffusion.

The fourth attempt drew the latch core mirror-symmetric (next entry) and came out slower, 2.02 ns
and 12 wrong bits at ss_cold, refsel 3, because the twisted tracks put 9.1 to 9.2 fF on each
output. The fifth attempt took the cause from the other side: the falling output is discharged
by the input pair, whose gates sit just above threshold after cancellation, so the input boost
devices grew from 0.5 to 1.5 um. On the symmetric layout this gave 1.29 ns, a 9.8 ns cycle and no
wrong bit at ss_cold, refsel 3 (read bench, extracted), with 1.0 um giving 1.57 ns. Active power
rose from 1.084 to 1.090 mW at tt and the phase gap stayed at 110 ps at fs_cold.

## Macro: DOUT late with 37 MHz ripple at ss_cold
With the faster latch core, the CI run of 59bca98 (made without the shared folder beside it) still
read 12 of 80 bits wrong at ss_cold, refsel 3, with 100 mVpp of ripple at 37 MHz, and 41 with the
bitlines 15 mV from VREF. The latch decided every read right. A trace of columns 0 and 1 (the same
bench with the output latch's nodes and the SAE path saved, extracted array) showed DOUT crossing
half of VDD up to 4.01 ns after the CLK edge that starts SAE, against the 3.75 ns left in the
cycle, in the two reads where the ripple had VDD at about 1.03 V. From that CLK edge the path took
0.92 ns to SAE_EN, 0.58 ns through the SAE driver, 0.78 ns until the falling output reached
0.35 V and 1.73 ns more through the output latch: 0.63 ns to raise ON through its 0.5/0.5 um PMOS
and about 0.3 ns for each NAND stage after it. The output latch's nodes carry 5 to 12 fF of drawn
wire each (ON 8.3 fF, QB 12.5 fF), so its small devices set its delay. The DC switching point of
its sensing inverter is 0.50 VDD at ss_cold, not the 0.35 VDD that its comment gave.

A scratch bench of the output latch alone, with those loads and the traced output ramps, gave
1.62 ns from the output at 0.35 V to DOUT. The first attempt made the sensing inverters 1.0 um
NMOS and 0.6/0.3 um PMOS (switching point 0.49 VDD at ss_cold, 0.38 VDD at ff_hot) and doubled
the set, clear and NAND devices (1.24 ns in the scratch bench), and cut SAE's first driver stage
from 0.5 to 0.4 um. The drawing script refused a 0.13, 0.2 or 0.25 um PMOS in the sensing
inverter for Metal1 spacing beside X. On the extracted array at ss_cold, refsel 3, the cycle came
to 9.40 ns against 9.80 ns (read bench), the 37 MHz bench read no bit wrong (cycle 9.90 ns) and
the synchronous-ripple bench none at 15 mV either, but active power at tt rose from 1.090 to
1.116 mW, over its 1.1 mW limit. The second attempt put ON and OBN next to SETB and CLRB in the
stacks, widened only the devices on a read's path by a quarter and cut the rest to 0.3 um: the
37 MHz bench read no bit wrong at ss_cold with DOUT barely past half of VDD at the sample, and
active power was 1.105 mW.

The cause of the power was in the sensing inverters: during both cancel phases OUT and OUTB sit
at about half of VDD (0.55 to 0.61 V at tt, read bench), right at the inverters' switching point,
so both inverters of every column conducted for some 2.5 ns a read, and a stronger PMOS conducted
more. The third attempt gave each inverter's PMOS a header that CAN turns off (0.8/0.13 um, with
the inverters at 1.0 um NMOS and 0.8/0.3 um PMOS), kept the read-path devices doubled and the
others at 0.3 um. Holding the headers on in a copy of the extracted power run gave 1.124 mW against
1.102 mW with them, so they save 22 uW. The headers' gates slowed CAN, and the gap from CAN's off
edge to REFR's on edge fell to 98.5 ps at fs_cold (phase_gap bench, limit 100 ps); CAN's output
stage went from 4 to 6 um and its first stage from 0.8 to 0.7 um, which gave 108 ps. Sharing
the header's diffusion with its PMOS broke Metal1 and Via1 spacing beside PS, so the headers took
the places of the core PMOS row's end dummies, with their own track. Three more cuts were measured
with one bench at one corner each: 1.5 times instead of twice on the read path (1.096 mW, DOUT
0.65 VDD at the sample in the 37 MHz bench), smaller inverters (1.098 mW, 0.72 VDD), and the VREF
ladder's units 3% longer (9 uW less, kickback 9.26 mV against 9.13 mV at ff_hot, refsel 3, boosted
settling 71.6 ns against 70.4 ns at ss_cold). The design keeps the third attempt's sizes with the
longer ladder units. In the CI run of 62ab4a5 the cycle at ss_cold, refsel 3, is 9.47 ns (read
bench), the 37 MHz bench reads no bit wrong there with DOUT within 0.08 VDD of its final level at
every sample, active power at tt is 1.092 mW and kickback 9.26 mV at ff_hot, refsel 3. The sense
time rose to 1.42 ns at ss_cold, refsel 3, since the inverters' gates add to OUT and OUTB. With the bitlines 15 mV from VREF and 37 MHz ripple, 33 bits stay wrong at ss_cold: the
latch itself takes 2.4 to 2.6 ns there in the supply's low phase.

## Macro: systematic offset at ss_cold on the extracted array
The offset bench on the extracted array gave os_ms of 30 to 60 mV^2 at tt, ff_hot and fs_cold,
62 to 112 mV^2 at sf_hot, and 350 to 700 mV^2 at ss_cold (CI run of 66d952a, ten samples a tap,
DOUT sampled 9 ns after the read starts). Without mismatch every column at ss_cold, refsel 3,
tripped 13.75 mV above VREF, and sampling DOUT at 10 or 13 ns gave the same figure, so it is a
real offset and not a late DOUT. In that run OUT carried 8.67 fF of wire and OUTB 8.14 fF. Both
outputs fall together after SAE before the latch separates them, and at ss_cold that takes long
enough for the lighter OUTB to cross the output latch's threshold first. Adding 0.53 fF to every
OUTB in a scratch copy of the extraction moved the trip point to 8.75 mV. The bench now samples
DOUT at the end of the 10 ns cycle, and the CI run of 7dc0fa0 gave 181 mV^2 at ss_cold, refsel 3,
and 22 to 112 mV^2 elsewhere.

The couplings of column 3 showed more than the OUT/OUTB difference: X carried 7.95 fF against
Y's 7.12, X-COM 1.81 fF against Y-COM 0.47, OUT-SAE 0.096 fF against OUTB-SAE 0.003, and X-CAN
0.20 fF against Y-CAN 0.69. The core was redrawn mirror-symmetric about the column's centre
line: mirrored rows with the single devices on the axis, twisted track pairs for OUT/OUTB, X/Y
and IN/INB that swap at the centre line, mirrored Metal3 risers, and the phase lines brought in
at the column edges. Of eight recorded layouts, the first mirrored one gave 3.75 mV, adjacent
twisted tracks 8.75 mV (OUT-OUTB coupling rose to 3.7 fF), and the final one 1.25 mV on every
column at ss_cold, refsel 3, the bench's resolution (offset bench, extracted, no mismatch).
With mismatch, four samples at ss_cold, refsel 3 gave 42 mV^2 against 181 before.

## Benches: offset reads in one transient
The five approximation reads of the offset bench were run back to back in one transient, stopped
at each read's end to set the source lines for the next (tt, no mismatch: 24 s against 35 s a
run). The trip points moved from read to read, though. At ss_cold, refsel 3, with every source
line held at one level, columns at 5 and 12.5 mV above VREF read 0 for the first two or three
reads and 1 after that, because VREF droops by a few millivolts over back-to-back reads while the
levels are set against its idle value. The offset bench therefore keeps one transient a read,
each from the idle operating point.

## Benches: awake start and the output latches
The whole-macro benches other than wake now start from the sequencer's idle state after a wake,
held by initial conditions on its flops. At ss_cold the operating point then left six output
latches at about 0.85 V, between their states, and DOUT drifted through the first read
(8 transitions outside SAE, read bench). The latches are now cleared by initial conditions too,
as LATRST leaves them after power-down, and every awake bench checks READY and DOUT before the
first read and stops if either is off. ngspice rejects an expression on a node that is not there,
and signoff counts a skipped node as an error, so the latch nodes are named as extracted only.

## Benches: offset operating point at ss_cold
With the boost devices at 1.0 um, one of four offset runs at ss_cold, refsel 3, stopped at its
first transient. The operating point had failed through gmin and source stepping, with a
singular matrix at bitline 2, which hangs only on devices that are off at the first iteration.
More iterations a step or more gmin or source steps made it fail in more reads. A 1 TOhm shunt on
every node (ngspice's rshunt, in the offset bench only) let every read converge, and it adds a
few nanoamperes over the whole circuit.

## Phase drivers: SAE against PRE behind the routed sequencer
With the routed sequencer in the phase_gap bench, its clock tree and wires spread the phase
enables by up to 0.55 ns at the slow corner (the flow's skew figure), and at fs_cold the gap from
SAE turning off to PREIB turning on fell to 88 ps, and from PREOB turning off to SAE turning on
to 99 ps, against 100 ps. The first attempt lengthened PREIB's first NMOS from 1 to 1.3 um and
PREOB's from 1.4 to 1.7 um, and widened PREOB's first PMOS and second NMOS to hurry its off
edge. It gave 139 ps at fs_cold, but at ss_cold PREOB's on edge came more than 2 ns after its
CLK edge, outside the bench's window, which also shortens the output precharge. The second kept
PREOB's 1.4 um with the wider devices (143 ps at fs_cold, 173 ps at ss_cold). With the sequencer
of the next entry, PREI_EN rises from the same flop as SAE_EN falls, and SAE to PREIB is 208 ps
at fs_cold with the 1 um NMOS, so PREIB is back at 1 um. The narrowest gap is now PREOB turning
off ahead of SAE, 138 ps at fs_cold (phase_gap bench, extracted array, routed sequencer).

## Sequencer: power of the routed netlist
The routed sequencer, with its clock tree and wire loads, put the macro at 1.159 mW at tt against
the 1.1 mW limit (power bench), where the Yosys netlist had given 1.092 mW. The sequencer took
0.350 mW of it. Thirteen runs of the flow with other utilisation, placement density and clock
buffers brought it from 1.225 to that 1.159 mW and no further. The logic was then cut, each step
measured with a sequencer-only bench at tt and the flow's slacks:

- Both always-open clock gates as AND2 gates, READY on the gated clock, two phase flops merged:
  the falling-edge tree came 75 ps earlier and CAN_EN missed the slow corner's window (hold
  -0.033 ns). Dropped.
- The falling-edge gate back to an ICG, and the second REFSEL stage on the gated clock: about
  1.086 mW, but 0.7 ps of hold slack at the slow corner and 99 ps of phase gap at fs_cold.
  Dropped for margin.
- As the second, with the read chain cut from ten flops to six (two on rising edges, four on
  falling ones): 1.056 mW, of which 0.248 mW is the sequencer, with 41 ps of hold slack and
  99 ps of setup slack.

The third is the design. A random comparison of the old and new logic over some 25,000 reads
with REFSEL changes and power-downs found no difference on a known output.

## Model: step at BOOST fall at ss_cold
The model's main-ladder recovery is one exponential from the step at BOOST fall. At ss_cold,
VREF recovers past its final value by about 1.5 mV within 3 ns and comes back over some tens
of nanoseconds (step run of the model bench), so a fit over the whole recovery gave a time
constant far too long. The fit now takes the points up to the first crossing of the final
value. The model's wake time is then within 1.9% of the transistor run at ss_cold, the largest
error of the five corners (model bench, schematic ladder).

## Sequencer: clock trees on the phase flops
The first CI run with the routed sequencer (commit e0fe36d) missed three rows. With 37 MHz
ripple at ss_cold and 60 mV bitlines, 4 of 80 bits were wrong, as DOUT of the read in the
supply's low phase settled 38 ps after the cycle's end with CLK to SAE at 1.77 ns (1.29 ns on the
Yosys netlist). The flow had put a two-level tree of buf_1 behind each clock gate, though the
phase flops are only six on the rising and four on the falling clock. Those two clocks now have
no tree, the release synchroniser moved onto the ungated clock so that its recovery path to the
falling-edge flops still fits in half a period, and the phase windows moved down by 0.25 ns at
the slow corner and by 0.1 ns at the fast one, a little wider at the slow corner (0.7 against
0.65 ns) and 0.2 ns tighter at its late side. CLK to SAE is then 1.47 ns in that read, and every
bit is right with 111 ps to spare (ripple_37mhz at ss_cold, refsel 3).
Power-down current at ff_hot and 105 C was 5.07 uA against 5 uA, since the flow's buffers on the
ten inputs and the tree leak about 0.17 uA more than the Yosys netlist. Without the two trees it
was 5.03 uA, and without the input buffers as well 4.92 uA (pd bench), every input coming from a
strong driver of the chip.
The wake bench stopped at tt on 'timestep too small' at the supply's inductor during the first
read. It now keeps a 50 ps step limit like the power and pd benches, and runs to the end in 174 s.

## Array: the input net's Metal1 as the boost devices' junction
The boost devices XMKB and XMKR have source and drain on one net, IN or INB. Magic writes such
a device as one terminal carrying one diffusion's area and a second terminal of zero length, and
ext2spice fills that second terminal with the whole net's Metal1 area and perimeter the first
time it meets the net. Both devices came out with as=6.058p ps=49.72u against 0.51p and 3.68u
drawn, so every IN and INB carried about 5.5 fF of junction that is not drawn and that leaks at
the hot corners. The shorted dummies on VSS and VDD showed the same, harmlessly. No drawing
avoids it while source and drain share a net (a one-device layout with a 20 um strap gave
as=13.45p, and joining both sides in diffusion only moved the area to the drain). The array is
now signed off on Magic's extraction with those terminals given the drawn diffusion of the
other side (scripts/drawn_junctions.tcl), and scripts/terminal_areas.tcl fails the build when
any terminal of that netlist exceeds what its drawn diffusion can hold.

## Sequencer: bench edges that never started a read
The sequencer bench's cases with PD in mid-read lowered RD in the same time step as the sampling
edge. Icarus ran that before the edge reached the phase flops through the clock gate's cells, so
no read started and PD always met an idle sequencer. A monitor that every RD edge seen with READY
high starts a read showed it with five failures. RD now falls 0.1 ns after the edge.

## Sequencer: a REFSEL change inside a read
A REFSEL change could move VSEL and BOOST inside a read that READY had accepted, since the edge
that loaded the new code only looked at the synchroniser and not at the read chain. A read
started one edge before that load saw VREF move to the new tap in C1, and one started two edges
before it in C2 with RFS connected, and DOUT was wrong with no flag. READY now falls on the first
edge that sees the change, a read can still start on that edge, and the new code and the boost
window load only on an edge that finds READY low and no read left. The sequencer's own
testbench had checked for the hazard itself (VSEL following the new code inside a read) and now
checks that VSEL and BOOST hold through it.

## Sequencer: the code load on read_busy
The first cut of the REFSEL mend took the code load from read_busy and late. The flow then put a
buf_1 on read_busy for its added load, and that buffer sat in read_busy's path to PREI_EN. PREIB
let go 128 ps later, and the gap from PRE off to CAN on at fs_cold fell from about 143 to 15 ps
(phase_gap, extracted array, limit 100 ps). The load now looks at a flop of its own, read_early
(first or cancel on the falling edge), which with late covers the same edges, and the gap is
141 ps again. Yosys merged a plain copy of read_busy into it, so the copy has a D input of its
own.

## Drivers: SAE earlier for the cycle with ripple
With 37 MHz ripple at ss_cold the cycle took 9.80 ns on the extracted array with drawn junctions,
against a goal of 9.7 ns, and CLK to SAE took 1.47 ns of it. A 1 um first NMOS in the SAE chain
instead of 0.5 um brought SAE 161 ps sooner but the cycle only to 9.72 ns, since the latch then
took 70 ps longer (ripple_37mhz, refsel 3). The gap from PREOB off to SAE on at fs_cold fell from
141 to 14 ps (phase_gap), so the change was dropped.

## Benches: mismatch switched off in one device group
The offset budget switches mismatch off outside one device group with mm_ok=0. The kit's agauss
with zero sigma draws no number, so every later device takes the draw meant for the one before
it. A group run is then a fresh draw, and it compares with the full run only in its statistics,
not sample by sample. Groups whose spread is below the 2.5 mV step of the search read as zero
within a macro, and a sample that moves by one step as a whole shows as about 1 mV of common
offset. The budget treats both as below its resolution.

## Benches: step control of the offset search
A truncation-error factor (trtol) of 50 with a 200 ps step limit moved 3 of 8 trip points at tt,
so 30 was kept, which moved 4 of 80 by one step and none by more. Source stepping for the
operating point settled VREF 1.6 mV off at tt and took 10,236 iterations at ss_cold, so gmin
stepping stays. One operating point for all five reads has no route in ngspice: tran recomputes
it unless uic is given, and uic starts every node without an initial condition at zero, while
the bitline would need about 18 ns to follow a new level.

## Array: toward the stretch offset of 8 mV
Three attempts were made at the stretch row offset_sigma_8mv (64 mV^2 at every corner and tap,
extracted array), each judged with the offset bench at one corner and the read-path benches at
their worst corner (signoff sim).

1. The latch NMOS pair from 1 to 2 um and the diode switches from 0.3 to 0.6 um, where the
   offset budget at sf_hot pointed. At sf_hot, refsel 3, os_ms fell from 73.9 to 23.6 mV^2,
   but ff_hot became the worst corner, 82.2 mV^2 against 83.9 before, with 6.4 to 7.0 mV of
   mismatch within the macro and a mean of -5.3 to -6.3 mV. The latch took longer at ss_cold
   (t_sense 1.071 to 1.323 ns on the read bench, 1.186 to 1.377 ns with 37 MHz ripple, cycle
   9.785 to 9.831 ns), active power rose from 1.029 to 1.058 mW at tt, and 13 bits were wrong
   in the 15 mV ripple row against 16. It was kept, since every locked row holds and the
   worst offset fell.
2. VREF's decoupling from 16.6 to 24.8 pF, since the budget at ff_hot put most of the mean
   in VREF's step at the RFS opening (5.0 mV). The step fell to about 3.5 mV but the offset
   against VREF at the opening moved the other way, so the mean at refsel 3 went only from
   -5.3 to -4.1 mV and the worst os_ms from 82.2 to 81.1 mV^2, while EN and BOOST to VREF
   within 2 mV with ripple took 102 ns at ss_cold against 80 ns. Dropped.
3. The input pair from 1 to 2 um on top of the first attempt, since the budget at ff_hot,
   refsel 3, gave it 4.6 mV within the macro, the cancellation holding its threshold at the
   current that ends cancel 1 and not at the sensing current. The mismatch within the macro
   at ff_hot fell to 5.7 to 6.0 mV, but the mean stayed at -4.9 to -6.4 mV, so os_ms came to
   about 77 mV^2 (mean squared plus within squared over 39 runs), and one run of 40 stopped on
   'timestep too small' at the supply's inductor (ff_hot, refsel 0). Dropped.

The best figure is that of the first attempt, 82.2 mV^2 (9.1 mV) at ff_hot, and the row stays
unmet. What is left at ff_hot is a mean of about -5 to -6 mV that is not VREF's step alone,
and mismatch of the input pair and the latch NMOS in about equal parts (offset budget in the
README).

## Benches: phase_gap's operating point on the 2 um latch
With the latch NMOS at 2 um and the diode switches at 0.6 um, the phase_gap bench stopped at tt
in CI: dynamic and true gmin stepping and source stepping all failed on the operating point,
with singular-matrix warnings on an output node of the array and on a clock node of the routed
sequencer, and the transient's own operating point then failed with 'timestep too small'. The
bitlines hang on devices that are still off at the first iteration, as in the offset bench,
whose 1 TOhm shunt on every node (rshunt) the phase_gap bench now has too. It ran at every
corner with the same gaps (140.95 ps at fs_cold against 140.95 ps before, signoff sim).
