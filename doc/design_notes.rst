Design notes
============

These notes keep the design failures met while the design was built, each
with its cause and fix, and the places where the design departs from the plan
in the Architecture document. Figures name the run that made them and say
whether they come from the schematic (transistor netlists with estimated wire
loads and junction areas) or from the extracted column.

Departures from the plan
------------------------

Sequencer outputs on both edges
   The plan has every sequencer output straight from a flip-flop. PRE_N,
   SAE_F, SAE_L, SAL and WDE change on rising and on falling edges, so each is
   the exclusive OR of a rising-edge and a falling-edge flip-flop. Only one of
   the two toggles at any edge, so the output has no glitch, but it passes one
   gate more than a plain flip-flop output.

Co-simulation vectors
   The plan asks for one input vector and one output vector. ngspice's
   Verilator shim reads each output bit with a 32-bit integer shift, so an
   output vector of more than 32 bits comes back wrong. The wrapper has one
   input vector (30 bits) and two output vectors, the ten control lines and
   the 24 register outputs.

Sequencer delay in the co-simulation
   d_cosim updates its outputs without the routed design's delays, so every
   sequencer output passes rf_sequencer_delay, one d_buffer a line, whose
   delay is that line's clock-to-pin delay in the routed sequencer at the
   corner. flow/run_flow.sh times every output of the routed design, with
   the derate taken off, at the Liberty that flow/line_corners.txt names
   for each corner, and tools/sequencer_delays.py writes one netlist a
   corner from that timing. Each element carries the routed delay less the
   logic's 1 ps and half the output bridge's 100 ps edge, so the line
   crosses mid-rail at the sequencer's pin after the routed delay.
   seq_cosim measures that crossing on 13 lines at every corner, and the
   rows seq_delay_xor and seq_delay_flop hold each within 10 % of the
   flow's figure for the same line. The model takes the slowest array line
   of each kind from the same timing.

   The kit has Liberty at single process corners only. tt, ss_cold and
   ff_hot take the table nearest their supply and temperature
   (tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95), and a skewed corner takes
   the slower of the two tables beside it. A chain of kit cells as
   transistors (clkbuf_2, clkbuf_8 with 30 fF, inv_1, nand2_1 and buf_2
   into a buf_4 with 20 fF, mean of rise and fall, a scratch deck not kept)
   took 445 ps at sf_cold against 576 ps at ss_n40C_1v60 and 384 ps at
   ff_n40C_1v56, and 303 ps at fs_hot against 342 ps at tt_100C_1v80 and
   275 ps at ff_100C_1v95. sf_cold therefore takes ss_n40C_1v60 and fs_hot
   tt_100C_1v80, about 29 % and 13 % slower than the chain at those
   corners, and ss_n40C_1v60 is 7 % slower than the chain at ss_cold
   (539 ps). The sequencer's share of the access at sf_cold and ss_cold is
   pessimistic by that much.

Wake-up count
   The sequencer counts one fixed number of CLK ticks (WAKE_TICKS) after
   reset and after standby, whatever the mode, so the count is sized in
   fast-mode ticks from the bias wake-up time at ss_cold. In low-power mode the
   same count lasts ten times longer, which costs only wake-up time. The
   count is 192 ticks (1.2 us at 160 MHz), and bias_wake gives a wake-up of
   992 ns at ss_cold and 699 ns at ff_hot.

ASLEEP
   The plan lets CLK and IREF stop once SLEEP has been taken, but a request on
   the same edge wins, so SLEEP high and RDY low cannot tell the two cases
   apart. A registered ASLEEP output rises half a tick after BIAS_EN falls and
   the standby levels are in place, and falls half a tick after SLEEP is seen
   low. CLK and IREF may be stopped only while ASLEEP is high.

Skew corners
   In the kit's combined parameter files the sf corner lowers the threshold
   and raises the mobility of nfet_01v8 (vth0 shifted by -27 mV, u0 by +5 %),
   so sf has the fast NMOS and fs the slow one. The weakest write is
   therefore at fs_hot, not at sf_cold as the plan assumed. With the
   0.15 um pull-ups, cell_write gave a write ratio (access over pull-up
   current) of 2.12 at fs_hot, 2.02 at fs and 1.62 V, and 5.95 at sf_cold.
   With the 0.18 um pull-ups it gives 2.48 at fs_hot, against the rule of
   1.3.

