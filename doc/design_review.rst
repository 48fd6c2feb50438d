Design review
=============

The plan was reviewed twice before design work. Each finding below names a failing case, its
severity, the fix that is now part of the design, and the test or run that covers it. Status says
whether that test runs today, and where it does not, why.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25 10

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Status
   * - R1
     - After cancel 1 the diode-connected input pair sits in weak inversion at a fraction of a
       microampere, so a 60 mV 0-read at ss_cold takes several nanoseconds.
     - high
     - Thresholds are stored against VBIAS, one ladder unit below VREF, and both sides step to
       VREF in C2, lifting IN and INB by k x 0.1 V.
     - Column bench prints the input current at the end of C1 and 100 ps after SAE, and
       t_sense for 1-reads and 0-reads; the read bench prints t_sense1_ns and t_sense0_ns at
       every corner.
     - runs
   * - R2
     - With BLS and RFS on VREF during cancellation, the C_SA charge kicks VREF by tens of
       millivolts.
     - high
     - VBIAS takes the C_SA charge, on its own rppd string with 7.1 pF, so that the charge cannot
       move VREF's taps; VREF has 8.3 pF. The first macro run showed that a shared ladder let the
       VBIAS charge through (see the design failures).
     - Read bench kick_mv at every corner, and vref_open_err_mv (VREF_FAR at the RFS opening
       against its idle level) beside it; vref_kick bench (array, drivers and ladder) at every tap.
     - runs
   * - R3
     - A flop or clock gate on the raw CLK draws several microamperes in power-down.
     - high
     - A static NAND of CLK and PD at the pin is the only load on raw CLK; the synchroniser sits
       behind it.
     - pd bench with CLK running and stopped (row pd_clock, at most 0.5 uA apart);
       scripts/clk_loads.tcl counts the loads of raw CLK in the synthesised netlist (tcltest).
     - runs
   * - R4
     - The CLK-to-phase delay was not budgeted, so DOUT came after 10 ns.
     - high
     - PRE lasts half a period and later phases start on falling edges.
     - Read bench t_cycle_ns from the CLK pin at every corner, with clk_to_sae_ns beside it.
     - runs
   * - R5
     - OUT and OUTB float down in C1 and regenerate at ff_hot, spoiling the stored thresholds.
     - high
     - Latch PMOS sources are switched off and OUT, OUTB equalised during C1.
     - Offset bench prints OUT - OUTB at the end of C1 for each column (outdiff_cN_mv).
     - runs
   * - R6
     - OUT and OUTB both low in C1 put a plain SR latch in its forbidden state.
     - medium
     - The output latch is enabled by SAE only.
     - Read bench counts DOUT transitions outside SAE (row dout_quiet).
     - runs
   * - R7
     - At ss_cold the pass gates are near threshold at the top of the bitline range.
     - medium
     - Pass devices are 0.35 um long, where this kit's threshold is lower; transmission gates on
       VREF and BL.
     - Switch bench at ss_cold and fs_cold, refsel 3, BL at 0.61 V (on-resistance and BLS error
       at the end of C2); ripple_sync at ss_cold.
     - runs
   * - R8
     - About 29 flops clocked at 400 MHz exceed the sequencer's power line.
     - medium
     - Registers that are static during reads are clock-gated once READY is high.
     - Power bench prints p_seq_mw and i_seq_ua, the sequencer's own supply.
     - runs
   * - R9
     - READY as a bare count rises before VREF has settled for small WAKE codes.
     - medium
     - Count floor N_MIN in sa_seq.
     - The wake bench runs at WAKE = 0, so the locked wake rows are judged at the floor (the
       project rows wake_floor_settled and wake_floor_read repeated them at WAKE = 0 and were
       removed); the sequencer testbench checks WAKE = 0, 1, N_MIN - 1, N_MIN and 63.
     - runs; seq_bench, the self-checking bench around the model, covers the same codes
   * - R10
     - Back-to-back reads of a 100 kOhm cell recover little of the BLS charge sharing.
     - medium
     - BLS node kept small; every read is judged.
     - make r10: twenty back-to-back reads, a 100 kOhm column beside a 10 kOhm one at ss_cold.
     - run once: the two columns stayed within 0.2 mV of each other over all twenty reads (the
       README gives the figures)
   * - R11
     - Whole-macro runs and 200 offset runs could take far longer than CI allows.
     - high
     - Bitlines start at their levels, four reads a pattern, offset on 10 kOhm cells over five
       reads.
     - CI prints each bench's CPU time and the whole CI time; the README records them.
     - runs

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25 10

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Status
   * - 1
     - A REFSEL change while READY is low lets READY rise with the old code or an unsettled VREF.
     - high
     - sa_seq compares the synchronised REFSEL with the code in use at every clock edge outside
       PD, whether READY is high or low; any difference loads the new code, restarts the count
       and holds READY low.
     - Sequencer testbench cases for a change while READY is high and while it is low, and a
       second change during a restart.
     - runs in make tests
   * - 2
     - The read benches never make DOUT fall, and repeated reads hide a read that does not
       resolve.
     - high
     - The pattern flips after every read and a bench driver moves each bitline while isolation
       is open, so every DOUT moves both ways.
     - read, ripple_sync and ripple_37mhz judge every read, both directions.
     - runs
   * - 3
     - The whole-macro benches use the Yosys netlist without clock tree or routing.
     - medium
     - The whole-macro benches simulate the netlist routed by the stock flow, with its clock tree
       and each net's wire capacitance from the flow's SPEF. The flow's constraints bound the
       CLK-to-phase delay and the skew between phase enables at the slow and fast corners.
     - seq_route, seq_setup_slack and seq_hold_slack rows (seq_flow bench); every whole-macro
       bench on the routed netlist, and the phase_gap bench, which prints clk_to_sae_ns.
     - runs
   * - 4
     - The 60 mV budget has no line for supply ripple.
     - medium
     - VREF's decoupling is 8.3 pF on a 2.3 kOhm tap, so that 100 mVpp at 37 MHz leaves about
       5 mV on VREF, inside the wake floor.
     - Row vref_ripple (vref_settle.ripple_mv at most 6 mV, every corner); rows
       ripple_sync_margin and ripple_37mhz_margin run both ripple benches at ss_cold with each
       bitline 15 mV from VREF, the 60 mV less the 45 mV offset allowance.
     - runs
   * - 5
     - The wake floor N_MIN is never checked against the real VREF settling.
     - medium
     - Wake bench with WAKE = 0, so that N_MIN sets READY.
     - Locked rows ready_after_settle and wake_first_read_correct at every corner, on the wake
       bench at WAKE = 0.
     - runs

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25 10

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Status
   * - L1
     - CI stopped unless the locked limits lay beside the clone, so a clone with nothing beside
       it failed.
     - high
     - The check is gone from .ci/run. ``signoff run`` compares the lock where there is one.
     - .ci/run in a clone with and without the shared folder beside it.
     - runs
   * - L2
     - Kickback was taken against each read's own mean, so the droop of back-to-back reads went
       unseen.
     - high
     - The read bench makes eight back-to-back reads with the pattern flipping, and
       kick_mv is the largest deviation of VREF_FAR from its mean over the 2 ns before the first
       read. vref_droop_mv (idle level less the level just before the last C2) and q_read_fc
       (the net charge that the last read takes through the ladder strap) are printed beside it.
     - read bench at every corner, refsel 0 and 3 (row kickback); tcltest cases for a droop, for
       both orders of the worst read and for a file with no idle level.
     - runs
   * - L3
     - vref_err_at_ready_mv compared VREF_FAR with the loaded tap node, which showed about 7% of
       the real error.
     - high
     - The wake bench holds an always-on replica of vref_gen on the same supply, unloaded, and
       compares VREF_FAR at READY with the replica's VREF.
     - wake bench, row ready_after_settle at every corner.
     - runs
   * - L4
     - At 15 mV with synchronous ripple at ss_cold, the first read after wake read every 1 as 0.
     - medium
     - Traced to REFR opening about 150 ps before ISO, because ISO_EN came through an AND gate and
       REFR_EN straight from its flop. RFS floated first and followed the supply ripple alone,
       which moved IN - INB by about 8 mV towards 0. Both enables now come from the same flop
       through the same kit AND gate.
     - Row ripple_sync_margin at ss_cold, refsel 3, the corner with the least headroom; the
       trace runs are recorded in the design failures. The ripple benches now start from the
       awake idle state, so their first read follows an idle period rather than the wake. The
       first read after wake is checked by the wake bench (row wake_first_read_correct),
       without ripple.
     - runs
   * - L5
     - CI spent 23,000 to 29,000 CPU-s, over three hours on two cores.
     - high
     - Boost window, wake rows at the floor, a shorter pd bench, offset reads without lead-in
       and with an early stop, trapezoidal integration.
     - README's CPU table from scripts/run_times.tcl, and CI's own CPU time.
     - runs; 10,830 CPU-s in the CI run of 4e9a659 (bash's times at the end of .ci/run), within
       the 12,000 CPU-s budget

Review of the boost window
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25 10

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Status
   * - B1
     - As L3, with the boost READY comes right after the 2 mV point, so the loaded tap would hide
       up to 27 mV at ss_cold.
     - high
     - As L3.
     - wake bench, row ready_after_settle at every corner.
     - runs
   * - B2
     - At BOOST fall VREF is still short, and the boost switches' charge pulls it lower, so a
       short main settling leaves 2 to 4 mV at READY.
     - high
     - N_MIN is set from the boosted settling including the step at BOOST fall.
     - vref_settle prints the residual and the step at BOOST fall and the settling time at every
       corner; wake bench at WAKE = 0 (rows ready_after_settle, wake_ready_time).
     - runs
   * - B3
     - The 37 MHz ripple state is frozen when BOOST falls and must decay too.
     - medium
     - N_MIN covers the worst of four ripple phases at BOOST fall.
     - vref_settle with 37 MHz ripple at four phases (row vref_boost_settle).
     - runs
   * - B4
     - A single exponential cannot fit a boosted wake.
     - high
     - The model will be two-phase.
     - model_wake row: the model's wake time against the transistors' at every corner.
     - runs
   * - B5
     - The boost alone leaves CI near 21,000 CPU-s.
     - high
     - Further cuts as under L5, each measured with one bench at one corner.
     - README's CPU table.
     - runs; see L5
   * - B6
     - A boost header sized like the main one leaks about 0.8 uA at ff_hot and 105 C.
     - low
     - The boost header is sized for leakage first.
     - pd rows at 105 C; vref_settle prints the ladder's power-down current.
     - runs

Review of the whole macro with the drawn array
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25 10

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - Status
   * - D1
     - The input boost devices XMKB and XMKR have source and drain on one net and came out of
       extraction with as=6.058p ps=49.72u against 0.51p and 3.68u drawn, about 5.5 fF of
       undrawn junction on every IN and INB. With the drawn areas t_sense at ss_cold, tap 3,
       fell from 1.337 to 1.123 ns.
     - high
     - No drawing avoids it, since Magic gives the second terminal of such a device the net's
       whole Metal1 (design failures). The array is signed off on Magic's extraction with those
       terminals given their drawn diffusion (scripts/drawn_junctions.tcl), and a 'tool:' row
       in signoff/pending says what Magic does.
     - scripts/terminal_areas.tcl on the simulated netlist in make test, before sign-off, with
       tcltest cases for a good line, the 6.058p line, a perimeter beyond its bound, a garbled
       line and a missing file; tcltest cases of scripts/drawn_junctions.tcl; every extracted
       row rerun in CI.
     - runs
   * - D2
     - Sense time and cycle under ripple were not judged. ripple_37mhz at ss_cold, tap 3, gave
       t_sense 1.518 ns and t_cycle 9.977 ns.
     - high
     - The drawn junctions (D1) bring the latch and the cycle back: t_sense 1.377 ns and
       t_cycle 9.83 ns at ss_cold, tap 3, with the 2 um latch (CI run of 0bab35f). An earlier
       SAE was tried and dropped for its break-before-make gap (design failures), so the goal
       of 9.7 ns is not met.
     - Rows ripple_sync_sense_time, ripple_sync_cycle_time, ripple_37mhz_sense_time and
       ripple_37mhz_cycle_time at every corner, refsel 3.
     - runs; the 9.7 ns goal is open
   * - D3
     - The offset figure mixes the read's own VREF dip, a term common to the eight columns of a
       sample, and the random part within a sample, and only the first read after an idle
       spell was measured.
     - medium
     - os_ms stays the row's figure. The offset bench also prints the mean over the columns,
       VREF's dip at the RFS opening and each trip point referred to VREF there.
       scripts/offset_stats.tcl splits CI's runs into mean, within-macro and macro-common
       sigma, and the offset budget runs mismatch in one device group at a time. Where the
       budget pointed at sf_hot, the latch NMOS pair is 2 um wide and the diode switches
       0.6 um; two further attempts toward the stretch row, more VREF decoupling and a wider
       input pair, were dropped (design failures).
     - Offset bench prints in CI; `make offset-stats` on CI's run (README); `make
       offset-budget` outside CI (README's offset budget).
     - runs; the stretch row of 8 mV is unmet at ff_hot
   * - D4
     - A REFSEL change could move VSEL and BOOST inside a read that READY had accepted, and a
       read request could be dropped with READY high.
     - medium
     - READY falls on the first edge that sees the change, a read may still start on that
       edge, and the new code and the boost window load only on an edge with READY low and no
       read left. The datasheet states the rule.
     - seq_bench cases with REFSEL changed zero to four periods before the RD edge, in each
       period of a read and during back-to-back reads, with monitors on every accepted read;
       sa_seq_tb; planted fault fault_logic.
     - runs
   * - D5
     - The clean-clone CI of the reviewed commit used 14,062 CPU-s against 12,000.
     - medium
     - The offset bench's step control, measured with one bench at one corner (about -40% on
       that bench). On this machine the whole CI still used 17,880 to 18,998 CPU-s in three
       clean-clone runs, with the offset bench at about 30 s a run.
     - CI's own times line, in two clean-clone runs (README); row ci_cpu_time in
       signoff/pending.
     - open (signoff/pending)
   * - D6
     - `make read` failed in a fresh clone, since the read target did not build the layout.
     - high
     - The read target depends on the array's simulated netlist, which depends on the layout.
     - `make read` in a fresh clone, recorded in the README.
     - runs
   * - D7
     - Power-down current is 4.92 uA at ff_hot and 105 C against 5 uA, most of the array's
       share in the phase drivers' off output devices.
     - medium
     - Not taken up yet: cut the leakage at the driver output stages, the ladder headers and
       the sequencer.
     - pd rows at 105 C.
     - runs; the margin is open
   * - D8
     - Kickback is 9.13 mV at ff_hot, tap 3, of which about 5.7 mV is the steady droop of
       back-to-back reads from the VBIAS-to-VREF step of the BLS and RFS nodes.
     - medium
     - Not taken up yet: take that step from a tap of its own at VREF's ratio.
     - kickback and active power rows.
     - runs; the margin is open
   * - D9
     - Back-to-back reads of one 100 kOhm pattern are not judged on the drawn array.
     - medium
     - Not taken up yet: r10 on the extracted array as a project row.
     - `make r10`, outside CI, last run on the schematic.
     - open (signoff/pending)
   * - D10
     - No noise figure exists for the column or for VREF.
     - medium
     - Not taken up yet: an input-referred estimate from .noise of the column in its sensing
       state and of VREF, labelled as an estimate.
     - none yet.
     - open (signoff/pending)
