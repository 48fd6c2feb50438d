# sulcus-senseamp datasheet

sulcus-senseamp reads eight bitlines of an embedded resistive-memory array on IHP SG13G2. Each
bitline is compared with one shared reference, VREF, by an offset-canceling current-latched sense
amplifier, and the result appears on DOUT at the end of a 10 ns read cycle. VREF comes from a
power-gated rppd ladder with four taps, so the macro draws only leakage in power-down and wakes in
under 100 ns. The offset is cancelled on chip and needs no trim.

## Function

A read takes four periods of the 400 MHz clock. It starts on the rising CLK edge that samples RD
high while READY is high, and DOUT is valid at the end of the fourth period. RD held high gives
back-to-back reads, one every 10 ns. DOUT is 1 when the bitline is above VREF and holds its value
until the next read's sense phase.

| Phase | Time from the RD edge | What happens |
|---|---|---|
| PRE | 0 to 1.25 ns | sense nodes precharged, BLS and RFS on VBIAS |
| C1 | 1.25 to 3.75 ns | each input transistor stores its own threshold on its offset capacitor |
| C2 | 3.75 to 6.25 ns | both sides step to VREF and the bitline is joined to its column |
| SAE | 6.25 to 10 ns | the bitline is let go, the latch resolves and the output latch takes the result |

The bitline is joined to its column only in the second half of C2, through an isolation gate. The
macro never drives it otherwise, and each read takes less than 60 fC from VREF.

PD is asynchronous. While it is high the ladders are off, VREF and VBIAS are parked at ground, DOUT
is held at 0, READY is low and a running CLK is stopped at the pin. PD must be high at power-up,
since it is also the reset. When PD falls the sequencer loads the REFSEL code two periods later,
opens a 20 ns boost window in which a low-resistance ladder brings VREF close to its tap, and
raises READY max(WAKE, 8) x 4 periods after the code load.

REFSEL can change at any time while PD is low. It passes a two-flop synchroniser, and READY falls
on the third rising CLK edge after the change. A read can still start on that edge, since RD saw
READY high there, and every read that started with READY high runs to its end on the old tap with
VSEL, BOOST and VREF unchanged. The new code is loaded, and the boost window opened, on the first
edge that finds READY low and no read in progress. With no read running that is the fourth edge
after the change, and otherwise the edge after the one that ends the last read's SAE, five edges
after that read started. READY rises max(WAKE, 8) x 4 periods after the load. For example, if
REFSEL changes half a period before an RD edge E, the read at E completes on the old tap, READY
falls at E+2, the code loads at E+5, and at WAKE = 0 READY returns at E+37. RD held high resumes
reading on the new tap on the edge after READY rises. A change that REFSEL takes back before the
load moves nothing, but READY stays low for the whole count from the last edge that saw the
change. A REFSEL pulse that falls between two rising edges is not seen.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | read clock, 400 MHz |
| RD | in | read request, sampled on rising CLK edges while READY is high |
| PD | in | power-down and reset, asynchronous, high at power-up |
| WAKE[5:0] | in | wake count in units of four periods; codes below 8 give 8 |
| REFSEL[1:0] | in | VREF tap: 0, 1, 2, 3 give 1/12, 2/12, 3/12 and 5/12 of VDD |
| BL[7:0] | in | bitlines |
| DOUT[7:0] | out | read data, 1 when BL is above VREF, valid at the end of the read cycle, 0 in power-down |
| READY | out | high once VREF has settled; low in power-down and after a REFSEL change until the count has run |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| CLK | 400 MHz, edges of 50 ps through 50 Ohm |
| Input drivers | as strong as an sg13g2 buf_4, since the inputs have no buffer of their own; RD and WAKE are timed as outputs of a register on the same clock, valid at most 1 ns after its edge |
| Bitline source | a cell of 10 or 100 kOhm behind an sg13_lv access device, with 200 fF of bitline |
| Bitline difference from VREF for a correct read | 60 mV |
| VREF | 0.1, 0.2, 0.3 or 0.5 V at 1.2 V (ratiometric to VDD) |
| DOUT load | one sg13g2 buffer input and 10 fF |

## Timing

```
            |<------------- one read cycle, 10 ns ------------>|
CLK      _/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\_
RD       _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (sampled on the first rising edge)
phase     |PRE | C1      | C2      | SAE          |
DOUT     ==================X=========  valid at the end of the cycle, held until the next SAE

PD       ‾‾‾‾\____________________________________________
EN       ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (about 2 ns after PD falls)
BOOST    ________/‾‾‾‾‾‾‾‾\_______________________________   20 ns window after the code load
VREF     ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   within 2 mV about 27 ns after PD falls
READY    __________________________________________/‾‾‾‾‾   max(WAKE, 8) x 10 ns after the code load
```

