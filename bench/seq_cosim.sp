seq_cosim: the co-simulated sequencer alone, event order and spacing in both modes, standby and wake-up

.include ../spice/rf_sequencer.spice
.include seq_cosim_stimulus.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}

* clock
aclock [clk] clock_file
.model clock_file d_source input_file="$ROOT/bench/seq_cosim_clock.txt"

* input drive
rrst_n rst_n_source rst_n 500
rmode mode_source mode 500
rsleep sleep_source sleep 500
rre re_source re 500
rwe we_source we 500
rra0 ra0_source ra0 500
rra1 ra1_source ra1 500
rra2 ra2_source ra2 500
rra3 ra3_source ra3 500
rwa0 wa0_source wa0 500
rwa1 wa1_source wa1 500
rwa2 wa2_source wa2 500
rwa3 wa3_source wa3 500
rd0 d0_source d0 500
rd1 d1_source d1 500
rd2 d2_source d2 500
rd3 d3_source d3 500
rd4 d4_source d4 500
rd5 d5_source d5 500
rd6 d6_source d6 500
rd7 d7_source d7 500
rd8 d8_source d8 500
rd9 d9_source d9 500
rd10 d10_source d10 500
rd11 d11_source d11 500
rd12 d12_source d12 500
rd13 d13_source d13 500
rd14 d14_source d14 500
rd15 d15_source d15 500

xseq clk rst_n mode sleep re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n rwle wwle wde sae_f sae_l sal bias_en rdy asleep
+ raq0 raq1 raq2 raq3 waq0 waq1 waq2 waq3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 vdd 0 rf_sequencer

* loads: row lines across 16 columns, then single gates and short wires
cpre_n pre_n 0 50f
crwle rwle 0 50f
cwwle wwle 0 50f
cwde wde 0 50f
csae_f sae_f 0 50f
csae_l sae_l 0 50f
csal sal 0 50f
cbias_en bias_en 0 10f
crdy rdy 0 10f
casleep asleep 0 10f
craq0 raq0 0 10f
craq1 raq1 0 10f
craq2 raq2 0 10f
craq3 raq3 0 10f
cwaq0 waq0 0 10f
cwaq1 waq1 0 10f
cwaq2 waq2 0 10f
cwaq3 waq3 0 10f
cwd0 wd0 0 10f
cwd1 wd1 0 10f
cwd2 wd2 0 10f
cwd3 wd3 0 10f
cwd4 wd4 0 10f
cwd5 wd5 0 10f
cwd6 wd6 0 10f
cwd7 wd7 0 10f
cwd8 wd8 0 10f
cwd9 wd9 0 10f
cwd10 wd10 0 10f
cwd11 wd11 0 10f
cwd12 wd12 0 10f
cwd13 wd13 0 10f
cwd14 wd14 0 10f
cwd15 wd15 0 10f

.control
save v(pre_n) v(rwle) v(wwle) v(wde) v(sae_f) v(sae_l) v(sal) v(bias_en) v(rdy) v(asleep)
+ v(raq0) v(raq1) v(raq2) v(raq3) v(waq0) v(waq1) v(waq2) v(waq3)
+ v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7)
+ v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15)
+ v(xseq.rdy_out) v(xseq.raq0_out) v(xseq.pre_n_out) v(xseq.rwle_out) v(xseq.sae_f_out)
+ v(xseq.sal_out) v(xseq.waq1_out) v(xseq.wd0_out) v(xseq.wde_out) v(xseq.wwle_out)
+ v(xseq.sae_l_out) v(xseq.bias_en_out) v(xseq.asleep_out)
tran 1n $&stop_time

let mid = supply/2
let failures = 0
let wake_half = 2*wake_ticks

* edges: case, line, direction, which edge after the case starts, half tick it must fall in
set edge_case = ( reset_wake )
set edge_line = ( rdy )
set edge_kind = ( rise )
set edge_count = ( 1 )
set edge_tick = ( $&wake_half )

