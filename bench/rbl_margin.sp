rbl_margin: one column read through rf_decoder in sequencer order, the other 15 cells leaking

.include ../spice/rf_column.spice
.include ../spice/rf_decoder.spice
.include ../spice/rf_bias.spice

.param h=3.125n
.param hl=31.25n
.param cycle={16*h}
.param lp_cycle={32*hl}
.param edge=150p
.param start=5n
.param f1={start+16*cycle}
.param f2={f1+cycle}
.param l1={f2+cycle}
.param l2={l1+lp_cycle}
.param stop={l2+6*hl}

vdd vdd 0 {vdd}

* reference and bias
vref vref_in 0 {vdd-0.2}
rref vref_in vref 500
ibias vdd iref {iref}
rbias vdd iref 100meg
vbias_en bias_en_in 0 {vdd}
rbias_en bias_en_in bias_en_buf 300
xbbias_en bias_en_buf 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias iref bias_en vbn vcn vdd 0 rf_bias

* access schedule
* Accesses 0 to 15 write a one into every row in fast mode. Access 16 reads row 10 and writes a
* zero into row 5, and access 17 reads row 5 and writes the one back. In low-power mode, access 18
* reads row 10 and writes the zero again, and access 19 reads row 5. Each zero is thus read in the
* access right after the write that flipped it, when the middle node of its read stack is still
* discharged and shares charge with the bitline, and each read of row 5 follows a read of a row
* that holds a one.

* read address, row 10 then row 5
vra0 ra0_in 0 pwl(0 0 {f2} 0 {f2+edge} {vdd} {l1} {vdd} {l1+edge} 0 {l2} 0 {l2+edge} {vdd})
vra1 ra1_in 0 pwl(0 {vdd} {f2} {vdd} {f2+edge} 0 {l1} 0 {l1+edge} {vdd} {l2} {vdd} {l2+edge} 0)
vra2 ra2_in 0 pwl(0 0 {f2} 0 {f2+edge} {vdd} {l1} {vdd} {l1+edge} 0 {l2} 0 {l2+edge} {vdd})
vra3 ra3_in 0 pwl(0 {vdd} {f2} {vdd} {f2+edge} 0 {l1} 0 {l1+edge} {vdd} {l2} {vdd} {l2+edge} 0)

* write address, rows 0 to 15 then row 5
vwa0 wa0_in 0 pwl(0 0 {start+1*cycle} 0 {start+1*cycle+edge} {vdd} {start+2*cycle} {vdd}
+ {start+2*cycle+edge} 0 {start+3*cycle} 0 {start+3*cycle+edge} {vdd} {start+4*cycle} {vdd}
+ {start+4*cycle+edge} 0 {start+5*cycle} 0 {start+5*cycle+edge} {vdd} {start+6*cycle} {vdd}
+ {start+6*cycle+edge} 0 {start+7*cycle} 0 {start+7*cycle+edge} {vdd} {start+8*cycle} {vdd}
+ {start+8*cycle+edge} 0 {start+9*cycle} 0 {start+9*cycle+edge} {vdd} {start+10*cycle} {vdd}
+ {start+10*cycle+edge} 0 {start+11*cycle} 0 {start+11*cycle+edge} {vdd} {start+12*cycle} {vdd}
+ {start+12*cycle+edge} 0 {start+13*cycle} 0 {start+13*cycle+edge} {vdd} {start+14*cycle} {vdd}
+ {start+14*cycle+edge} 0 {start+15*cycle} 0 {start+15*cycle+edge} {vdd})
vwa1 wa1_in 0 pwl(0 0 {start+2*cycle} 0 {start+2*cycle+edge} {vdd} {start+4*cycle} {vdd}
+ {start+4*cycle+edge} 0 {start+6*cycle} 0 {start+6*cycle+edge} {vdd} {start+8*cycle} {vdd}
+ {start+8*cycle+edge} 0 {start+10*cycle} 0 {start+10*cycle+edge} {vdd} {start+12*cycle} {vdd}
+ {start+12*cycle+edge} 0 {start+14*cycle} 0 {start+14*cycle+edge} {vdd} {f1} {vdd} {f1+edge} 0)
vwa2 wa2_in 0 pwl(0 0 {start+4*cycle} 0 {start+4*cycle+edge} {vdd} {start+8*cycle} {vdd}
+ {start+8*cycle+edge} 0 {start+12*cycle} 0 {start+12*cycle+edge} {vdd})
vwa3 wa3_in 0 pwl(0 0 {start+8*cycle} 0 {start+8*cycle+edge} {vdd} {f1} {vdd} {f1+edge} 0)