The WAKE code for the figures below is 0, which gives the floor of 8 x 4 periods. READY then rises
about 86 ns after PD falls and the first read completes within 100 ns. Larger codes give READY
later, in steps of 10 ns.

## Figures

Every figure below comes from the CI run of commit 0bab35f (`.ci/run` on a clean clone), and
each is the worst over the corners tt, ss_cold, ff_hot, sf_hot and fs_cold and over the taps that
its bench runs. Source says where the figure comes from. "Extracted" means the sense-amplifier
array as extracted from its layout, with the ladder, the phase drivers and the routed sequencer as
transistors from their netlists around it. "Schematic" means a block bench without the array.
Offset figures are the mean of 10 fixed-seed mismatch samples. Limits are those of the
specification, and the rows below the area are the project's own.

| Figure | Limit | Value | Worst at | Source | Bench |
|---|---|---|---|---|---|
| Reads of a written pattern at typical | 0 bits wrong | 0 | tt | extracted | read |
| Reads of a written pattern at 60 mV from VREF | 0 bits wrong | 0 | every corner, taps 0 and 3 | extracted | read |
| Latch resolution after SAE at 60 mV | at most 1.5 ns | 1.323 ns | ss_cold, tap 3 | extracted | read |
| Latch resolution after SAE at 60 mV, worst with 100 mVpp ripple | at most 1.5 ns | 1.377 ns | ss_cold, tap 3, 37 MHz | extracted | ripple_37mhz |
| CLK edge to DOUT valid | at most 10 ns | 9.41 ns | ss_cold, tap 3 | extracted | read |
| CLK edge to DOUT valid, worst with 100 mVpp ripple | at most 10 ns | 9.83 ns | ss_cold, tap 3, 37 MHz | extracted | ripple_37mhz |
| Offset sigma, no trim | at most 12 mV | 9.07 mV (82.2 mV^2) | ff_hot, tap 2 | extracted | offset |
| Offset sigma, stretch goal | at most 8 mV | 9.07 mV, missed | ff_hot, tap 2 | extracted | offset |
| Reads at 60 mV with 100 mVpp ripple locked to CLK | 0 bits wrong | 0 | every corner, tap 3 | extracted | ripple_sync |
| Reads at 60 mV with 100 mVpp ripple at 37 MHz | 0 bits wrong | 0 | every corner, tap 3 | extracted | ripple_37mhz |
| Peak kickback on VREF at the far column | at most 10 mV | 9.27 mV | ff_hot, tap 3 | extracted | read |
| First read after PD falls, complete | at most 400 ns | 96.4 ns | ss_cold | extracted | wake |
| First read after PD falls, correct | 0 bits wrong | 0 | every corner | extracted | wake |
| VREF error at READY | at most 2 mV | 0.130 mV | sf_hot | extracted | wake |
| Power-down current at 105 C | at most 5 uA | 4.91 uA | ff_hot | extracted | pd |
| VREF while PD is high | at most 5 mV | 0.026 mV | ss_cold, 105 C | extracted | pd |
| DOUT while PD is high | 0 bits high | 0 | every corner | extracted | pd |
| Active power, 10 kOhm cells at the 0.2 V tap | at most 1.1 mW | 1.058 mW | tt, 1.2 V | extracted | power |
| Model wake time against the transistors | at most 10 % | 2.10 % | ss_cold | model | model |
| Read yield over 10,000 columns at 60 mV (stretch) | reported | 100 % | every corner | model | model |
| Sequencer bench around the model | 0 failed checks | 0 of 3517 | | RTL | seq_bench |
| Sequencer reset test, unknown outputs | 0 | 0 | | netlist | seq_reset |
| Sequencer routing violations | 0 | 0 | | flow | seq_flow |
| Sequencer setup slack, 5% derate | at least 0 ns | 0.056 ns | fast | flow | seq_flow |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.066 ns | fast | flow | seq_flow |
| Sense-amplifier array area | reported | 8878 um2 | | layout | sa_array |
| DOUT transitions outside SAE | 0 | 0 | every corner | extracted | read |
| Power-down current with CLK running, above CLK stopped | at most 0.5 uA | 0.177 uA | ff_hot, 105 C | extracted | pd |
| READY after PD falls, WAKE = 0 | at most 100 ns | 85.9 ns | ss_cold | extracted | wake |
| Input-device current 100 ps after SAE | at least 5 uA | 12.6 uA | ss_cold | schematic | column |
| One column reads a 1 and a 0 at 60 mV | 0 bits wrong | 0 | every corner | schematic | column |
| BLS against a 0.61 V bitline at the end of C2 | at most 5 mV | 3.96 mV | ss_cold | schematic | switch |
| Ladder tap against its ratio of VDD, with mismatch | at most 2 mV | 0.550 mV | tt | schematic | vref_ratio |
| Break-before-make gap of the phase lines | at least 100 ps | 140.9 ps | fs_cold | extracted | phase_gap |
| EN to VREF within 2 mV, 5/12 tap | at most 150 ns | 21.7 ns | fs_cold | schematic | vref_settle |
| EN and BOOST to VREF within 2 mV, 37 MHz ripple | at most 80 ns | 71.2 ns | ss_cold | schematic | vref_settle |
| VREF deviation with 100 mVpp at 37 MHz | at most 6 mV | 5.15 mV | ff_hot | schematic | vref_settle |
| Reads at 15 mV with ripple locked to CLK | 0 bits wrong | 0 | ss_cold, tap 3 | extracted | ripple_sync |
| Reads at 15 mV with ripple at 37 MHz | 0 bits wrong | 13 of 80, missed | ss_cold, tap 3 | extracted | ripple_37mhz |
| Latch resolution at 60 mV, ripple locked to CLK | at most 1.5 ns | 0.973 ns | sf_hot, tap 3 | extracted | ripple_sync |
| CLK edge to DOUT valid, ripple locked to CLK | at most 10 ns | 9.32 ns | ss_cold, tap 3 | extracted | ripple_sync |
| Latch resolution at 60 mV, ripple at 37 MHz | at most 1.5 ns | 1.377 ns | ss_cold, tap 3 | extracted | ripple_37mhz |
| CLK edge to DOUT valid, ripple at 37 MHz | at most 10 ns | 9.83 ns | ss_cold, tap 3 | extracted | ripple_37mhz |
| Two reads of the array alone with source phases | 0 bits wrong | 0 | tt, ss_cold, ff_hot | extracted | array_read |
| Latch resolution on the array alone (stretch) | at most 0.5 ns | 0.748 ns, missed | ss_cold, tap 0 | extracted | array_read |

