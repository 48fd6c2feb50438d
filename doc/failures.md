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
