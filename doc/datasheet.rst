kiedualport datasheet
=====================

kiedualport is a 16-word by 16-bit register file macro for SKY130 with one
write port and one read port, usable in the same cycle. It is built for a
low-power microcontroller: a fast read mode serves active code, a low-power
read mode serves polling loops, and a standby state holds every bit with the
clock and the bias current stopped. It runs from 1.62 V to 1.98 V over 0 C to
70 C.

The array is made of 8T cells, one word a row. Each column has its own read
bitline (RBL), precharged to VDD, and its own sense amplifier, an NMOS pair
with a PMOS mirror load that compares the RBL with the reference VREF at the
supply rail. The amplifier's tail current is IREF times 16 in fast mode or
times 4 in low-power mode, set by a wide-swing cascode mirror and switched on
only for the sense window. A latch holds each output bit between reads. A
sequencer, clocked on both edges of CLK, registers each request and drives
precharge, the wordline enables, the write drivers and the sense enables in
half ticks of the clock.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - rf_sequencer
     - Input registers, tick counter, per-mode tables in half ticks, clock
       gating with sky130_fd_sc_hd__dlclkp_1, mapped to sky130_fd_sc_hd
   * - rf_decoder (2)
     - Static 4-to-16 decoders of the read and the write address, with
       inverter wordline drivers
   * - rf_column (16)
     - 16 rf_bitcell, rf_bitline (RBL precharge and differential write
       driver) and rf_sense (amplifier, both tails, latch and output driver)
   * - rf_bias
     - Wide-swing cascode mirror from IREF to the tail bias lines VBN and VCN,
       shut off in standby

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - CLK
     - input
     - Sequencer clock. Both edges are used
   * - RST_N
     - input
     - Asynchronous reset, active low. Every enable goes inactive and the
       precharge on
   * - MODE
     - input
     - 1 selects fast mode and 0 low-power mode, sampled with each request
   * - SLEEP
     - input
     - Standby request, taken at an idle rising edge that carries no request
   * - RE, RA[3:0]
     - input
     - Read request and address
   * - WE, WA[3:0], D[15:0]
     - input
     - Write request, address and data
   * - Q[15:0]
     - output
     - Read data, latched. Valid from the access time until the sense window
       of the next read
   * - RDY
     - output
     - High while the macro is awake and idle. A request is taken only at a
       rising edge with RDY high
   * - ASLEEP
     - output
     - High once standby has been taken and every line is at its standby
       level. CLK and IREF may stop only while ASLEEP is high
   * - IREF
     - input
     - Bias current into the pin, 1 uA nominal (0.8 uA to 1.2 uA)
   * - VREF
     - input
     - Read reference, VDD - 200 mV, decoupled on the board

Operation
---------

Accesses
~~~~~~~~

A request is made by setting RE, WE or both, with the addresses, D and MODE,
before a rising CLK edge at which RDY is high. That edge is half tick 0 of the
access. Half ticks count edges of CLK, so even half ticks are rising edges and
odd ones falling edges. A read and a write in the same access may name any
two words. If they name the same word, the read returns the old data, because
the write starts only after the latch has closed.

.. list-table:: Access schedule in half ticks from the sampling edge
   :header-rows: 1
   :widths: 52 24 24

   * - Event
     - Fast mode
     - Low-power mode
   * - Inputs registered (RA, WA, D, MODE)
     - 0
     - 0
   * - Precharge off, read wordline enable on
     - 1
     - 1
   * - Sense enable of the mode on, latch open
     - 2
     - 2
   * - Sense enable off, latch closed, read wordline enable off
     - 5
     - 3
   * - Precharge on
     - 6
     - 4
   * - Write driver and write wordline enable on
     - 7
     - 5
   * - Write wordline enable off
     - 11
     - 7
   * - Write driver off, RDY high
     - 12
     - 8

RDY falls at the sampling edge and rises again at half tick 12 (fast) or 8
(low power), so the next request can be taken at half tick 14 or 10. The
transistor-level benches space requests by 8 ticks in fast mode (160 MHz,
20 MHz access rate) and 16 ticks in low-power mode (16 MHz, 1 MHz access
rate), and the figures below hold for that spacing. Closer requests are
allowed by the logic and tested only in the sequencer's own bench.