set edge_case = ( $edge_case fast_read fast_read fast_read fast_read fast_read )
set edge_line = ( $edge_line rdy pre_n rwle sae_f sal )
set edge_kind = ( $edge_kind fall rise rise rise rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 0 1 1 2 2 )
set edge_case = ( $edge_case fast_read fast_read fast_read fast_read fast_read )
set edge_line = ( $edge_line sae_f sal rwle pre_n rdy )
set edge_kind = ( $edge_kind fall fall fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 5 5 5 6 12 )

set edge_case = ( $edge_case fast_write fast_write fast_write fast_write fast_write fast_write )
set edge_line = ( $edge_line rdy wde wwle wwle wde rdy )
set edge_kind = ( $edge_kind fall rise rise fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 1 1 )
set edge_tick = ( $edge_tick 0 7 7 11 12 12 )

set edge_case = ( $edge_case fast_read_write fast_read_write fast_read_write fast_read_write )
set edge_line = ( $edge_line pre_n rwle sae_f sal )
set edge_kind = ( $edge_kind rise rise rise rise )
set edge_count = ( $edge_count 1 1 1 1 )
set edge_tick = ( $edge_tick 1 1 2 2 )
set edge_case = ( $edge_case fast_read_write fast_read_write fast_read_write fast_read_write )
set edge_line = ( $edge_line sae_f sal rwle pre_n )
set edge_kind = ( $edge_kind fall fall fall fall )
set edge_count = ( $edge_count 1 1 1 1 )
set edge_tick = ( $edge_tick 5 5 5 6 )
set edge_case = ( $edge_case fast_read_write fast_read_write fast_read_write fast_read_write fast_read_write )
set edge_line = ( $edge_line wde wwle wwle wde rdy )
set edge_kind = ( $edge_kind rise rise fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 7 7 11 12 12 )

* the request on the SLEEP edge runs to its end before standby
set edge_case = ( $edge_case sleep_request sleep_request sleep_request sleep_request sleep_request )
set edge_line = ( $edge_line pre_n sae_f sae_f pre_n rdy )
set edge_kind = ( $edge_kind rise rise fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 1 2 5 6 12 )
set edge_case = ( $edge_case sleep_request sleep_request sleep_request sleep_request )
set edge_line = ( $edge_line bias_en pre_n rdy asleep )
set edge_kind = ( $edge_kind fall rise fall rise )
set edge_count = ( $edge_count 1 2 2 1 )
set edge_tick = ( $edge_tick 14 14 14 15 )

set edge_case = ( $edge_case sleep_wake sleep_wake sleep_wake sleep_wake )
set edge_line = ( $edge_line bias_en pre_n asleep rdy )
set edge_kind = ( $edge_kind rise fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 )
set edge_tick = ( $edge_tick 0 0 1 $&wake_half )

set edge_case = ( $edge_case lp_read lp_read lp_read lp_read lp_read )
set edge_line = ( $edge_line rdy pre_n rwle sae_l sal )
set edge_kind = ( $edge_kind fall rise rise rise rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 0 1 1 2 2 )
set edge_case = ( $edge_case lp_read lp_read lp_read lp_read lp_read )
set edge_line = ( $edge_line sae_l sal rwle pre_n rdy )
set edge_kind = ( $edge_kind fall fall fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 3 3 3 4 8 )

set edge_case = ( $edge_case lp_read_write lp_read_write lp_read_write lp_read_write )
set edge_line = ( $edge_line pre_n rwle sae_l sal )
set edge_kind = ( $edge_kind rise rise rise rise )
set edge_count = ( $edge_count 1 1 1 1 )
set edge_tick = ( $edge_tick 1 1 2 2 )
set edge_case = ( $edge_case lp_read_write lp_read_write lp_read_write lp_read_write )
set edge_line = ( $edge_line sae_l sal rwle pre_n )
set edge_kind = ( $edge_kind fall fall fall fall )
set edge_count = ( $edge_count 1 1 1 1 )
set edge_tick = ( $edge_tick 3 3 3 4 )
set edge_case = ( $edge_case lp_read_write lp_read_write lp_read_write lp_read_write lp_read_write )
set edge_line = ( $edge_line wde wwle wwle wde rdy )
set edge_kind = ( $edge_kind rise rise fall fall rise )
set edge_count = ( $edge_count 1 1 1 1 1 )
set edge_tick = ( $edge_tick 5 5 7 8 8 )

