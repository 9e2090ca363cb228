kiedualport
===========

kiedualport is a 16-word by 16-bit register file for a low-power SKY130
microcontroller. It has one write port and one read port that work in the same
cycle, a fast read mode for active code and a low-power read mode for polling
loops, and a standby state in which the clock and the bias current stop and
every bit is held. It runs from 1.62 V to 1.98 V over 0 C to 70 C, and is built
from nfet_01v8 and pfet_01v8 of the SKY130 PDK.

Each of the 16 rows is a word of 8T cells. Every column has its own read
bitline, precharged to VDD, and its own sense amplifier, which compares the
bitline with the reference VREF a little below VDD. The amplifier is a
five-transistor stage with its tail current set by IREF through a wide-swing
cascode mirror, at 16 IREF in fast mode and 4 IREF in low-power mode, and it
draws current only during its sense window. A SystemVerilog sequencer, clocked
on both edges of CLK, registers the requests and times precharge, wordlines,
write drivers and sense windows in half ticks.

Block diagram
-------------

```
 CLK RST_N MODE SLEEP RE WE RA[3:0] WA[3:0] D[15:0]              IREF        VREF
  |                                                                |           |
  v                                                                v           |
 +---------------------------------+  BIAS_EN   +-----------------------+      |
 | rf_sequencer                    |----------->| rf_bias               |      |
 | input registers, tick counter,  |            | cascode mirror,       |      |
 | half-tick tables, clock gating  |            | shut-off in standby   |      |
 +---------------------------------+            +-----------------------+      |
   | RAQ    | WAQ     | WD, PRE_N, WDE,                     | VBN, VCN         |
   |        |         | SAE_F, SAE_L, SAL                   |                  |
   v        v         v                                     v                  v
 +-------+ +-------+ +-----------------------------------------------------------+
 |rf_dec.| |rf_dec.| | 16 x rf_column                                            |
 | read  | | write | |   16 x rf_bitcell (8T)                                    |
 +-------+ +-------+ |   rf_bitline: RBL precharge, differential write driver    |
   | RWL     | WWL   |   rf_sense: dual tail, NMOS pair, PMOS mirror, latch      |
   +---------+------>+-----------------------------------------------------------+
                                           |
 RDY ASLEEP <- rf_sequencer                v Q[15:0]
```

Results
-------

The macro's figures at every corner, the timing, the model and the curves are
in the datasheet (doc/datasheet.rst). The table below gives the worst result
of each row of the specification from ``.ci/run`` on a clean clone at commit
9b4d8d9, which ended SIGNOFF OPEN for ``signoff/kiedualport.toml`` (only
rows listed in ``signoff/pending`` open) and SIGNOFF PASS for
``signoff/rf_column.toml``. Every whole-macro bench and rbl_margin simulate
the column's extracted netlist ("extracted"), with the decoders, bias and
sequencer output cells on the schematic, the sequencer co-simulated with the
routed clock-to-line delay of each line at the corner, and the routes outside
the columns as estimated wire loads. sa_dc, sa_offset, cell_write and
bias_wake test a block alone on its schematic. The complete table is written
to ``build/signoff/kiedualport/spec/table.md``.