A fast read and write, half tick 3.125 ns at 160 MHz (Q changes near half tick 3
and holds its new value from the access time)::

   half tick      0   1   2   3   4   5   6   7   8   9   10  11  12  13  14
   CLK        ____/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾
   RE, RA     X=======X=======================================================
   RDY        ‾‾‾‾\_______________________________________________/‾‾‾‾‾‾‾‾‾‾‾
   PRE_N      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________
   RWLE       ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________
   SAE_F, SAL ____________/‾‾‾‾‾‾‾‾‾‾‾\_______________________________________
   Q          ================X===============================================
   WDE        ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
   WWLE       ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________

Every line is driven from a flip-flop or from the exclusive OR of a
rising-edge and a falling-edge flip-flop, through a kit buffer, so each moves
one sequencer delay after its edge (seq_delay below). In low-power mode the
same order runs on the low-power table, with a one-half-tick sense window.

Clock duty cycle
~~~~~~~~~~~~~~~~

Two intervals of the schedule depend on the duty cycle D of CLK. In fast
mode the RBL develops from the falling edge at half tick 1 (precharge off)
to the rising edge at half tick 2 (sense enable), the low phase (1 - D) T.
In low-power mode the amplifier must resolve and Q settle between the rising
edge at half tick 2 and the falling edge at half tick 3, when the latch
closes, the high phase D T. Both lines leave the sequencer through xor
paths whose routed delays differ by under 0.06 ns at every corner, so the
sequencer's delay drops out.

.. list-table:: Duty-cycle bounds at sf_cold, the slowest read corner
   :header-rows: 1
   :widths: 40 35 25

   * - Interval
     - Needed (model bench at sf_cold)
     - Bound on D
   * - Fast RBL development, (1 - D) x 6.25 ns
     - read decoder 0.48 ns, RBL 45 mV past VREF 0.14 ns
     - at most 0.90
   * - Low-power sense window, D x 62.5 ns
     - sense enable to Q 11.6 ns (transistor read)
     - at least 0.19

The schedule therefore allows a duty cycle from about 0.25 to 0.85, with
some margin on each bound. Every transistor-level figure in this datasheet
was simulated at 50 %, and no other duty cycle was simulated.

Modes
~~~~~

MODE is sampled with each request, and the access follows the table of the
sampled mode. The clock frequency must change with the mode, while the
macro is idle (RDY high and no request), and the next access then uses the
new table. No bias settles on a mode change, because both tails take their
bias from the same lines.

Standby and wake-up
~~~~~~~~~~~~~~~~~~~

SLEEP is taken at an idle rising edge that carries no request. A request on
the same edge wins, and SLEEP is taken at the next idle edge. The sequencer
then drops BIAS_EN, releases the precharge, raises the amplifier output holds
and, half a tick later, raises ASLEEP. While ASLEEP is high CLK and IREF may
stop, and every bit is held. To wake the macro, restore IREF and CLK, then
lower SLEEP. ASLEEP falls half a tick after SLEEP is seen low, and RDY stays
low for a wake-up count of 192 ticks while the bias settles. The same count
follows reset. It lasts 1.2 us at 160 MHz and 12 us at 16 MHz. Requests made
while RDY is low are ignored, and nothing is written.

Electrical characteristics
--------------------------

The corners are those of the specification: tt (1.8 V, 25 C), ss_cold and
sf_cold (1.62 V, 0 C), ff_hot and fs_hot (1.98 V, 70 C), with IREF at
1.0 uA, 0.8 uA and 1.2 uA. The figures come from ``.ci/run`` on a clean
clone at commit 9b4d8d9 (``build/signoff/kiedualport/spec/values.csv``).
In the whole-macro benches the column is its extracted netlist and the
decoders, the bias and the sequencer's output cells are schematics, with
the sequencer co-simulated and each line delayed by its routed
clock-to-line delay at the corner.