Wire loads
   The estimated wire loads are plain capacitors to VSS in their own include
   (wire_loads.spice), because the kit has no capacitor model for a metal
   wire's capacitance to the substrate. Since the column is drawn, every
   whole-macro bench and rbl_margin simulate its extracted netlist, which
   carries the bitlines and the column's share of every line that crosses
   it. The estimates that remain are the approach routes from the decoders,
   the sequencer and the bias, and the data and output runs along the
   array's bottom edge. The extracted RBL holds 18.3 fF of wire against the
   8 fF estimate, because the drawn column is 80.9 um tall where the plan
   assumed 40 um.

Reduced column netlist
   Magic extracts every finger as a device of its own, 258 in a column
   against 192 instances in the schematic, and the first 1.5 us of func_fast
   at tt took 76.0 s of CPU time on that netlist against 42.6 s on the
   schematic. tools/reduce_column.py merges fingers of one width that share
   every terminal and drops dummies with every terminal on one supply,
   which leaves 175 devices and every extracted capacitor. The same run then
   took 55.7 s. The whole-macro benches and the rows of the project's
   configuration run on the reduced netlist, while signoff/rf_column.toml
   judges the netlist as extracted. rbl_margin gives 140.2 mV at sf_cold on
   the reduced netlist and 140.4 mV on the full one (149.4 and 155.1 mV at
   tt, where the two configurations also differ in their simulator
   options). A first reduction that also moved couplings under 0.1 fF to
   ground gave 135.7 mV at tt and 132.0 mV at sf_cold, so every coupling is
   kept.

Column layout
-------------

.. image:: rf_column.png

The column is drawn by four Magic scripts in layout/, one a block, from the
kit's device generators. The picture (drawn by tools/plot_layout.py from the
GDS) is turned on its side, with row 15 on the left and the sense amplifier
on the right.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Block
     - Height
     - Contents
   * - rf_bitcell
     - 2.605 um
     - one 8T cell, drawn once and placed 16 times, odd rows mirrored to
       share their supply rails
   * - rf_bitline
     - 4.945 um
     - RBL precharge and the differential write driver
   * - rf_sense
     - 34.01 um
     - mirror load as ten fingers (dummy, a b b a a b b a, dummy), the input
       pair as a cross quad with dummies, cascodes, the 1/0.5 tail units as
       one array with dummies at both ends of each row, tail switches,
       latch, hold chain and output driver

Every column is 6.0 um wide and 80.9 um tall, 485.3 um\ :sup:`2` (the
rf_column.area_um2 figure of ``signoff run signoff/rf_column.toml``).
Wordlines run on metal3 and every horizontal line of the bitline block and
the sense amplifier on metal1, all from edge to edge, so columns abut. RBL
runs on metal2 at the column's centre line down into the sense amplifier,
and D on metal3 from the bottom edge to the write driver. The column passes
Magic's full rules and the kit's KLayout deck with no error, and LVS against
spice/rf_column.spice. Two columns placed side by side were also checked in
Magic's full rules (a scratch script, not kept), with no error. The KLayout
deck was not run on the pair.

Early RDY
   The plan takes the next request at half tick 16 (fast) or 32 (low
   power). The sequencer raises RDY when the write driver turns off, at half
   tick 12 or 8, and takes a request at the next rising edge, so its tick
   counter and clock gates stop four half ticks (fast) or 24 half ticks
   (low power) earlier. Back-to-back reads then keep the precharge on for 9
   half ticks (28 ns) in fast mode and 7 half ticks (219 ns) in low-power
   mode, against the 11 and 29 of the plan. seq_bench checks the schedule
   of every line at that spacing in Icarus, but every transistor-level
   bench spaces its requests by 8 and 16 ticks, and the datasheet gives
   its figures at that spacing.

Wake-up clock of the low-power benches
   func_lp and lp_power run the reset and the 192-tick wake-up count at
   160 MHz and change to 16 MHz, with MODE, two ticks before the first
   request. At 16 MHz the count alone took 12 us of simulated time, about
   40 s of CPU time at tt for each run. The change to 16 MHz while idle is
   the one that the pins allow in use.

Sequencer in the power bench
   The plan holds the sequencer's power beside lp_power with a goal, and a
   later reading of the plan asked for lp_power with the sequencer as its
   synthesised kit cells (the netlist of the flow's synthesis typed out by
   tools/mapped_to_spice.py, 177 cells and 2,511 transistors). With the
   wake-up at 160 MHz that run took 26 minutes of CPU time at tt, against
   4 minutes with the co-simulation, because every edge of CLK moves about
   2,500 more devices through the kit's models, and the CI budget cannot
   hold it. lp_power in CI keeps the co-simulation, and the goal
   lp_power_with_sequencer_uw adds the sequencer's power from the flow (a
   gate-level run of the routed netlist at the low-power activity, typical
   Liberty). The run with the mapped sequencer is the record
   ``make lp-power-mapped``. It gave 19.06 uW and no bit wrong at tt,
   6.2 uW above lp_power on the same stimulus, where the Liberty gives
   16.3 uW for the routed sequencer, whose clock trees and 66 hold buffers
   the synthesised netlist does not have.

