Design review
=============

The plan of kiedualport was reviewed before design work by reading and hand
calculation only. The table keeps each finding with the test or run that
covers it. A second reading of the plan against the specification added the
cases R10 to R13. A review of the first schematic design, with runs, added
R14 to R23, and a whole-macro read with the routed sequencer's delays added
R24. Runs named here are rows and benches of
``signoff run signoff/kiedualport.toml`` unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Read address and read wordline enable change on the same edge, so the
       old row fires for 30 to 180 ps and pulls down bitlines that must stay
       high. Consecutive checkerboard rows are complementary, so eight columns
       misread at the fast corners.
     - serious
     - The precharge release and the read wordline enable come from the
       falling edge half a tick after the address is registered.
     - func_fast and func_lp at every corner (checkerboard read in row order),
       rbl_margin through rf_decoder in the sequencer's order, seq_order
       (seq_cosim).
   * - R2
     - After a read that discharges the bitline, the amplifier output rests
       near 0.8 to 1.3 V and the output inverter conducts 1 to 25 uA a column.
     - serious
     - A PMOS holds the amplifier output at VDD while both tails are off,
       gated from the latch's enable after its switch.
     - standby and lp_power, whose last read before the measurement
       discharges the RBL in every column.
   * - R3
     - The IREF pin floats in standby while the bench still feeds current.
     - serious
     - BIAS_EN low disconnects the diode and clamps the IREF pin to VSS
       through an NMOS. The bench removes IREF only while ASLEEP is high.
     - iref_pin_wake (bias_wake, pin voltage in standby with the current
       still fed), iref_pin_standby (standby, pin voltage with the current
       stopped, beside the currents of the IREF and VREF sources), the
       planted fault iref_clamp_polarity, which iref_pin_wake catches.
   * - R4
     - Ungated sequencer flip-flops take about 40 uW at 16 MHz, against the
       15 uW limit, and d_cosim hides it.
     - serious
     - The sequencer gates its clock with sky130_fd_sc_hd__dlclkp. The
       routed sequencer still takes 16.3 uW, so the fix is not enough (design
       notes, Sequencer power at the low-power activity).
     - seq_power (seq_flow, gate-level run of the routed netlist at the
       low-power activity), the goal lp_power_with_sequencer_uw (missed,
       listed in signoff/pending), and the record ``make lp-power-mapped``
       with the sequencer as its synthesised kit cells.
   * - R5
     - The low-power access budget used 1 IREF at ss_cold and left out the
       tail node fall and the slow inverter ramp.
     - minor
     - The low-power tail is 2 IREF (4 IREF since the column is extracted)
       and the schedule uses half ticks.
     - access_lp at ss_cold (func_lp).
   * - R6
     - The write rule bounded the pull-down, not the pull-up, so a 0.84 um
       pull-up at sf_cold stalls the write.
     - minor
     - Access over pull-up current at sf_cold at least 1.3, minimum pull-up,
       minimum-length access device.
     - write_ratio and read_current (cell_write) at every corner, func_fast
       and func_lp at both skew corners. In this PDK the weak write is at
       fs_hot, where the ratio is 2.48.
   * - R7
     - The write driver started on the edge that closes the latch, so WBL
       coupling could disturb a late latch.
     - minor
     - The write phase starts half a tick after the latch closes.
     - seq_order (seq_cosim) for the order of the edges. The wire loads are
       capacitors to ground, so the coupling itself shows only in the
       shared read-and-write cycles of func_fast and func_lp run on the
       extracted column.
   * - R8
     - SLEEP and a request on the same idle edge removed the bias during the
       read.
     - minor
     - The request wins, and BIAS_EN stays high until a started access ends.
     - seq_order (seq_cosim, sleep with a request on the same edge).
   * - R9
     - CI time was underestimated for the function benches.
     - minor
     - The function benches are timed at tt on the first whole netlist, CLK
       is generated in the digital domain and only the read nodes are saved.
     - CPU time of each bench and the CI wall time in the design notes.
   * - R10
     - A decoder with A3 wired to A2, or two swapped data bits, passes every
       checkerboard read, because equal-parity words are equal.
     - serious
     - A walking bit is written and read back, word a holding only bit a.
     - func_walk at tt and ss_cold, rows walking_bit and walking_bit_count
       of the project's configuration.
   * - R11
     - A wake-up count sized in low-power ticks ends ten times too early at
       160 MHz, so the first fast read after standby finds the tails unbiased.
     - serious
     - One wake-up count for both modes, 192 ticks (1.2 us at 160 MHz)
       against a bias wake-up of 992 ns at ss_cold. A low-power read,
       standby with CLK and IREF stopped, and a fast read on the first RDY
       end the walking-bit bench.
     - func_walk at tt and ss_cold (the first-RDY read), wake_count
       (bias_wake) at every corner, 992 ns at ss_cold.
   * - R12
     - The access figure left out the sequencer's clock tree, clock gate and
       flip-flop delay.
     - serious
     - The co-simulation delays every sequencer output by that line's
       clock-to-pin delay in the routed sequencer, timed by the flow at the
       corner's Liberty.
     - seq_delay_xor and seq_delay_flop (seq_cosim) at every corner, so
       access_fast and access_lp (func_fast, func_lp) and the model's
       agreement rows include the delay.
   * - R13
     - Without an acknowledgement of standby, CLK can be stopped with the
       tails on, 256 uA against the 2 uA limit.
     - serious
     - A registered ASLEEP output rises once BIAS_EN is low and every standby
       level is in place. CLK and IREF may stop only while it is high.
     - seq_order (seq_cosim), standby (the bench stops CLK and IREF after
       ASLEEP).
   * - R14
     - Turning the fast tail on pulled the floating RBL down through the gate
       of M1, so a stored zero kept about 80 mV of the 200 mV reference
       offset at sf_cold, held only by the 8 fF wire estimate.
     - serious
     - The tail switch sits between the mirror units and the cascode, and a
       minimum NMOS on the latch enable gives RBL back the channel charge of
       M1.
     - rbl_margin at every corner, rbl_margin_half_wire until the column is
       extracted, func_fast (16 columns on one bias, which caught the first
       placement of the switch).
   * - R15
     - The input common-mode headroom was taken at balance and at ss_cold
       only, while it is least at sf_cold with M1 carrying the whole tail.
     - minor
     - sa_dc takes both input conditions and reports the worse.
     - sa_icmr (ss_cold, locked) and sa_icmr_sf_cold.
   * - R16
     - rfcheck's bad-input cases were ignored by git, so their tests passed
       on a missing file.
     - minor
     - The cases are tracked in tests/cases and each test asserts the error
       it must give.
     - tests/test_rfcheck.py.
   * - R17
     - A request on the first edge after CLK changes its period was judged
       against RDY a quarter of the new period earlier, inside the previous
       access.
     - minor
     - The request is judged against the clock that was running.
     - tests/test_rfcheck.py.
   * - R18
     - lp_power had no checker, so its reads were never compared.
     - minor
     - rfcheck scores lp_power.
     - lp_power_reads and lp_power_bits.
   * - R19
     - Q was sampled once per read, and the shared read-and-write cycle read
       a word equal to the old or new value of the written word.
     - minor
     - Q is checked from each read's access time to the next read's edge,
       the shared cycles read a third value, and one bit reads one twice in
       a row.
     - func_fast, func_lp and func_walk through rfcheck,
       tests/test_schedules.py.
   * - R20
     - Power and energy came from trapezoidal runs that rang at the long
       steps, 2.60 pJ at tt and 8.0 pJ at ff_hot from one bench.
     - serious
     - lp_power runs with Gear integration at a step whose halving moves the
       figures by under 2 %.
     - lp_power and lp_read_energy, with the step comparison in the design
       notes.
   * - R21
     - rbl_margin and cell_write printed error counts that no row judged.
     - minor
     - Rows on both counts.
     - read_errors, write_errors.
   * - R22
     - The sense offset with mismatch was run at tt only, and the read path
       with mismatch not at all.
     - minor
     - Forty fixed seeds at ss_cold and ff_hot, and forty at sf_cold on the
       one-column read.
     - sa_offset_fast_corners, sa_offset_lp_corners, read_mismatch.
   * - R23
     - The review table named runs that did not cover its findings (R3, R7)
       and the design notes gave older margins than CI.
     - minor
     - Each entry names the row or test that covers it.
     - This table.
   * - R24
     - The co-simulation and the model carried the slow corner's sequencer
       delay everywhere, so the model ran 21 to 26 % slower than the macro
       at tt and ff_hot.
     - serious
     - Each line's routed delay at the corner, from the flow's timing.
     - seq_delay_xor, seq_delay_flop, model_access_fast.
