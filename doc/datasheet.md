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
raises READY max(WAKE, 8) x 4 periods after the code load. A REFSEL change while PD is low does the
same: READY falls, the new code is loaded, the boost window opens and the count runs again.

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

FIGURES_TABLE

## Curves

PLOTS_TEXT