Design failures
---------------

Sense amplifier leakage in standby
   The 16 amplifiers and the bias drew 1.9 uA in standby at ff_hot in
   bias_wake, against the 2 uA limit for the whole macro. The output stage,
   the latch and the output driver each had a 0.15 um PMOS off across the
   supply, and at ff, 1.98 V and 70 C such a device leaks 2 nA at 0.42 um
   wide and 21 to 54 nA from 0.84 to 2 um wide (the kit bins its models by
   width). At 0.18 um the same devices leak 0.3 to 1.2 nA. Every PMOS that is off in standby is now at least
   0.18 um long (the latch feedback 0.25 um) and the output driver is 1.5 um
   wide. bias_wake then gave 56.7 nA at ff_hot. In a one-column deck at
   ss_cold this costs 0.2 ns of the fast sense time (0.91 to 1.11 ns) and
   0.8 ns of the low-power one (7.57 to 8.37 ns), both inside the plan's
   sense budget.

Standby current of the array and decoders
   With the sense amplifiers mended, the standby bench still gave 3.35 uA
   at ff_hot. Block decks held at the standby state (addresses 1111, enables
   low, write data high, precharge off, BIAS_EN low) added up to the same
   figure: 2.45 uA in the two decoders (wordline-driver pull-ups 2/0.15 at
   54 nA each, predecoder and address inverters), 0.50 uA in the bitcell
   pull-ups and 0.34 uA in the bitline data inverters. No node floated and
   no switch was half on. Every PMOS in the decoder, bitcell and bitline
   that rests off across the supply is now 0.18 um long, and the wordline
   driver pull-up is 2.5 um wide to keep the drive of the 2 um device at
   0.15 um. The longer bitcell pull-ups also raise the write ratio.

Zero after a one lost in the latch
   With the longer PMOS devices, rbl_margin at ss_cold latched a one for both
   stored zeros, and func_walk at ss_cold took 14 to 16 ns for every output
   that fell from one to zero. The latch took sense through a transmission
   gate, so at the start of each window a stored one shared its charge with
   sense and left both near 0.87 V. The replica sink that should pull sense
   down starts from zero in every window, and its long devices (L = 2 um)
   charged at 0.5 uA, so it could not pull sense down before the window
   closed. A sink ratioed to the tail acts at once but put the trip point
   15 to 27 mV off balance at nominal, which the offset row cannot afford.
   The latch now takes sense through a clocked inverter, so sense sees two
   small gates and the latch is driven from the rails, and the output driver
   takes its gate from the latch node to keep the polarity. rbl_margin then
   read every value right at tt, ss_cold and ff_hot, and the slowest output
   of func_walk at ss_cold came in 9.30 ns after the clock edge.

Output glitch within the window
   Sense rests low between windows, so a transparent latch drives Q low at
   the start of every read and Q rises again for a stored one. A bit that
   reads one twice in a row therefore dips for about 0.6 ns. The read
   checker first timed only the bits whose value changed, and so missed the
   return of such a bit. It now takes the last crossing of the threshold in
   each read, for every bit.

Kickback hidden by an edge measure
   rbl_margin first read the bitline at the sense-enable edge and gave
   184 mV at tt. The tail's turn-on pulls the floating bitline down through
   the gate of M1 just after that edge, while VREF recovers within 0.2 ns.
   The margin is now the smallest gap over the whole window, from sense
   enable to the latch closing. With the first tail switch this gave 80.0 to
   94.2 mV over the five corners in CI.