.. list-table:: Figures at every corner
   :header-rows: 1
   :widths: 28 12 10 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
     - Netlist
   * - Fast read access, clock edge to valid Q
     - at most 12 ns
     - 10.24 ns
     - 12.38 ns
     - 13.46 ns
     - 9.25 ns
     - 9.44 ns
     - extracted column
   * - Low-power read access
     - at most 80 ns
     - 70.92 ns
     - 74.90 ns
     - 76.60 ns
     - 68.80 ns
     - 68.53 ns
     - extracted column
   * - Fast-mode pattern at 20 MHz, bits wrong
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - Low-power pattern at 1 MHz, bits wrong
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - RBL from VREF at sense enable, worse value and mode
     - at least 60 mV
     - 149.4 mV
     - 144.7 mV
     - 140.7 mV
     - 164.7 mV
     - 152.0 mV
     - extracted column
   * - Bitcell read current into a precharged RBL
     - at least 10 uA
     - 108.8 uA
     - 64.6 uA
     - 107.1 uA
     - 156.7 uA
     - 105.1 uA
     - schematic
   * - Bitcell write ratio
     - at least 1.3
     - 3.75
     - 4.33
     - 6.97
     - 3.25
     - 2.48
     - schematic
   * - Bias wake-up, tail within 1 %
     - at most 1200 ns
     - 818 ns
     - 992 ns
     - 953 ns
     - 699 ns
     - 733 ns
     - schematic
   * - Co-simulated clock to line against the routed timing, worse kind
     - within 10 %
     - +0.04 %
     - +0.02 %
     - +0.02 %
     - -0.06 %
     - -0.05 %
     - co-simulation
   * - Model fast access against the transistors
     - within 15 %
     - +7.0 %
     - +5.0 %
     - +5.1 %
     - +6.3 %
     - +5.1 %
     - model, extracted column
   * - Model low-power access against the transistors
     - within 15 %
     - +0.7 %
     - +0.6 %
     - +0.7 %
     - +0.6 %
     - +0.6 %
     - model, extracted column

.. list-table:: Figures at one corner
   :header-rows: 1
   :widths: 42 16 16 12 14

   * - Figure
     - Limit
     - Result
     - Corner
     - Netlist
   * - Standby current, clocks and IREF stopped, data held
     - at most 2 uA
     - 0.209 uA
     - ff_hot
     - extracted column
   * - Sequencer in reset with CLK stopped, kit cells as transistors
     - reported
     - 0.0149 uA
     - ff_hot
     - synthesised netlist
   * - Standby of the macro and the sequencer together
     - at most 2 uA
     - 0.223 uA
     - ff_hot
     -
   * - Sequencer library leakage, ff_100C_1v95
     - reported
     - 4,150 nW
     - Liberty
     - routed netlist
   * - Average power, low-power mode, read and write alternating at 1 MHz,
       sequencer co-simulated and drawing no current
     - at most 15 uW
     - 12.15 uW
     - tt
     - extracted column
   * - The same with the sequencer's routed power from the flow
     - at most 15 uW
     - **28.4 uW, missed**
     - tt
     -
   * - The same with the sequencer as its synthesised kit cells
     - at most 15 uW
     - **19.06 uW, missed**
     - tt
     - record ``make lp-power-mapped``
   * - Low-power read energy, stretch
     - at most 3 pJ
     - **8.72 pJ, missed**
     - tt
     - extracted column
   * - Sense offset, mean +- 3 sigma, fast tail (40 samples)
     - within 45 mV
     - -35.0 mV worst
     - tt, ss_cold, ff_hot
     - schematic
   * - Sense offset, mean +- 3 sigma, low-power tail (40 samples)
     - within 45 mV
     - -36.6 mV worst
     - tt, ss_cold, ff_hot
     - schematic
   * - Input common-mode headroom above the precharge level
     - at least 0 mV
     - 83.2 mV (24.9 mV at sf_cold)
     - ss_cold
     - schematic
   * - Reads with mismatch at sf_cold, bits wrong (40 samples)
     - 0
     - 0
     - sf_cold
     - extracted column

The fast access misses the 12 ns limit at ss_cold and sf_cold. At sf_cold
the cascode of the tail starts with little gate drive and the drawn routes
load the amplifier (design notes, fast access at sf_cold), and at both
corners the sequencer's lines are timed at ss_n40C_1v60, the slowest table
(2.65 ns through the xor). The low-power power with the sequencer misses the
15 uW limit, mostly in the sequencer's clock gates and flip-flops (design
notes, sequencer power at the low-power activity). Both stand in
signoff/pending.