* write data
vd d_in 0 pwl(0 {vdd} {f1} {vdd} {f1+edge} 0 {f2} 0 {f2+edge} {vdd} {l1} {vdd} {l1+edge} 0)

* write wordline enable, half ticks 7 to 11 in fast mode and 5 to 7 in low-power mode
vwwle wwle_in 0 pwl(0 0
+ {start+0*cycle+7*h} 0 {start+0*cycle+7*h+edge} {vdd} {start+0*cycle+11*h} {vdd} {start+0*cycle+11*h+edge} 0
+ {start+1*cycle+7*h} 0 {start+1*cycle+7*h+edge} {vdd} {start+1*cycle+11*h} {vdd} {start+1*cycle+11*h+edge} 0
+ {start+2*cycle+7*h} 0 {start+2*cycle+7*h+edge} {vdd} {start+2*cycle+11*h} {vdd} {start+2*cycle+11*h+edge} 0
+ {start+3*cycle+7*h} 0 {start+3*cycle+7*h+edge} {vdd} {start+3*cycle+11*h} {vdd} {start+3*cycle+11*h+edge} 0
+ {start+4*cycle+7*h} 0 {start+4*cycle+7*h+edge} {vdd} {start+4*cycle+11*h} {vdd} {start+4*cycle+11*h+edge} 0
+ {start+5*cycle+7*h} 0 {start+5*cycle+7*h+edge} {vdd} {start+5*cycle+11*h} {vdd} {start+5*cycle+11*h+edge} 0
+ {start+6*cycle+7*h} 0 {start+6*cycle+7*h+edge} {vdd} {start+6*cycle+11*h} {vdd} {start+6*cycle+11*h+edge} 0
+ {start+7*cycle+7*h} 0 {start+7*cycle+7*h+edge} {vdd} {start+7*cycle+11*h} {vdd} {start+7*cycle+11*h+edge} 0
+ {start+8*cycle+7*h} 0 {start+8*cycle+7*h+edge} {vdd} {start+8*cycle+11*h} {vdd} {start+8*cycle+11*h+edge} 0
+ {start+9*cycle+7*h} 0 {start+9*cycle+7*h+edge} {vdd} {start+9*cycle+11*h} {vdd} {start+9*cycle+11*h+edge} 0
+ {start+10*cycle+7*h} 0 {start+10*cycle+7*h+edge} {vdd} {start+10*cycle+11*h} {vdd} {start+10*cycle+11*h+edge} 0
+ {start+11*cycle+7*h} 0 {start+11*cycle+7*h+edge} {vdd} {start+11*cycle+11*h} {vdd} {start+11*cycle+11*h+edge} 0
+ {start+12*cycle+7*h} 0 {start+12*cycle+7*h+edge} {vdd} {start+12*cycle+11*h} {vdd} {start+12*cycle+11*h+edge} 0
+ {start+13*cycle+7*h} 0 {start+13*cycle+7*h+edge} {vdd} {start+13*cycle+11*h} {vdd} {start+13*cycle+11*h+edge} 0
+ {start+14*cycle+7*h} 0 {start+14*cycle+7*h+edge} {vdd} {start+14*cycle+11*h} {vdd} {start+14*cycle+11*h+edge} 0
+ {start+15*cycle+7*h} 0 {start+15*cycle+7*h+edge} {vdd} {start+15*cycle+11*h} {vdd} {start+15*cycle+11*h+edge} 0
+ {f1+7*h} 0 {f1+7*h+edge} {vdd} {f1+11*h} {vdd} {f1+11*h+edge} 0
+ {f2+7*h} 0 {f2+7*h+edge} {vdd} {f2+11*h} {vdd} {f2+11*h+edge} 0
+ {l1+5*hl} 0 {l1+5*hl+edge} {vdd} {l1+7*hl} {vdd} {l1+7*hl+edge} 0)