Kickback set the bitline margin
   With the switch between the cascode and the tail, a stored zero lost
   about 120 mV of the 200 mV reference offset at sf_cold, and only the 8 fF
   wire estimate on RBL held the margin at 80 mV. The tail node rested near
   VDD - VT1 while the switch was off, and the cascode drain below it sat at
   ground. At turn-on the two shared their charge, the tail node dipped far
   below its operating level, and the channel of M1 took about 2 fC from the
   floating bitline. Each tail switch now sits between the mirror units and
   the cascode. While it is off, the cascode holds the tail node up and the
   mirror holds its own drain at ground. At turn-on the tail node falls at
   the tail current to its operating level with no dip. The rest of the
   kickback is the channel charge that M1 needs at its operating point. A
   minimum NMOS (xmk) with its gate on RBL and its source and drain on the
   latch enable, which rises with the sense enable, gives the bitline back
   about the same charge. It is off when the bitline is discharged, so a
   stored one is not lifted. On the schematic the margin is now 126.4 to
   155.1 mV over the five corners, and 103.3 mV at sf_cold with the RBL wire
   estimate halved (``signoff sim signoff/kiedualport.toml rbl_margin``).
   The bias input branch has a series device that matches one finger of
   the tail switches, so the bias diode sees the same drain level as the
   mirror units.

Tail switch below the mirror units
   The first fix of the kickback put each tail switch at the source of its
   mirror units. One column alone gave margins of 160 to 188 mV, but
   func_fast at tt read 32 bits wrong. While the tails are off, the sources
   of the mirror units float up toward VBN - VT. At turn-on the switches pull
   all 16 columns' sources to ground at once, and the gate capacitance of
   288 units pulled VBN down by 190 mV, so the fast tail fell from 16 uA to
   0.3 uA. rbl_margin hid this because it models the other 15 columns as a
   plain capacitor on VBN. A bench of 16 columns on rf_bias with one fast
   sense window compared the three places of the switch at tt. Below the
   mirror, VBN fell 190 mV. Above the cascode, VBN rose 50 mV and VCN rose
   200 mV. Between the mirror and the cascode, VBN moved 11 mV and VCN fell
   190 mV while the tail kept its current, and the output rose 3.6 ns after
   the sense enable against 3.4 ns above the cascode. The switch now sits
   between the mirror and the cascode. On the schematic, func_fast reads
   all 528 bits at tt with an access time of 9.83 ns. At ss_cold the access
   time rose from 9.25 to 10.57 ns in fast mode and from 71.7 to 74.0 ns in
   low-power mode, against limits of 12 and 80 ns. Above the cascode, the
   rise of VBN and VCN had lifted the mean fast tail current over the
   window to 35 uA, where it is now 19 uA.

Headroom taken at balance only
   sa_dc took the input common-mode headroom with both inputs at the
   precharge level, where the pair shares the tail. At the start of sensing
   VREF is 200 mV lower and M1 carries the whole tail, so VGS3 is larger.
   The bench now takes both conditions and reports the worse. It also showed
   that the least headroom is at sf_cold, where the fast NMOS has the lowest
   threshold: 25.0 mV there against 83.1 mV at ss_cold, both with the fast
   tail and M1 carrying all of it. The locked row stays at ss_cold and the
   row sa_icmr_sf_cold holds the skew corner.

Wake-up time taken on the bias voltages
   bias_wake first took the wake-up time as the later of VBN and VCN within
   1 % of their final levels. VBN overshoots by about 50 mV while VCN rises,
   so the tail current runs at up to 2.3 times its final value during the
   wake-up. The figure is now the time for a column's fast tail current to
   stay within 1 % of its final value.

Tail current read at the switch
   With the switch at the source of the mirror units, bias_wake gave a
   wake-up of 5,666 ns at ff_hot. The drain current that ngspice reports for
   the switch, which sits at about 2 mV across its 16 fingers, carried an
   extra 1 uA that decayed over microseconds, while the mirror units and the
   cascode had settled within 0.7 us. The tail current is now read at the
   cascode, which is the current that the tail node receives.

Reset in two-state Verilator
   With RST_N low from time zero, Verilator saw no falling edge on the
   asynchronous reset and left every flip-flop at zero, so BIAS_EN started low
   and the precharge off. The library is now built with ``--x-initial-edge``,
   which gives the reset its initial edge as an event-driven simulator would.

Output vector wider than 32 bits
   A single 34-bit output vector came back with its upper bits wrong, because
   the shim shifts a 32-bit integer. The outputs were split into two vectors.

vlnggen output name
   vlnggen names its library after the first source ending in ``.v``, so with
   SystemVerilog sources it wrote a bare ``.so``. The Makefile renames it and
   checks the port order that vlnggen found against the one that the netlist
   wires.

Comparison in an ngspice control block
   ``>`` in a ``.control`` block is an output redirection, so a comparison
   written with it created a file instead of testing. Comparisons use ``gt``.

Reserved word
   A signal named ``within`` failed to parse, because it is a SystemVerilog
   keyword. It was renamed.