set edge_case = ( $edge_case lp_sleep lp_sleep lp_sleep lp_sleep )
set edge_line = ( $edge_line bias_en pre_n rdy asleep )
set edge_kind = ( $edge_kind fall rise fall rise )
set edge_count = ( $edge_count 1 1 1 1 )
set edge_tick = ( $edge_tick 0 0 0 1 )

let index = 1
repeat $#edge_line
  set case = $edge_case[$&index]
  set line = $edge_line[$&index]
  set kind = $edge_kind[$&index]
  let start = $case
  let half = {$case}_half
  let edge_time = -1
  meas tran edge_time when v($line)=$&mid $kind=$edge_count[$&index] td=$&start >> measures.log
  let tick = floor((edge_time - start)/half)
  if tick <> $edge_tick[$&index]
    echo failed: $case $line $kind at half tick $&tick, expected $edge_tick[$&index]
    let failures = failures + 1
  end
  let index = index + 1
end

* lines that must stay low for 16 half ticks from the start of the case
set quiet_case = ( reset_ignored reset_ignored reset_ignored reset_ignored reset_ignored reset_ignored )
set quiet_line = ( rwle wwle wde sae_f sal rdy )
set quiet_case = ( $quiet_case reset_ignored fast_read fast_read fast_read )
set quiet_line = ( $quiet_line pre_n sae_l wde wwle )
set quiet_case = ( $quiet_case fast_write fast_write fast_write fast_write fast_write )
set quiet_line = ( $quiet_line rwle sae_f sae_l sal pre_n )
set quiet_case = ( $quiet_case fast_read_write sleep_request sleep_request sleep_request )
set quiet_line = ( $quiet_line sae_l sae_l wde wwle )
set quiet_case = ( $quiet_case sleep_ignored sleep_ignored sleep_ignored sleep_ignored sleep_ignored sleep_ignored )
set quiet_line = ( $quiet_line rwle wwle wde sae_f sal rdy )
set quiet_case = ( $quiet_case sleep_ignored lp_read lp_read lp_read lp_read_write )
set quiet_line = ( $quiet_line pre_n sae_f wde wwle sae_f )
set quiet_case = ( $quiet_case lp_sleep lp_sleep lp_sleep lp_sleep lp_sleep lp_sleep )
set quiet_line = ( $quiet_line rwle wwle wde sae_f sae_l sal )

let index = 1
repeat $#quiet_line
  set case = $quiet_case[$&index]
  set line = $quiet_line[$&index]
  let start = $case
  let finish = start + 16*{$case}_half
  let peak = 2*supply
  meas tran peak max v($line) from=$&start to=$&finish >> measures.log
  if peak gt mid
    echo failed: $case $line not quiet, peak $&peak V
    let failures = failures + 1
  end
  let index = index + 1
end

* registered address and data, four half ticks after the sampling edge
set level_case = ( reset_ignored reset_ignored reset_ignored reset_ignored reset_ignored reset_ignored )
set level_line = ( raq0 raq1 waq2 waq3 wd0 wd15 )
set level_value = ( 0 0 0 0 0 0 )
set level_case = ( $level_case fast_read fast_read fast_read fast_read )
set level_line = ( $level_line raq0 raq1 raq2 raq3 )
set level_value = ( $level_value 1 0 1 0 )
set level_case = ( $level_case fast_write fast_write fast_write fast_write )
set level_line = ( $level_line waq0 waq1 waq2 waq3 )
set level_value = ( $level_value 0 1 0 1 )
set level_case = ( $level_case fast_write fast_write fast_write fast_write fast_write fast_write fast_write fast_write )
set level_line = ( $level_line wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 )
set level_value = ( $level_value 1 1 0 0 0 0 1 1 )
set level_case = ( $level_case fast_write fast_write fast_write fast_write fast_write fast_write fast_write fast_write )
set level_line = ( $level_line wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 )
set level_value = ( $level_value 1 0 1 0 0 1 0 1 )
set level_case = ( $level_case fast_read_write fast_read_write fast_read_write fast_read_write )
set level_line = ( $level_line raq0 raq1 raq2 raq3 )
set level_value = ( $level_value 1 0 0 1 )
set level_case = ( $level_case fast_read_write fast_read_write fast_read_write fast_read_write )
set level_line = ( $level_line waq0 waq1 waq2 waq3 )
set level_value = ( $level_value 0 1 1 0 )
set level_case = ( $level_case fast_read_write fast_read_write fast_read_write fast_read_write )
set level_line = ( $level_line wd0 wd1 wd2 wd3 )
set level_value = ( $level_value 0 0 1 1 )
set level_case = ( $level_case sleep_request sleep_request sleep_request sleep_request )
set level_line = ( $level_line raq0 raq1 raq2 raq3 )
set level_value = ( $level_value 0 0 1 1 )