* write driver enable, half ticks 7 to 12 in fast mode and 5 to 8 in low-power mode
vwde wde_in 0 pwl(0 0
+ {start+0*cycle+7*h} 0 {start+0*cycle+7*h+edge} {vdd} {start+0*cycle+12*h} {vdd} {start+0*cycle+12*h+edge} 0
+ {start+1*cycle+7*h} 0 {start+1*cycle+7*h+edge} {vdd} {start+1*cycle+12*h} {vdd} {start+1*cycle+12*h+edge} 0
+ {start+2*cycle+7*h} 0 {start+2*cycle+7*h+edge} {vdd} {start+2*cycle+12*h} {vdd} {start+2*cycle+12*h+edge} 0
+ {start+3*cycle+7*h} 0 {start+3*cycle+7*h+edge} {vdd} {start+3*cycle+12*h} {vdd} {start+3*cycle+12*h+edge} 0
+ {start+4*cycle+7*h} 0 {start+4*cycle+7*h+edge} {vdd} {start+4*cycle+12*h} {vdd} {start+4*cycle+12*h+edge} 0
+ {start+5*cycle+7*h} 0 {start+5*cycle+7*h+edge} {vdd} {start+5*cycle+12*h} {vdd} {start+5*cycle+12*h+edge} 0
+ {start+6*cycle+7*h} 0 {start+6*cycle+7*h+edge} {vdd} {start+6*cycle+12*h} {vdd} {start+6*cycle+12*h+edge} 0
+ {start+7*cycle+7*h} 0 {start+7*cycle+7*h+edge} {vdd} {start+7*cycle+12*h} {vdd} {start+7*cycle+12*h+edge} 0
+ {start+8*cycle+7*h} 0 {start+8*cycle+7*h+edge} {vdd} {start+8*cycle+12*h} {vdd} {start+8*cycle+12*h+edge} 0
+ {start+9*cycle+7*h} 0 {start+9*cycle+7*h+edge} {vdd} {start+9*cycle+12*h} {vdd} {start+9*cycle+12*h+edge} 0
+ {start+10*cycle+7*h} 0 {start+10*cycle+7*h+edge} {vdd} {start+10*cycle+12*h} {vdd} {start+10*cycle+12*h+edge} 0
+ {start+11*cycle+7*h} 0 {start+11*cycle+7*h+edge} {vdd} {start+11*cycle+12*h} {vdd} {start+11*cycle+12*h+edge} 0
+ {start+12*cycle+7*h} 0 {start+12*cycle+7*h+edge} {vdd} {start+12*cycle+12*h} {vdd} {start+12*cycle+12*h+edge} 0
+ {start+13*cycle+7*h} 0 {start+13*cycle+7*h+edge} {vdd} {start+13*cycle+12*h} {vdd} {start+13*cycle+12*h+edge} 0
+ {start+14*cycle+7*h} 0 {start+14*cycle+7*h+edge} {vdd} {start+14*cycle+12*h} {vdd} {start+14*cycle+12*h+edge} 0
+ {start+15*cycle+7*h} 0 {start+15*cycle+7*h+edge} {vdd} {start+15*cycle+12*h} {vdd} {start+15*cycle+12*h+edge} 0
+ {f1+7*h} 0 {f1+7*h+edge} {vdd} {f1+12*h} {vdd} {f1+12*h+edge} 0
+ {f2+7*h} 0 {f2+7*h+edge} {vdd} {f2+12*h} {vdd} {f2+12*h+edge} 0
+ {l1+5*hl} 0 {l1+5*hl+edge} {vdd} {l1+8*hl} {vdd} {l1+8*hl+edge} 0)