Power and energy that rang
   lp_power first ran with trapezoidal integration at the long steps that
   xtrtol=7 allows. For 25 ns after each Q edge the supply current changed
   sign between time points and Q alternated between 1.70 V and 1.87 V, and
   the average of the supply current took in the ringing: the read energy
   was 2.60 pJ at tt and 8.0 pJ at ff_hot from the same bench. lp_power now
   runs with Gear integration and a largest step of 2.5 ns. On the schematic
   at tt (``signoff sim ... lp_power --corner tt``), Gear gave 10.98 uW and
   6.354 pJ at a 5 ns step, 10.90 uW and 6.214 pJ at 2.5 ns, and 10.89 uW and
   6.240 pJ at 1.25 ns. Halving the 2.5 ns step moves the power by 0.07 %
   and the energy by 0.42 %, where halving 5 ns moved the energy by 2.2 %.
   The low-power read energy is therefore about 6 pJ on the schematic, not
   2.6 pJ, and 8.87 pJ on the extracted column with the four-unit low-power
   tail (CI at commit db29a43). The stretch goal of 3 pJ is missed and
   listed in signoff/pending.

Where the read energy goes
   The average drain current of each PMOS that feeds a column from VDD was
   taken over the read window and the idle window before it, in a copy of
   lp_power on the schematic with the two-unit low-power tail. Of 5.73 pJ
   at tt (8.24 pJ at ff_hot), the output inverter's pull-up (xmip) took
   1.24 pJ (1.32 pJ), the hold device that returns the amplifier output to
   VDD after the window (xmh) 1.24 pJ (1.37 pJ), the output drivers 0.77 pJ
   (1.16 pJ), the bitline precharge 0.82 pJ (1.35 pJ), the latch and its
   enable buffers about 1.3 pJ (1.9 pJ), and the tail current through the
   mirror load only 0.14 pJ (0.77 pJ). The pull-up of the output inverter
   conducts against its replica sink while the amplifier output sits near
   its trip point, and the hold device recharges the output node, so most
   of the read energy is in the output stage, not in the amplifier. Meeting
   the stretch goal needs a different output stage, which is not done here.

Low-power access on the extracted column
   On the extracted column, func_lp at ss_cold gave an access time of
   81.02 ns against the 80 ns limit, where the schematic gave 74.0 ns. The
   drawn routes add 9.6 fF to the mirror node, 7.9 fF to the output and
   7.7 fF to the tail node of the amplifier, and the low-power tail of
   2 IREF slews them eight times slower than the fast tail, so the same
   wire cost 7 ns in low-power mode and 1.2 ns in fast mode. The two dummy
   units beside the low-power pair in the middle row of the tail array are
   now units, which makes the low-power tail 4 IREF, and the access time on
   the extracted column is 73.74 ns at ss_cold. The bias wake-up at ss_cold
   grew from 910 to 992 ns with the two more gates a column on VBN.

Fast access at sf_cold on the extracted column
   On the extracted column, func_fast gives an access time of 12.84 ns at
   sf_cold against the 12 ns limit (11.79 ns at ss_cold, 10.87 ns at tt),
   and every late bit is a one. In a copy of rbl_margin that probes the
   amplifier, the output of a discharged-bitline read falls through mid-rail
   3.29 ns after the sense enable at sf_cold against 2.38 ns at ss_cold, and
   Q rises 4.26 ns after it against 3.00 ns. Two causes add up. First, VCN
   follows the NMOS threshold and is lowest at sf_cold (0.86 V against
   0.99 V at ss_cold). While the tail is off, the cascode source floats up
   to about VCN - VT, and at turn-on it shares its charge with the mirror
   drains, which lifts both to 0.29 V against 0.16 V in steady state. The
   cascode then starts with too little gate drive, and the tail node takes
   1.45 ns to fall from its resting 0.98 V to 0.8 V, where M2 begins to
   pull the output down (0.76 ns at ss_cold). Second, the drawn routes add
   8 to 10 fF to each of the tail, mirror, output and mirror-drain nodes,
   so the same read on the schematic takes 2.34 ns from sense enable to Q
   at sf_cold. Three changes were tried on the one-column copy at sf_cold:

   - A longer cascode bias resistor in rf_bias (xmcb at 16 um instead of
     6 um) raises VCN. Sense enable to output fell from 3.29 to 2.77 ns and
     to Q from 4.26 to 3.93 ns on the extracted column, 0.33 ns of the
     0.84 ns needed.
   - The output inverter's pull-up and its replica at 3 um instead of
     1.5 um, with the longer bias resistor, gave 2.23 ns from sense enable
     to Q on the schematic against 2.17 ns without it, because the wider
     gate loads the amplifier output.
   - The output driver's PMOS at 3 um as well gave 2.14 ns on the
     schematic, 0.03 ns better.

   None reaches the limit, so none is kept, and access_fast stays in
   signoff/pending with its best figure. A shorter sense amplifier layout,
   with shorter routes on the amplifier's nodes, and a cascode bias that
   tracks the process less are the next steps.