Other figures of the same run, with no limit of their own: the sequencer takes 0.251 mW of the
active power and leaks 2.36 uA of the power-down current at ff_hot and 105 C. CLK to SAE is 0.73
to 1.35 ns over the corners (read bench) and 1.54 ns at most with 37 MHz ripple at ss_cold. Each
read takes 33 to 55 fC from VREF (read bench). The sequencer's enables leave it 1.23 ns after
their CLK edge at the latest at the slow corner and 0.51 ns at the fast one, and spread by
0.51 and 0.21 ns (seq_flow). The model's wake time is within 0.11 to 2.10 % of the transistors'.
Offset sigma is split by corner and tap into its mean, the part within the macro and the part
common to the macro in the README's offset split.

## Curves

The plots are made by doc/plots.gp (gnuplot) from the data that scripts/plot_data.tcl gathers
out of a sign-off run's folder. `make plots` does both for the last run, and the ones here come
from the CI run of commit 0bab35f.

![VREF wake](wake.png)

VREF after PD falls at the 5/12 tap with WAKE = 0, at tt and ss_cold (model bench). The solid
lines are the transistor run of the ladder with the extracted array as its load and the
sequencer's own timing, and the dashed lines are the model with the parameters fitted at the same
corner. The notch at about 25 ns is the boost switches' charge when BOOST falls.

![Offset sigma](offset.png)

Offset sigma over the eight columns at each tap and corner (offset bench, extracted array), the
root of the mean variance of 10 mismatch samples. The worst is 9.07 mV at ff_hot.

![Sense time](sense.png)

Time from SAE to the falling output at 10% of VDD against the bitline's difference from VREF
beyond the column's own offset (model bench, extracted array), with the model's fit
t = t0 + tau_L ln(VDD/|dV|) at each corner.

![One read](read.png)

The second of eight back-to-back reads at tt on the 5/12 tap (read bench, extracted array).
Columns 0 and 1 read opposite values, and the pattern flips from read to read, so DOUT0 rises
and DOUT1 falls about 1 ns after SAE.