Sense amplifier
---------------

The amplifier was sized by hand at the operating points of single devices
in the kit's models (the figures beside each device in
spice/rf_sense.spice). The simulated figures come from sa_dc on the
schematic of rf_sense alone, run with ``signoff sim signoff/kiedualport.toml
sa_dc`` at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Hand
     - Simulated
     - Corner
   * - Input common-mode limit VDD - abs(VGS3) + VT1 above the precharge
       level, fast tail
     - 124 mV
     - 124 mV balanced, 83 mV with the worse input condition
     - ss_cold
   * - Gain gm1/(gds1 + gds3), fast tail
     - 14.3 dB
     - 13.8 dB
     - tt
   * - Gain gm1/(gds1 + gds3), low-power tail
     - 16.0 dB (2 IREF)
     - 14.9 dB (4 IREF)
     - tt
   * - Slew rate Itail/CL into the output inverter, fast tail
     - 1.9 V/ns
     - 1.33 V/ns
     - tt
   * - Slew rate Itail/CL, low-power tail
     - 0.47 V/ns
     - 0.34 V/ns
     - tt

The least headroom is at sf_cold, where the fast NMOS has the lowest
threshold (row sa_icmr_sf_cold). The hand slew figures take 8.5 fF on the
amplifier output. The simulated ones are lower because the drain junctions
and the gate of the output inverter add to it. Mismatch, from 40 fixed-seed
samples of sa_offset on the schematic at tt, gives the offset spread in the
figure below, within the 45 mV limit at 3 sigma.

Stability and start-up
----------------------

The macro contains no feedback amplifier. The sense amplifier is a
single-stage comparator driven open loop for the length of its window, and
the latch is a pair of inverters closed only after the window. The bias
mirror has no self-biased loop, because its reference branch is fed by the
IREF pin, so there is no start-up state to leave. What the bias does need is
time to settle after standby and reset. That wake-up is simulated by the
bias_wake bench (tail current within 1 % of its final value) and held by the
row wake_count against the 192-tick count.

Behavioural model
-----------------

model/kiedualport_model.sv is a real-number SystemVerilog model of the
macro with the same digital pins. It runs the sequencer's RTL on a model of
the array (model/rf_array_model.sv) whose events follow these equations:

- The read wordline rises the decoder delay after RWLE.
- A bitline that holds a one falls as VDD - I_read (t - t0) / C_rbl from the
  later of the precharge release and the wordline, and is sensed once it is
  45 mV (the offset limit) below VREF. A bitline that holds a zero droops
  only by the leakage of the other 15 cells.
- Q rises t_out + C_s (VDD/2) / I_tail after the later of the sense enable
  and the bitline crossing, with I_tail the tail current of the mode, and
  falls after a fixed delay.
- A write lands if the write wordline overlaps WDE for at least the cell's
  flip time.
- A read before the bias has woken, without a bitline crossing, or still
  resolving when the latch closes, and a write pulse that is too short,
  drive the affected bits to x.

The model bench (command bench ``model``) fits these parameters at each
corner from short transistor runs of its own: one extracted column read
through rf_decoder and rf_bias with the other 15 columns as load on the
shared lines, the column's pin and bitline capacitance, leakage of a
column, the decoders and the bias, and the bias wake-up. The sequencer's
delays come from the flow's timing of the routed design at the corner: the
slowest flip-flop line to the array for every flip-flop output and the
slowest line through the xor for the others. It then runs the
model and a whole-macro transistor read (bench/model_read.sp, two reads
in each mode, which between them give each bit both values) and prints the
model's error. The table gives the
runs ``signoff sim signoff/kiedualport.toml model --corner C`` at the
commit of this datasheet.