Sequencer power at the low-power activity
   The plan estimated about 5 uW for the gated sequencer at 16 MHz with an
   access every 16 ticks. The routed sequencer takes 16.3 uW at the typical
   Liberty (seq_flow, gate-level run of 16 alternating reads and writes
   after the wake-up count): 5.9 uW in the clock network, 6.2 uW in the
   flip-flops and 4.2 uW in the other cells. Every one of the five clock
   gates sees CLK at each tick (2.4 uW together), the tree behind the run
   gate and its 20 flip-flops run from the request to the end of the write
   (four ticks an access in low-power mode), and the flow added 66 hold buffers on the inputs,
   whose least input delay is taken as zero. With the 12.15 uW of the
   transistor blocks (lp_power at commit 9b4d8d9), the macro takes about
   28.4 uW against the 15 uW
   limit (19.06 uW with the synthesised sequencer as transistors), so the goal lp_power_with_sequencer_uw is missed and stands in
   signoff/pending. A first flow run built a clock tree ahead of the gates,
   which ran at every tick and took 10 of 25 uW; the tree is now built only
   behind the gates. Meeting the limit needs a sequencer whose clock is
   stopped between accesses, for example one clock gate for the whole
   design opened by the request pins, a shorter low-power tick table, or a
   request protocol in which the microcontroller supplies CLK only around
   an access. None of these is done.

Routed sequencer delay
   The co-simulation first carried the Liberty estimate of the sequencer's
   clock-to-line delay, 1.5 ns from a flip-flop and 1.8 ns through the
   xor. The routed sequencer gave 2.10 ns and 2.65 ns at ss_n40C_1v60,
   because the clock gate drives a tree of clkbuf_8 and each line leaves
   through a rebuffered route to its output pin, and every access time grew
   by about 0.85 ns when the co-simulation took those figures.

Slow-corner sequencer delay at every corner
   The co-simulation then carried those two ss_n40C_1v60 figures at every
   corner, and the model bench read its FLOP_NS and XOR_NS from the same
   delay elements, so the model agreed with the transistors (+4.0 to +5.5 %
   in CI at commit 6dd287f) while both were slow by the difference between
   the slow and the corner's own sequencer delay. No row compared the
   co-simulated delay with the routed design at the corner. The rows
   seq_delay_xor and seq_delay_flop, run first on that co-simulation
   (``signoff sim ... seq_cosim`` at each corner, commit ea66b77), failed at
   tt (+114.5 % and +121.7 %), ff_hot (+217 % and +229 %) and fs_hot
   (+114.6 % and +122 %), and the flop row also at ss_cold and sf_cold (-18.6 %),
   because BIAS_EN leaves 0.55 ns after the other flip-flop lines there. The
   fix is the delay cell of the departures above, written for every line and
   corner from the flow's timing and read by the model too. With it the rows
   hold within 0.1 %, and the model bench's transistor read gives 9.82 ns at
   tt and 9.04 ns at ff_hot (CI at commit 9b4d8d9), against 11.26 ns and
   10.85 ns with the slow-corner delays. The model, which had given 11.88 ns
   and 11.39 ns there, was 21 % and 26 % slower than the macro with its
   routed sequencer, and now gives 10.51 ns (+7.0 %) and 9.61 ns (+6.3 %).

Sequencer leakage in the Liberty
   The flow reports 4.08 nW of leakage for the sequencer at ff_n40C_1v95
   and 4,150 nW at ff_100C_1v95. The kit has no fast table between, so the
   library leakage at 70 C is known only to lie between the two. The
   synthesised cells simulated as transistors in reset at ff_hot
   (1.98 V, 70 C, seq_standby) draw 0.0149 uA, far below the hot table.
   The goal standby_with_sequencer_ua adds that transistor figure to the
   standby row, and the hot library figure is printed beside it
   (seq_leakage).

Layout failures
---------------

Latch-up spacing in the sense amplifier
   The first cut of rf_sense drew the analog core only, and Magic found 27
   LU.2 errors (N-diffusion more than 15 um from a P-tap) around the
   cascodes. The logic rows now carry P-taps that cover that diffusion.