| Figure | Limit | Worst result | Bench |
|---|---|---|---|
| Fast-mode pattern at 20 MHz, bits read wrong | 0 | 0 at all 5 corners | func_fast, extracted |
| Low-power pattern at 1 MHz, bits read wrong | 0 | 0 at all 5 corners | func_lp, extracted |
| Fast read access, clock edge to valid output | at most 12 ns | **13.46 ns at sf_cold, 12.38 ns at ss_cold, missed** | func_fast, extracted |
| Low-power read access, clock edge to valid output | at most 80 ns | 76.60 ns at sf_cold | func_lp, extracted |
| Read bitline from the reference, worse stored value | at least 60 mV | 140.7 mV at sf_cold | rbl_margin, extracted |
| Sense offset, mean +- 3 sigma, fast tail | within +-45 mV | -35.0 mV (40 samples a corner at tt, ss_cold, ff_hot) | sa_offset, schematic |
| Sense offset, mean +- 3 sigma, low-power tail | within +-45 mV | -36.6 mV (40 samples a corner at tt, ss_cold, ff_hot) | sa_offset, schematic |
| VDD - abs(VGS3) + VT1 above the precharge level | at least 0 mV | 83.2 mV at ss_cold, 24.9 mV at sf_cold | sa_dc, schematic |
| Standby current, clocks and IREF stopped | at most 2 uA | 0.209 uA at ff_hot (0.223 uA with the sequencer's cells) | standby, extracted; seq_standby |
| Average power, low-power mode, read and write at 1 MHz | at most 15 uW | 12.15 uW at tt with the sequencer co-simulated and drawing no current; **28.4 uW with the sequencer's routed power, missed** | lp_power, extracted; seq_flow |
| Model read access against the transistors | within +-15 % | +7.0 % fast, +0.7 % low power | model, extracted |
| Co-simulated sequencer clock to line against the routed timing at the corner | within +-10 % | -0.06 % at ff_hot | seq_cosim |
| Sequencer bench, failed checks | 0 | 0 | seq_bench (Icarus) |
| Sequencer outputs unknown after reset | 0 | 0 | seq_reset (Icarus) |
| Routed sequencer, setup and hold slack, 5 % derate | at least 0 ns | 0.072 ns setup, 0.236 ns hold | seq_flow |
| Routed sequencer, routing and antenna violations | 0 | 0 | seq_flow |
| Standby current, stretch | at most 0.7 uA | 0.209 uA at ff_hot | standby, extracted |
| Low-power read energy per word, stretch | at most 3 pJ | **8.72 pJ at tt, missed** | lp_power, extracted |

The misses stand in ``signoff/pending`` with their causes. The column is
6.0 um by 80.9 um (485.3 um², a 16-column array about 96 um by 81 um), and
passes DRC in Magic's full rules and the kit's KLayout deck and LVS against
its schematic. The routed sequencer has 278 cells (3,331 um² of cells).

![rf_column, turned on its side, row 15 on the left and the sense amplifier on the right](doc/rf_column.png)

Pins
----

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | Sequencer clock, both edges used. 160 MHz in fast mode (8 ticks an access), 16 MHz in low-power mode (16 ticks an access) |
| RST_N | input | Asynchronous reset, active low |
| MODE | input | 1 selects fast mode, 0 low-power mode, sampled with each request |
| SLEEP | input | Standby request, taken at an idle edge that carries no request |
| RE, RA[3:0] | input | Read request and address |
| WE, WA[3:0], D[15:0] | input | Write request, address and data |
| Q[15:0] | output | Read data, latched. Q may move during a read's sense window and is valid from the access time until the next read's window |
| RDY | output | High when idle and awake. Requests are taken only while RDY is high |
| ASLEEP | output | High once standby has been taken and every standby level is in place. CLK and IREF may be stopped only while ASLEEP is high |
| IREF | input | Bias current, 1 uA into the pin (+-20 % over the corners) |
| VREF | input | Read reference, VDD - 200 mV |

RDY rises again at half tick 12 (fast) or 8 (low power) of an access, and
every transistor-level figure was simulated with requests 8 ticks (fast) and
16 ticks (low power) apart. After reset and after standby the sequencer
holds RDY low for 192 ticks of CLK while the bias settles. The count is the same in both modes and is sized for
160 MHz, so in low-power mode the wake-up lasts 12 us.

Getting started
---------------

The tools are ngspice 45 with Verilator and d_cosim, Icarus Verilog, Yosys
with its SystemVerilog front end, the stock OpenROAD flow under
``$FLOW_HOME``, Magic with the SKY130 PDK under ``$PDK_ROOT``, Netgen and
KLayout, Python 3 with pytest and the klayout module, and ``signoff``, the
project's sign-off command, which must be installed on the PATH. ``signoff``
judges every row of the specification at every corner, and its last line is
the verdict: only ``SIGNOFF PASS`` is signed off. ``make plots`` also needs
matplotlib.

Run the main job, the function benches of the whole macro at the typical
corner:

    make && signoff sim signoff/kiedualport.toml func_fast func_lp --corner tt

Pass the tests (the project's own tests, then ``signoff run`` on every
configuration in ``signoff/``, each row at each of its corners):

    make test

``.ci/run`` installs what it needs, builds from source, runs ``make test`` and
prints ``signoff/pending``. Records too long for CI are make targets:
``model-records`` (the model over temperature and supply),
``lp-power-mapped`` (lp_power with the sequencer as its synthesised kit
cells) and ``datasheet-runs`` with ``plots`` (the datasheet's curves).

Documents
---------

- doc/datasheet.rst: the reference manual of the macro, with its timing,
  electrical characteristics at every corner, the model and the curves.
- doc/design_review.rst: the review of the plan, with the run that covers each
  finding.
- doc/design_notes.rst: departures from the plan, the column layout, design
  and layout failures with their causes and fixes, and simulation times.
- layout/: one Magic script a drawn block (rf_bitcell, rf_bitline, rf_sense,
  rf_column), built by ``make``.
- model/: the real-number model of the macro and its bench.
- flow/: the sequencer's trip through the stock OpenROAD flow.