* a read leaves the write registers alone, and an ignored request moves nothing
set level_case = ( $level_case sleep_request sleep_request sleep_request sleep_request )
set level_line = ( $level_line waq1 waq2 wd2 wd0 )
set level_value = ( $level_value 1 1 1 0 )
set level_case = ( $level_case sleep_ignored sleep_ignored sleep_ignored sleep_ignored sleep_ignored sleep_ignored )
set level_line = ( $level_line raq0 raq1 waq0 waq2 wd0 wd2 )
set level_value = ( $level_value 0 0 0 1 0 1 )
set level_case = ( $level_case lp_read lp_read lp_read lp_read )
set level_line = ( $level_line raq0 raq1 raq2 raq3 )
set level_value = ( $level_value 0 1 0 1 )
set level_case = ( $level_case lp_read_write lp_read_write lp_read_write lp_read_write )
set level_line = ( $level_line raq0 raq1 raq2 raq3 )
set level_value = ( $level_value 0 1 1 0 )
set level_case = ( $level_case lp_read_write lp_read_write lp_read_write lp_read_write lp_read_write lp_read_write )
set level_line = ( $level_line waq0 waq3 wd0 wd1 wd14 wd15 )
set level_value = ( $level_value 1 1 1 0 0 0 )

let index = 1
repeat $#level_line
  set case = $level_case[$&index]
  set line = $level_line[$&index]
  let sample_time = $case + 4*{$case}_half
  let level = -1
  meas tran level find v($line) at=$&sample_time >> measures.log
  let bit = level gt mid
  if bit <> $level_value[$&index]
    echo failed: $case $line reads $&bit, expected $level_value[$&index]
    let failures = failures + 1
  end
  let index = index + 1
end

* clock to line at the sequencer's pins, the inputs of its output cells
set delay_case = ( fast_read fast_read fast_read fast_read fast_read fast_read )
set delay_line = ( rdy raq0 pre_n rwle sae_f sal )
set delay_kind = ( fall rise rise rise rise rise )
set delay_tick = ( 0 0 1 1 2 2 )
set delay_case = ( $delay_case fast_write fast_write fast_write fast_write lp_read )
set delay_line = ( $delay_line waq1 wd0 wde wwle sae_l )
set delay_kind = ( $delay_kind rise rise rise rise rise )
set delay_tick = ( $delay_tick 0 0 7 7 2 )
set delay_case = ( $delay_case sleep_request sleep_request )
set delay_line = ( $delay_line bias_en asleep )
set delay_kind = ( $delay_kind fall rise )
set delay_tick = ( $delay_tick 14 15 )

let index = 1
repeat $#delay_line
  set case = $delay_case[$&index]
  set line = $delay_line[$&index]
  let start = $case
  let half = {$case}_half
  let edge_time = -1
  meas tran edge_time when v(xseq.{$line}_out)=$&mid $delay_kind[$&index]=1 td=$&start >> measures.log
  let {$line}_delay_ns = 1e9*(edge_time - start - $delay_tick[$&index]*half)
  print {$line}_delay_ns
  let index = index + 1
end

* clock to sense enable
let sense_edge = fast_read + 2*fast_read_half
meas tran sense_time when v(sae_f)=$&mid rise=1 td=$&fast_read >> measures.log
let seq_delay_ns = 1e9*(sense_time - sense_edge)

print failures seq_delay_ns
.endc

.end