Port labels without paint
   The column first copied the sense amplifier's port labels into its top
   cell as bare labels over the child's metal, and the LVS check refused
   them as ports with no shape of their own. The column script now paints
   metal of the label's layer under each copied label.

A GDS with DRC errors taken as built
   Make stopped when Magic counted DRC errors but left the GDS in place, so
   the next make found it up to date and passed. The rule now removes the
   GDS before it fails.

Supply via over a via of the sense amplifier
   The sense amplifier's top VSS via sat 0.15 um to the left of the column's
   via to its metal2 VSS strap, and Magic flagged the partial overlap. The
   two now share x = 2.40 um, so a move of the strap must move the via too.

Junction areas of shared diffusion
   The bitcell and bitline netlists counted each shared source or drain in
   full for both devices, twice what is drawn. Their ad, as, pd and ps now
   take the values that Magic extracts, so the schematic runs see the same
   junctions as the extracted column.

Simulation time
---------------

The whole-macro benches are the long runs. Their netlist has 20,585
equations, and ngspice holds about 3 GB for each run, most of it the kit's
models, so ``make test`` runs ``signoff run`` with six jobs on the 24 GB
machine. The first whole netlist was timed at tt on func_fast, then a plain
copy of its run was cut to the first 1.75 us (reset, wake-up and ten writes)
to compare settings. CPU times are user times of one ngspice thread.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Settings, first 1.75 us of func_fast at tt
     - Iterations
     - CPU time
   * - Sparse 1.3, trtol 1 (set by ngspice for A devices), ``tran 1n`` with 2 ns maximum step
     - 12,443
     - 406 s
   * - Sparse 1.3, trtol 7 (``xtrtol``), ``tran 20n``
     - 7,300
     - 225 s
   * - KLU, trtol 7, ``tran 20n``
     - 7,076
     - 105 s
   * - KLU, device bypass, trtol 7, ``tran 20n``
     - 6,978
     - 79 s
   * - As above with Gear integration
     - 8,301
     - 83 s

The last of these settings is in ``[spice]`` of the configuration and in the
generated decks. With it the first whole func_fast (checkerboard, inverse,
walking bit, standby and the first-RDY read, 10.06 us) took 748 s at tt,
against the plan's 8 minutes. The walking bit and the standby read were moved
into func_walk, which runs at tt and ss_cold only, and func_fast kept the
checkerboard, its inverse and the shared cycle.

The table gives the time of every run in ``.ci/run`` on a clean clone at
commit 9b4d8d9, with four runs at a time. Each run is one ngspice thread,
and its time is taken from its run folder (deck written to log closed), so
it is close to the CPU time of the run. The flow's place and route runs in
``make`` before them (flow/run_flow.sh route, about 130 s of CPU time on two
threads).

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 16 16

   * - Bench
     - Simulated
     - Runs
     - Run at tt
     - All runs
   * - func_lp (checkerboard, inverse, shared cycles at 1 MHz)
     - 65.4 us
     - 5
     - 1,026 s
     - 5,234 s
   * - func_fast (the same in fast mode)
     - 4.46 us
     - 5
     - 845 s
     - 4,231 s
   * - sa_offset (40 samples at tt, ss_cold and ff_hot)
     - DC sweeps
     - 120
     -
     - 1,139 s
   * - model (block runs, model, whole-macro read)
     - 3.66 us read
     - 5
     - 170 s
     - 856 s
   * - func_walk (walking bit, standby, first-RDY read)
     - 6.86 us
     - 2
     - 424 s
     - 836 s
   * - rbl_margin (five corners and 40 samples at sf_cold)
     - 2.1 us
     - 45
     - 21 s
     - 693 s
   * - standby (at ff_hot, where its rows run)
     - 7.39 us
     - 1
     -
     - 464 s
   * - lp_power (Gear, 5 ns largest step)
     - 11.4 us
     - 1
     - 232 s
     - 232 s
   * - bias_wake
     - 12 us
     - 5
     - 17 s
     - 91 s
   * - cell_write
     - 150 ns
     - 5
     - 11 s
     - 57 s
   * - seq_cosim (every corner for the delay rows)
     - sequencer with its output cells
     - 5
     - 11 s
     - 53 s
   * - sa_dc
     - DC, AC and 20 ns
     - 3
     - 10 s
     - 42 s
   * - seq_standby
     - operating point
     - 1
     -
     - 7 s
   * - seq_flow (figures of the routed design)
     - timing, power
     - 1
     - 5 s
     - 5 s
   * - seq_bench and seq_reset (Icarus)
     - logic
     - 2
     -
     - 0 s
   * - fault tail_bias_crossed
     - model_access_fast_typical
     - 1
     - 142 s
     - 142 s
   * - fault iref_clamp_polarity
     - its row at every corner
     - 5
     -
     - 147 s
   * - fault sense_window_short
     - seq_bench
     - 1
     -
     - 0 s