.. list-table:: Model against the transistors, whole macro on the extracted column
   :header-rows: 1
   :widths: 16 14 14 12 14 14 16

   * - Corner
     - Fast, transistors
     - Fast, model
     - Error
     - Low power, transistors
     - Low power, model
     - Error
   * - tt
     - 9.82 ns
     - 10.51 ns
     - +7.0 %
     - 70.23 ns
     - 70.69 ns
     - +0.7 %
   * - ss_cold
     - 12.07 ns
     - 12.67 ns
     - +5.0 %
     - 73.66 ns
     - 74.11 ns
     - +0.6 %
   * - sf_cold
     - 12.93 ns
     - 13.60 ns
     - +5.1 %
     - 75.46 ns
     - 76.00 ns
     - +0.7 %
   * - ff_hot
     - 9.04 ns
     - 9.61 ns
     - +6.3 %
     - 68.32 ns
     - 68.69 ns
     - +0.6 %
   * - fs_hot
     - 9.20 ns
     - 9.67 ns
     - +5.1 %
     - 68.18 ns
     - 68.56 ns
     - +0.6 %

The access times of this table are the slower bit of two reads, so they lie
below those of func_fast and func_lp, which read the whole pattern. The
model also gives energy and leakage from the same block runs:

.. list-table:: Energy and leakage of the model (array, decoders, bias and the sequencer's output cells, not the sequencer's logic)
   :header-rows: 1
   :widths: 16 17 17 16 17 17

   * - Corner
     - Read, fast
     - Read, low power
     - Write
     - Active idle
     - Standby
   * - tt
     - 9.55 pJ
     - 8.30 pJ
     - 3.02 pJ
     - 2.17 uA
     - 0.009 uA
   * - ss_cold
     - 7.39 pJ
     - 6.47 pJ
     - 2.51 pJ
     - 1.73 uA
     - 0.004 uA
   * - sf_cold
     - 6.66 pJ
     - 5.89 pJ
     - 2.29 pJ
     - 1.58 uA
     - 0.004 uA
   * - ff_hot
     - 12.28 pJ
     - 10.69 pJ
     - 4.19 pJ
     - 2.83 uA
     - 0.386 uA
   * - fs_hot
     - 13.23 pJ
     - 11.28 pJ
     - 4.06 pJ
     - 3.08 uA
     - 0.423 uA

Active idle current is mostly the bias branch with IREF. The model's
standby figure is taken 1 us after a state set by initial conditions, so at
ff_hot it lies above the 0.209 uA of the standby bench, which measures the
macro several microseconds into standby.

The records over temperature and supply (``make model-records``, model at
tt over 0, 25 and 70 C at 1.8 V and over 1.62, 1.8 and 1.98 V at 25 C, and
at ff_hot over temperature) are in the table below and in the standby curve.
Every record takes the sequencer delays of its corner (tt or ff_hot), at
whatever temperature and supply.

.. list-table:: Model records (make model-records)
   :header-rows: 1
   :widths: 16 14 14 18 20 18

   * - Process
     - Temperature
     - Supply
     - Fast access
     - Low-power access
     - Standby current
   * - tt
     - 25 C
     - 1.62 V
     - 10.62 ns
     - 70.82 ns
     - 0.0065 uA
   * - tt
     - 0 C
     - 1.80 V
     - 10.58 ns
     - 70.92 ns
     - 0.0052 uA
   * - tt
     - 25 C
     - 1.80 V
     - 10.51 ns
     - 70.69 ns
     - 0.0090 uA
   * - tt
     - 70 C
     - 1.80 V
     - 10.38 ns
     - 70.29 ns
     - 0.0658 uA
   * - ff
     - 0 C
     - 1.98 V
     - 9.81 ns
     - 69.22 ns
     - 0.0194 uA
   * - tt
     - 25 C
     - 1.98 V
     - 10.48 ns
     - 70.59 ns
     - 0.0130 uA
   * - ff
     - 25 C
     - 1.98 V
     - 9.73 ns
     - 69.02 ns
     - 0.0602 uA
   * - ff
     - 70 C
     - 1.98 V
     - 9.61 ns
     - 68.69 ns
     - 0.3857 uA

Sequencer implementation
------------------------