* read phase: precharge off and read wordline enable at half tick 1, sense enable and latch open
* at 2, both off at 5 (fast) or 3 (low power), precharge back at 6 or 4
vpre_n pre_n_in 0 pwl(0 0
+ {f1+1*h} 0 {f1+1*h+edge} {vdd} {f1+6*h} {vdd} {f1+6*h+edge} 0
+ {f2+1*h} 0 {f2+1*h+edge} {vdd} {f2+6*h} {vdd} {f2+6*h+edge} 0
+ {l1+1*hl} 0 {l1+1*hl+edge} {vdd} {l1+4*hl} {vdd} {l1+4*hl+edge} 0
+ {l2+1*hl} 0 {l2+1*hl+edge} {vdd} {l2+4*hl} {vdd} {l2+4*hl+edge} 0)
vrwle rwle_in 0 pwl(0 0
+ {f1+1*h} 0 {f1+1*h+edge} {vdd} {f1+5*h} {vdd} {f1+5*h+edge} 0
+ {f2+1*h} 0 {f2+1*h+edge} {vdd} {f2+5*h} {vdd} {f2+5*h+edge} 0
+ {l1+1*hl} 0 {l1+1*hl+edge} {vdd} {l1+3*hl} {vdd} {l1+3*hl+edge} 0
+ {l2+1*hl} 0 {l2+1*hl+edge} {vdd} {l2+3*hl} {vdd} {l2+3*hl+edge} 0)
vsae_f sae_f_in 0 pwl(0 0
+ {f1+2*h} 0 {f1+2*h+edge} {vdd} {f1+5*h} {vdd} {f1+5*h+edge} 0
+ {f2+2*h} 0 {f2+2*h+edge} {vdd} {f2+5*h} {vdd} {f2+5*h+edge} 0)
vsae_l sae_l_in 0 pwl(0 0
+ {l1+2*hl} 0 {l1+2*hl+edge} {vdd} {l1+3*hl} {vdd} {l1+3*hl+edge} 0
+ {l2+2*hl} 0 {l2+2*hl+edge} {vdd} {l2+3*hl} {vdd} {l2+3*hl+edge} 0)
vsal sal_in 0 pwl(0 0
+ {f1+2*h} 0 {f1+2*h+edge} {vdd} {f1+5*h} {vdd} {f1+5*h+edge} 0
+ {f2+2*h} 0 {f2+2*h+edge} {vdd} {f2+5*h} {vdd} {f2+5*h+edge} 0
+ {l1+2*hl} 0 {l1+2*hl+edge} {vdd} {l1+3*hl} {vdd} {l1+3*hl+edge} 0
+ {l2+2*hl} 0 {l2+2*hl+edge} {vdd} {l2+3*hl} {vdd} {l2+3*hl+edge} 0)

* source impedance and the sequencer's output cells
rra0 ra0_in ra0_buf 300
rra1 ra1_in ra1_buf 300
rra2 ra2_in ra2_buf 300
rra3 ra3_in ra3_buf 300
rwa0 wa0_in wa0_buf 300
rwa1 wa1_in wa1_buf 300
rwa2 wa2_in wa2_buf 300
rwa3 wa3_in wa3_buf 300
rd d_in d_buf 300
rwwle wwle_in wwle_buf 300
rwde wde_in wde_buf 300
rpre_n pre_n_in pre_n_buf 300
rrwle rwle_in rwle_buf 300
rsae_f sae_f_in sae_f_buf 300
rsae_l sae_l_in sae_l_buf 300
rsal sal_in sal_buf 300

xbra0 ra0_buf 0 0 vdd vdd ra0 sky130_fd_sc_hd__buf_2
xbra1 ra1_buf 0 0 vdd vdd ra1 sky130_fd_sc_hd__buf_2
xbra2 ra2_buf 0 0 vdd vdd ra2 sky130_fd_sc_hd__buf_2
xbra3 ra3_buf 0 0 vdd vdd ra3 sky130_fd_sc_hd__buf_2
xbwa0 wa0_buf 0 0 vdd vdd wa0 sky130_fd_sc_hd__buf_2
xbwa1 wa1_buf 0 0 vdd vdd wa1 sky130_fd_sc_hd__buf_2
xbwa2 wa2_buf 0 0 vdd vdd wa2 sky130_fd_sc_hd__buf_2
xbwa3 wa3_buf 0 0 vdd vdd wa3 sky130_fd_sc_hd__buf_2
xbd d_buf 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbwwle wwle_buf 0 0 vdd vdd wwle sky130_fd_sc_hd__buf_4
xbwde wde_buf 0 0 vdd vdd wde sky130_fd_sc_hd__buf_4
xbpre_n pre_n_buf 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xbrwle rwle_buf 0 0 vdd vdd rwle sky130_fd_sc_hd__buf_4
xbsae_f sae_f_buf 0 0 vdd vdd sae_f sky130_fd_sc_hd__buf_4
xbsae_l sae_l_buf 0 0 vdd vdd sae_l sky130_fd_sc_hd__buf_4
xbsal sal_buf 0 0 vdd vdd sal sky130_fd_sc_hd__buf_4