All runs took 14,230 s, and ``.ci/run`` took 3,837 s of wall time on
8 cores (64 minutes) and 14,560 s of user and system CPU time (243
minutes), against the budget of 160 CPU-minutes. For its first 25 minutes
the machine also ran ``make model-records`` and ``make datasheet-runs``,
but the next run, at commit b5fd9d1 on an otherwise idle machine, took
14,401 s (240 minutes) and 3,820 s of wall time with the same figures.
Every deck took 10 to 20 % longer than the same deck in the run at commit
6dd287f (func_lp 1,026 s against 869 s at tt, sa_offset 1,139 s against
1,029 s), including those that this commit left unchanged. The bench set
differs from that run by seq_cosim at four more corners (43 s) and the
tail-bias fault at one corner instead of five (about 590 s less). On the
two-core machine that CI may be given, 240 CPU-minutes would take over
120 minutes of wall time.

The model bench, its planted fault and the flow added about 25 minutes of
CPU time, and ``.ci/run`` at commit 28a19f9 took 201.5 CPU-minutes against
the budget of 200. Three runs were made cheaper, each with its figure
checked against the step halved. rbl_margin now caps its step at 4 ns
instead of 1 ns (140.67 mV at sf_cold against 140.11 mV at 2 ns and
140.20 mV at 1 ns, 14.5 s a run against 19.2 s). lp_power caps its step at
5 ns instead of 2.5 ns (12.899 against 12.884 uW and 9.128 against
9.147 pJ, 195 s against 254 s). With the corner's own sequencer delays
(commit 9b4d8d9) the same comparison gave 12.146 against 12.129 uW and
8.723 against 8.791 pJ, 0.8 % apart. model_read reads its first word in the
access that writes the second, which saves one fast access. Three other
changes were tried and not kept, because they saved nothing: reltol at
2e-3 (lp_power 249 s against 254 s), a 40 ns step cap in func_lp (807 s
against 761 s), and sa_offset's sense enables altered in place instead of
by alterparam and reset (the same offsets in the same time). A 0.4 ns cap
in the model bench's column read saved 5 s but moved the low-power read
energy by 2.2 %, and a 10 ns cap in its leakage run moved the standby
figure by 5 %, so neither is kept.

Crossing runs
-------------

Each block's shortest bench was run once outside CI at the two crossings
that the ranges allow (the sequencer's later, once it was synthesised), slow and cold (ss_cold, 1.62 V and 0 C) and fast and
hot at the low supply (ff_hot with ``--at vdd=1.62``), with ``signoff sim
... --samples 0`` after the tail switch moved. rbl_margin ran on the
extracted column, the others on the schematic. Every block worked at both,
so no row was added.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench (block)
     - ss_cold
     - ff_hot at 1.62 V
   * - cell_write (bitcell, bitline)
     - write 0.280 ns, write ratio 4.33, read current 64.6 uA, no write error
     - write 0.190 ns, write ratio 3.44, read current 101.1 uA, no write error
   * - rbl_margin (extracted column, decoder)
     - 150.1 mV, no read error
     - 154.9 mV, no read error
   * - sa_dc (sense)
     - headroom 83.2 mV, gain 15.1 dB fast and 16.7 dB low-power
     - headroom 258.2 mV, gain 12.4 dB fast and 13.5 dB low-power
   * - bias_wake (bias)
     - wake-up 910.0 ns, 0.44 nA in standby
     - wake-up 653.6 ns, 37.0 nA in standby
   * - seq_standby (sequencer as synthesised kit cells)
     - 0.0022 uA in reset
     - 0.0086 uA in reset
   * - seq_cosim (co-simulated sequencer with the delay cell of the
       corner)
     - every line in its half tick, delays within 0.03 % of the routed
       timing
     - every line in its half tick, delays within 0.5 % of the routed
       timing at ff_100C_1v95
   * - mapped sequencer, reset, wake-up, one fast read and write (a deck
       outside the configuration)
     - every line in its half tick, SAE_F 1.44 ns after its edge
     - every line in its half tick, SAE_F 0.92 ns after its edge