The sequencer (rtl/rf_sequencer.sv) is placed and routed by the stock
OpenROAD flow on sky130_fd_sc_hd when the project is built (flow/run_flow.sh
route), with CORNERS slow and fast, a 5 % derate and a clock of 6.25 ns
with both edges used. The command bench ``seq_flow`` checks the routed
design and prints its figures. The figures below are from ``signoff sim
signoff/kiedualport.toml seq_flow`` at the commit of this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Liberty
   * - Worst setup slack, 5 % derate
     - 0.072 ns
     - ss_n40C_1v60 (1.044 ns at ff_n40C_1v95)
   * - Worst hold slack, 5 % derate
     - 0.236 ns
     - ff_n40C_1v95 (0.368 ns at ss_n40C_1v60)
   * - Routing and antenna violations
     - 0
     -
   * - Power at the low-power activity (16 MHz, a read and a write
       alternating at 1 MHz)
     - 16.3 uW
     - tt_025C_1v80
   * - Leakage
     - 4.08 nW at -40 C, 4,150 nW at 100 C
     - ff_n40C_1v95, ff_100C_1v95
   * - Cells and cell area
     - 278 cells, 3,331 um\ :sup:`2`
     -

The slow corner is the cold table because the kit's cells are slower cold
than hot at 1.6 V. The kit has no fast table between -40 C and 100 C. The
synthesised cells simulated as transistors in reset at ff_hot
(seq_standby) draw 0.015 uA.

Every line of the co-simulated sequencer carries its own clock-to-pin
delay in the routed design at the corner of the run, timed without derate
at the Liberty of the table below (``make seq_delays``, build/flow/lines).
The kit has no skewed tables, so sf_cold and fs_hot take the slower of the
two tables beside them. The rows seq_delay_xor and seq_delay_flop hold the
co-simulated delay at the sequencer's pins within 10 % of these figures.

.. list-table:: Clock to line of the routed sequencer, slowest line of each kind
   :header-rows: 1
   :widths: 14 22 22 20 22

   * - Corner
     - Liberty
     - Flip-flop to the array
     - Through the xor
     - BIAS_EN, RDY, ASLEEP
   * - tt
     - tt_025C_1v80
     - 1.05 ns (WWLE)
     - 1.28 ns (SAE_F)
     - 1.18 ns (BIAS_EN)
   * - ss_cold
     - ss_n40C_1v60
     - 2.10 ns (WWLE)
     - 2.65 ns (PRE_N)
     - 2.65 ns (BIAS_EN)
   * - sf_cold
     - ss_n40C_1v60
     - 2.10 ns (WWLE)
     - 2.65 ns (PRE_N)
     - 2.65 ns (BIAS_EN)
   * - ff_hot
     - ff_100C_1v95
     - 0.73 ns (WWLE)
     - 0.87 ns (SAE_F)
     - 0.76 ns (BIAS_EN)
   * - fs_hot
     - tt_100C_1v80
     - 1.06 ns (WWLE)
     - 1.29 ns (SAE_F)
     - 1.16 ns (BIAS_EN)

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Area
     - Source
   * - rf_column, 6.0 um by 80.9 um
     - 485.3 um\ :sup:`2`
     - drawn (layout/rf_column.tcl)
   * - 16 columns, about 96 um by 81 um
     - 7,765 um\ :sup:`2`
     - drawn column, abutted
   * - rf_sequencer, placed and routed
     - 6,694 um\ :sup:`2` die, 3,331 um\ :sup:`2` of cells
     - seq_flow
   * - rf_decoder (2) and rf_bias
     - not drawn
     -

The decoders and the bias are not drawn, so no figure for the whole macro
is given.

Curves
------

The curves are drawn by tools/plot_datasheet.py (``make plots``) from the
runs of ``make datasheet-runs`` and ``make model-records`` at the commit of
this datasheet.

.. figure:: read_waveforms.png

   A read of each value in each mode, column 0 of the whole macro on the
   extracted column at tt (transistor read of the model bench): RBL, VREF,
   the amplifier output and Q.

.. figure:: access_corners.png

   Access time at every corner, whole macro on the extracted column against
   the model (model bench, two reads in each mode).

.. figure:: offset_histogram.png

   Input offset of rf_sense on its schematic, 40 fixed-seed mismatch
   samples at tt, both tails.

.. figure:: standby_temperature.png

   Standby current of the model over temperature at tt, 1.8 V and at ff,
   1.98 V, without the sequencer.

.. figure:: rf_column.png

   The drawn column, turned on its side, row 15 on the left and the sense
   amplifier on the right.