* decoders and column
xread ra0 ra1 ra2 ra3 rwle rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 vdd 0 rf_decoder
xwrite wa0 wa1 wa2 wa3 wwle wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 vdd 0 rf_decoder
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rbl wbl wblb pre_n wde d vref vbn vcn sae_f sae_l sal q vdd 0 rf_column

* output load
xqload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1
cq q 0 6f

* wire and the other 15 columns
* Wire is taken at 0.2 fF/um and a 0.15 um gate at about 1.75 fF per um of width with overlap.
* The tail mirrors sit in triode while their switches are off, so each of the 20 mirror units on
* VBN counts with its whole gate, about 94 fF a column.

* wordlines: 55 um of wire with 15 read gates or 30 access gates
crwl0 rwl0 0 22f
crwl1 rwl1 0 22f
crwl2 rwl2 0 22f
crwl3 rwl3 0 22f
crwl4 rwl4 0 22f
crwl5 rwl5 0 22f
crwl6 rwl6 0 22f
crwl7 rwl7 0 22f
crwl8 rwl8 0 22f
crwl9 rwl9 0 22f
crwl10 rwl10 0 22f
crwl11 rwl11 0 22f
crwl12 rwl12 0 22f
crwl13 rwl13 0 22f
crwl14 rwl14 0 22f
crwl15 rwl15 0 22f
cwwl0 wwl0 0 37f
cwwl1 wwl1 0 37f
cwwl2 wwl2 0 37f
cwwl3 wwl3 0 37f
cwwl4 wwl4 0 37f
cwwl5 wwl5 0 37f
cwwl6 wwl6 0 37f
cwwl7 wwl7 0 37f
cwwl8 wwl8 0 37f
cwwl9 wwl9 0 37f
cwwl10 wwl10 0 37f
cwwl11 wwl11 0 37f
cwwl12 wwl12 0 37f
cwwl13 wwl13 0 37f
cwwl14 wwl14 0 37f
cwwl15 wwl15 0 37f

* shared lines: 110 um with the same gates in 15 more columns
cpre_n pre_n 0 48f
cwde wde 0 180f
csae_f sae_f 0 112f
csae_l sae_l 0 46f
csal sal 0 44f
cvref vref 0 168f
cvbn vbn 0 1440f
cvcn vcn 0 260f

* decoder inputs, enables and data
cra0 ra0 0 8f
cra1 ra1 0 8f
cra2 ra2 0 8f
cra3 ra3 0 8f
cwa0 wa0 0 8f
cwa1 wa1 0 8f
cwa2 wa2 0 8f
cwa3 wa3 0 8f
crwle rwle 0 8f
cwwle wwle 0 8f
cd d 0 20f
cbias_en bias_en 0 10f

.tran 0.1n {stop} 0 4n

.control
save v(vdd) v(rbl) v(vref) v(sae_f) v(sae_l) v(sal) v(q)
+ v(xcol.xc0_q) v(xcol.xc1_q) v(xcol.xc2_q) v(xcol.xc3_q) v(xcol.xc4_q) v(xcol.xc5_q) v(xcol.xc6_q)
+ v(xcol.xc7_q) v(xcol.xc8_q) v(xcol.xc9_q) v(xcol.xc10_q) v(xcol.xc11_q) v(xcol.xc12_q)
+ v(xcol.xc13_q) v(xcol.xc14_q) v(xcol.xc15_q)
run
let mid = v(vdd)[0]/2

* Every measure starts from an impossible value, so one that fails is caught below instead of
* leaving an old number behind.
let unset = 1e6
let missing = 0

* sense windows, from the sense enable edge to the latch closing
foreach name open_low_fast open_high_fast open_low_lp open_high_lp
  let $name = unset
end
foreach name close_low_fast close_high_fast close_low_lp close_high_lp
  let $name = unset
end
meas tran open_low_fast when v(sae_f)=mid rise=1
meas tran open_high_fast when v(sae_f)=mid rise=2
meas tran open_low_lp when v(sae_l)=mid rise=1
meas tran open_high_lp when v(sae_l)=mid rise=2
meas tran close_low_fast when v(sal)=mid fall=1
meas tran close_high_fast when v(sal)=mid fall=2
meas tran close_low_lp when v(sal)=mid fall=3
meas tran close_high_lp when v(sal)=mid fall=4
foreach name open_low_fast open_high_fast open_low_lp open_high_lp
  let missing = missing + ($name eq unset)
end
foreach name close_low_fast close_high_fast close_low_lp close_high_lp
  let missing = missing + ($name eq unset)
end

* bitline against the reference
* The margin is the smallest over the whole window rather than the value at the enable edge,
* because the tail's kickback and the leakage of the other cells act after that edge.
let below = v(vref) - v(rbl)
let above = v(rbl) - v(vref)
foreach name low_fast high_fast low_lp high_lp
  let $name = unset
end
if missing eq 0
  meas tran low_fast min below from=$&open_low_fast to=$&close_low_fast
  meas tran high_fast min above from=$&open_high_fast to=$&close_high_fast
  meas tran low_lp min below from=$&open_low_lp to=$&close_low_lp
  meas tran high_lp min above from=$&open_high_lp to=$&close_high_lp
end
foreach name low_fast high_fast low_lp high_lp
  let missing = missing + ($name eq unset)
end

* stored data at each window: row 5 holds a one for the first read of each mode and a zero for
* the second, and every other row holds a one
let cells_wrong = 0
let edges = vector(8)
let edges[0] = open_low_fast
let edges[1] = close_low_fast
let edges[2] = open_high_fast
let edges[3] = close_high_fast
let edges[4] = open_low_lp
let edges[5] = close_low_lp
let edges[6] = open_high_lp
let edges[7] = close_high_lp
foreach n 0 1 2 3 4 5 6 7
  let moment = edges[$n]
  foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
    let held = -1
    meas tran held find v(xcol.xc{$row}_q) at=$&moment
    let cells_wrong = cells_wrong + (held lt mid)
  end
end
foreach n 0 1 4 5
  let moment = edges[$n]
  let selected_one = -1
  meas tran selected_one find v(xcol.xc5_q) at=$&moment
  let cells_wrong = cells_wrong + (selected_one lt mid)
end
foreach n 2 3 6 7
  let moment = edges[$n]
  let selected_zero = unset
  meas tran selected_zero find v(xcol.xc5_q) at=$&moment
  let cells_wrong = cells_wrong + (selected_zero gt mid)
end
print cells_wrong

* data latched as each window closes, one for a discharged bitline
let q_low_fast = -1
let q_high_fast = unset
let q_low_lp = -1
let q_high_lp = unset
meas tran q_low_fast find v(q) when v(sal)=mid fall=1
meas tran q_high_fast find v(q) when v(sal)=mid fall=2
meas tran q_low_lp find v(q) when v(sal)=mid fall=3
meas tran q_high_lp find v(q) when v(sal)=mid fall=4
let read_errors = (q_low_fast lt mid) + (q_high_fast gt mid) + (q_low_lp lt mid) + (q_high_lp gt mid)
print read_errors

* margins, given only when every measure came through and the array held the intended data
if missing eq 0
  if cells_wrong eq 0
    let margin_low_fast_mv = 1000*low_fast
    let margin_high_fast_mv = 1000*high_fast
    let margin_low_lp_mv = 1000*low_lp
    let margin_high_lp_mv = 1000*high_lp
    let margin_fast_mv = min(margin_low_fast_mv, margin_high_fast_mv)
    let margin_lp_mv = min(margin_low_lp_mv, margin_high_lp_mv)
    let margin_mv = min(margin_fast_mv, margin_lp_mv)
    print margin_low_fast_mv margin_high_fast_mv margin_low_lp_mv margin_high_lp_mv
    print margin_fast_mv margin_lp_mv margin_mv
  else
    echo rbl_margin: no margin given because the array did not hold the intended data
  end
else
  echo rbl_margin: no margin given because a sense window edge or bitline level was not found
end
.endc

.end
