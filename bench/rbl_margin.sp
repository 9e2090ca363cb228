rbl_margin: one column read through rf_decoder in sequencer order, other 15 cells leaking

.include ../spice/rf_column.spice
.include ../spice/rf_decoder.spice
.include ../spice/rf_bias.spice

.param h=3.125n
.param hl=31.25n
.param cycle={16*h}
.param edge=150p
.param start=5n

vdd vdd 0 {vdd}

* reference and bias
vref vref_in 0 {vdd-0.2}
rref vref_in vref 500
ibias vdd iref {iref}
rbias vdd iref 100meg
ven bias_en_in 0 {vdd}
ren bias_en_in bias_en_buf 300
xben bias_en_buf 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_4
xbias iref bias_en vbn vcn vdd 0 rf_bias

* sequencer outputs
* Cycles 0 to 15 write a one into every row. Row 5 is then read in fast mode (cycle 16) and in
* low-power mode (cycles 17 to 20), written with a zero (cycle 21) and read again the same two ways.
vra0 ra0_in 0 pwl(0 0 {start+16*cycle} 0 {start+16*cycle+edge} {vdd} {start+21*cycle} {vdd}
+ {start+21*cycle+edge} 0 {start+22*cycle} 0 {start+22*cycle+edge} {vdd})
vra1 ra1_in 0 pwl(0 {vdd} {start+16*cycle} {vdd} {start+16*cycle+edge} 0 {start+21*cycle} 0
+ {start+21*cycle+edge} {vdd} {start+22*cycle} {vdd} {start+22*cycle+edge} 0)
vra2 ra2_in 0 pwl(0 0 {start+16*cycle} 0 {start+16*cycle+edge} {vdd} {start+21*cycle} {vdd}
+ {start+21*cycle+edge} 0 {start+22*cycle} 0 {start+22*cycle+edge} {vdd})
vra3 ra3_in 0 pwl(0 {vdd} {start+16*cycle} {vdd} {start+16*cycle+edge} 0 {start+21*cycle} 0
+ {start+21*cycle+edge} {vdd} {start+22*cycle} {vdd} {start+22*cycle+edge} 0)
vd d_in 0 pwl(0 {vdd} {start+21*cycle} {vdd} {start+21*cycle+edge} 0)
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
+ {start+12*cycle+edge} 0 {start+14*cycle} 0 {start+14*cycle+edge} {vdd} {start+21*cycle} {vdd}
+ {start+21*cycle+edge} 0)
vwa2 wa2_in 0 pwl(0 0 {start+4*cycle} 0 {start+4*cycle+edge} {vdd} {start+8*cycle} {vdd}
+ {start+8*cycle+edge} 0 {start+12*cycle} 0 {start+12*cycle+edge} {vdd})
vwa3 wa3_in 0 pwl(0 0 {start+8*cycle} 0 {start+8*cycle+edge} {vdd} {start+21*cycle} {vdd}
+ {start+21*cycle+edge} 0)
vwwle wwle_in 0 pwl(0 0 {start+7*h} 0 {start+7*h+edge} {vdd} {start+11*h} {vdd} {start+11*h+edge} 0
+ {start+1*cycle+7*h} 0 {start+1*cycle+7*h+edge} {vdd} {start+1*cycle+11*h} {vdd} {start+1*cycle+11*h+edge} 0
+ {start+2*cycle+7*h} 0 {start+2*cycle+7*h+edge} {vdd} {start+2*cycle+11*h} {vdd} {start+2*cycle+11*h+edge} 0
+ {start+3*cycle+7*h} 0 {start+3*cycle+7*h+edge} {vdd} {start+3*cycle+11*h} {vdd} {start+3*cycle+11*h+edge} 0
+ {start+4*cycle+7*h} 0 {start+4*cycle+7*h+edge} {vdd} {start+4*cycle+11*h} {vdd} {start+4*cycle+11*h+edge} 0
+ {start+5*cycle+7*h} 0 {start+5*cycle+7*h+edge} {vdd} {start+5*cycle+11*h} {vdd} {start+5*cycle+11*h+edge} 0
+ {start+6*cycle+7*h} 0 {start+6*cycle+7*h+edge} {vdd} {start+6*cycle+11*h} {vdd} {start+6*cycle+11*h+edge} 0
+ {start+7*cycle+7*h} 0 {start+7*cycle+7*h+edge} {vdd} {start+7*cycle+11*h} {vdd} {start+7*cycle+11*h+edge} 0
+ {start+8*cycle+7*h} 0 {start+8*cycle+7*h+edge} {vdd} {start+8*cycle+11*h} {vdd} {start+8*cycle+11*h+edge} 0
+ {start+9*cycle+7*h} 0 {start+9*cycle+7*h+edge} {vdd} {start+9*cycle+11*h} {vdd} {start+9*cycle+11*h+edge} 0
+ {start+10*cycle+7*h} 0 {start+10*cycle+7*h+edge} {vdd} {start+10*cycle+11*h} {vdd}
+ {start+10*cycle+11*h+edge} 0 {start+11*cycle+7*h} 0 {start+11*cycle+7*h+edge} {vdd}
+ {start+11*cycle+11*h} {vdd} {start+11*cycle+11*h+edge} 0 {start+12*cycle+7*h} 0
+ {start+12*cycle+7*h+edge} {vdd} {start+12*cycle+11*h} {vdd} {start+12*cycle+11*h+edge} 0
+ {start+13*cycle+7*h} 0 {start+13*cycle+7*h+edge} {vdd} {start+13*cycle+11*h} {vdd}
+ {start+13*cycle+11*h+edge} 0 {start+14*cycle+7*h} 0 {start+14*cycle+7*h+edge} {vdd}
+ {start+14*cycle+11*h} {vdd} {start+14*cycle+11*h+edge} 0 {start+15*cycle+7*h} 0
+ {start+15*cycle+7*h+edge} {vdd} {start+15*cycle+11*h} {vdd} {start+15*cycle+11*h+edge} 0
+ {start+21*cycle+7*h} 0 {start+21*cycle+7*h+edge} {vdd} {start+21*cycle+11*h} {vdd}
+ {start+21*cycle+11*h+edge} 0)
vwde wde_in 0 pwl(0 0 {start+7*h} 0 {start+7*h+edge} {vdd} {start+12*h} {vdd} {start+12*h+edge} 0
+ {start+1*cycle+7*h} 0 {start+1*cycle+7*h+edge} {vdd} {start+1*cycle+12*h} {vdd} {start+1*cycle+12*h+edge} 0
+ {start+2*cycle+7*h} 0 {start+2*cycle+7*h+edge} {vdd} {start+2*cycle+12*h} {vdd} {start+2*cycle+12*h+edge} 0
+ {start+3*cycle+7*h} 0 {start+3*cycle+7*h+edge} {vdd} {start+3*cycle+12*h} {vdd} {start+3*cycle+12*h+edge} 0
+ {start+4*cycle+7*h} 0 {start+4*cycle+7*h+edge} {vdd} {start+4*cycle+12*h} {vdd} {start+4*cycle+12*h+edge} 0
+ {start+5*cycle+7*h} 0 {start+5*cycle+7*h+edge} {vdd} {start+5*cycle+12*h} {vdd} {start+5*cycle+12*h+edge} 0
+ {start+6*cycle+7*h} 0 {start+6*cycle+7*h+edge} {vdd} {start+6*cycle+12*h} {vdd} {start+6*cycle+12*h+edge} 0
+ {start+7*cycle+7*h} 0 {start+7*cycle+7*h+edge} {vdd} {start+7*cycle+12*h} {vdd} {start+7*cycle+12*h+edge} 0
+ {start+8*cycle+7*h} 0 {start+8*cycle+7*h+edge} {vdd} {start+8*cycle+12*h} {vdd} {start+8*cycle+12*h+edge} 0
+ {start+9*cycle+7*h} 0 {start+9*cycle+7*h+edge} {vdd} {start+9*cycle+12*h} {vdd} {start+9*cycle+12*h+edge} 0
+ {start+10*cycle+7*h} 0 {start+10*cycle+7*h+edge} {vdd} {start+10*cycle+12*h} {vdd}
+ {start+10*cycle+12*h+edge} 0 {start+11*cycle+7*h} 0 {start+11*cycle+7*h+edge} {vdd}
+ {start+11*cycle+12*h} {vdd} {start+11*cycle+12*h+edge} 0 {start+12*cycle+7*h} 0
+ {start+12*cycle+7*h+edge} {vdd} {start+12*cycle+12*h} {vdd} {start+12*cycle+12*h+edge} 0
+ {start+13*cycle+7*h} 0 {start+13*cycle+7*h+edge} {vdd} {start+13*cycle+12*h} {vdd}
+ {start+13*cycle+12*h+edge} 0 {start+14*cycle+7*h} 0 {start+14*cycle+7*h+edge} {vdd}
+ {start+14*cycle+12*h} {vdd} {start+14*cycle+12*h+edge} 0 {start+15*cycle+7*h} 0
+ {start+15*cycle+7*h+edge} {vdd} {start+15*cycle+12*h} {vdd} {start+15*cycle+12*h+edge} 0
+ {start+21*cycle+7*h} 0 {start+21*cycle+7*h+edge} {vdd} {start+21*cycle+12*h} {vdd}
+ {start+21*cycle+12*h+edge} 0)
vrwle rwle_in 0 pwl(0 0 {start+16*cycle+1*h} 0 {start+16*cycle+1*h+edge} {vdd} {start+16*cycle+5*h} {vdd}
+ {start+16*cycle+5*h+edge} 0 {start+17*cycle+1*hl} 0 {start+17*cycle+1*hl+edge} {vdd}
+ {start+17*cycle+3*hl} {vdd} {start+17*cycle+3*hl+edge} 0 {start+22*cycle+1*h} 0
+ {start+22*cycle+1*h+edge} {vdd} {start+22*cycle+5*h} {vdd} {start+22*cycle+5*h+edge} 0
+ {start+23*cycle+1*hl} 0 {start+23*cycle+1*hl+edge} {vdd} {start+23*cycle+3*hl} {vdd}
+ {start+23*cycle+3*hl+edge} 0)
vpre_n pre_n_in 0 pwl(0 0 {start+16*cycle+1*h} 0 {start+16*cycle+1*h+edge} {vdd} {start+16*cycle+6*h} {vdd}
+ {start+16*cycle+6*h+edge} 0 {start+17*cycle+1*hl} 0 {start+17*cycle+1*hl+edge} {vdd}
+ {start+17*cycle+4*hl} {vdd} {start+17*cycle+4*hl+edge} 0 {start+22*cycle+1*h} 0
+ {start+22*cycle+1*h+edge} {vdd} {start+22*cycle+6*h} {vdd} {start+22*cycle+6*h+edge} 0
+ {start+23*cycle+1*hl} 0 {start+23*cycle+1*hl+edge} {vdd} {start+23*cycle+4*hl} {vdd}
+ {start+23*cycle+4*hl+edge} 0)
vsae_f sae_f_in 0 pwl(0 0 {start+16*cycle+2*h} 0 {start+16*cycle+2*h+edge} {vdd} {start+16*cycle+5*h} {vdd}
+ {start+16*cycle+5*h+edge} 0 {start+22*cycle+2*h} 0 {start+22*cycle+2*h+edge} {vdd}
+ {start+22*cycle+5*h} {vdd} {start+22*cycle+5*h+edge} 0)
vsae_l sae_l_in 0 pwl(0 0 {start+17*cycle+2*hl} 0 {start+17*cycle+2*hl+edge} {vdd} {start+17*cycle+3*hl} {vdd}
+ {start+17*cycle+3*hl+edge} 0 {start+23*cycle+2*hl} 0 {start+23*cycle+2*hl+edge} {vdd}
+ {start+23*cycle+3*hl} {vdd} {start+23*cycle+3*hl+edge} 0)
vsal sal_in 0 pwl(0 0 {start+16*cycle+2*h} 0 {start+16*cycle+2*h+edge} {vdd} {start+16*cycle+5*h} {vdd}
+ {start+16*cycle+5*h+edge} 0 {start+17*cycle+2*hl} 0 {start+17*cycle+2*hl+edge} {vdd}
+ {start+17*cycle+3*hl} {vdd} {start+17*cycle+3*hl+edge} 0 {start+22*cycle+2*h} 0
+ {start+22*cycle+2*h+edge} {vdd} {start+22*cycle+5*h} {vdd} {start+22*cycle+5*h+edge} 0
+ {start+23*cycle+2*hl} 0 {start+23*cycle+2*hl+edge} {vdd} {start+23*cycle+3*hl} {vdd}
+ {start+23*cycle+3*hl+edge} 0)

rra0 ra0_in ra0_buf 300
rra1 ra1_in ra1_buf 300
rra2 ra2_in ra2_buf 300
rra3 ra3_in ra3_buf 300
rwa0 wa0_in wa0_buf 300
rwa1 wa1_in wa1_buf 300
rwa2 wa2_in wa2_buf 300
rwa3 wa3_in wa3_buf 300
rd d_in d_buf 300
rrwle rwle_in rwle_buf 300
rwwle wwle_in wwle_buf 300
rwde wde_in wde_buf 300
rpre pre_n_in pre_n_buf 300
rsaef sae_f_in sae_f_buf 300
rsael sae_l_in sae_l_buf 300
rsal sal_in sal_buf 300

xbra0 ra0_buf 0 0 vdd vdd ra0 sky130_fd_sc_hd__buf_4
xbra1 ra1_buf 0 0 vdd vdd ra1 sky130_fd_sc_hd__buf_4
xbra2 ra2_buf 0 0 vdd vdd ra2 sky130_fd_sc_hd__buf_4
xbra3 ra3_buf 0 0 vdd vdd ra3 sky130_fd_sc_hd__buf_4
xbwa0 wa0_buf 0 0 vdd vdd wa0 sky130_fd_sc_hd__buf_4
xbwa1 wa1_buf 0 0 vdd vdd wa1 sky130_fd_sc_hd__buf_4
xbwa2 wa2_buf 0 0 vdd vdd wa2 sky130_fd_sc_hd__buf_4
xbwa3 wa3_buf 0 0 vdd vdd wa3 sky130_fd_sc_hd__buf_4
xbd d_buf 0 0 vdd vdd d sky130_fd_sc_hd__buf_4
xbrwle rwle_buf 0 0 vdd vdd rwle sky130_fd_sc_hd__buf_4
xbwwle wwle_buf 0 0 vdd vdd wwle sky130_fd_sc_hd__buf_4
xbwde wde_buf 0 0 vdd vdd wde sky130_fd_sc_hd__buf_4
xbpre pre_n_buf 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xbsaef sae_f_buf 0 0 vdd vdd sae_f sky130_fd_sc_hd__buf_4
xbsael sae_l_buf 0 0 vdd vdd sae_l sky130_fd_sc_hd__buf_4
xbsal sal_buf 0 0 vdd vdd sal sky130_fd_sc_hd__buf_4

* decoders and column
xread ra0 ra1 ra2 ra3 rwle rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 rf_decoder
xwrite wa0 wa1 wa2 wa3 wwle wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 rf_decoder
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rbl wbl wblb pre_n wde d vref vbn vcn sae_f sae_l sal q vdd 0 rf_column

* wire and the other 15 columns, 0.2 fF/um and about 1.7 fF per um of gate width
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

* column lines: 40 um
crbl rbl 0 8f
cwbl wbl 0 8f
cwblb wblb 0 8f

* shared lines: 110 um with the same gates in 15 more columns
cpre pre_n 0 48f
cwde wde 0 175f
csaef sae_f 0 100f
csael sae_l 0 35f
csal sal 0 43f
cvref vref 0 170f
cvbn vbn 0 580f
cvcn vcn 0 240f

* decoder inputs, data and output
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
cq q 0 11f

.control
save v(vdd) v(rbl) v(vref) v(sae_f) v(sae_l) v(sal) v(q) v(rwl5) v(pre_n)
+ v(xcol.xc0.q) v(xcol.xc1.q) v(xcol.xc2.q) v(xcol.xc3.q) v(xcol.xc4.q) v(xcol.xc6.q) v(xcol.xc7.q) v(xcol.xc8.q) v(xcol.xc9.q) v(xcol.xc10.q) v(xcol.xc11.q) v(xcol.xc12.q) v(xcol.xc13.q) v(xcol.xc14.q) v(xcol.xc15.q)
tran 0.1n 1300n
let mid = v(vdd)[0]/2

* the first read of each mode finds a one, the second a zero
meas tran rbl_one_fast find v(rbl) when v(sae_f)=mid rise=1
meas tran ref_one_fast find v(vref) when v(sae_f)=mid rise=1
meas tran rbl_zero_fast find v(rbl) when v(sae_f)=mid rise=2
meas tran ref_zero_fast find v(vref) when v(sae_f)=mid rise=2
meas tran rbl_one_lp find v(rbl) when v(sae_l)=mid rise=1
meas tran ref_one_lp find v(vref) when v(sae_l)=mid rise=1
meas tran rbl_zero_lp find v(rbl) when v(sae_l)=mid rise=2
meas tran ref_zero_lp find v(vref) when v(sae_l)=mid rise=2

let margin_one_fast_mv = 1000*(ref_one_fast - rbl_one_fast)
let margin_zero_fast_mv = 1000*(rbl_zero_fast - ref_zero_fast)
let margin_one_lp_mv = 1000*(ref_one_lp - rbl_one_lp)
let margin_zero_lp_mv = 1000*(rbl_zero_lp - ref_zero_lp)
let margin_fast_mv = (margin_one_fast_mv + margin_zero_fast_mv - abs(margin_one_fast_mv - margin_zero_fast_mv))/2
let margin_lp_mv = (margin_one_lp_mv + margin_zero_lp_mv - abs(margin_one_lp_mv - margin_zero_lp_mv))/2
let margin_mv = (margin_fast_mv + margin_lp_mv - abs(margin_fast_mv - margin_lp_mv))/2
print margin_one_fast_mv margin_zero_fast_mv margin_one_lp_mv margin_zero_lp_mv
print margin_fast_mv margin_lp_mv margin_mv

* lowest point of a high bitline over the whole sense window, kickback included
meas tran open_fast when v(sae_f)=mid rise=2
meas tran shut_fast when v(sae_f)=mid fall=2
meas tran open_lp when v(sae_l)=mid rise=2
meas tran shut_lp when v(sae_l)=mid fall=2
meas tran low_fast min v(rbl) from=$&open_fast to=$&shut_fast
meas tran low_lp min v(rbl) from=$&open_lp to=$&shut_lp
let window_fast_mv = 1000*(low_fast - ref_zero_fast)
let window_lp_mv = 1000*(low_lp - ref_zero_lp)
print window_fast_mv window_lp_mv

* cells of the other rows that hold a one through the last read
let leaking_cells = 0
foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  meas tran held find v(xcol.xc{$row}.q) at=$&open_lp
  let leaking_cells = leaking_cells + (held gt mid)
end
print leaking_cells

* precharge from a discharged bitline to within 10 mV of VDD
let settled = v(vdd)[0] - 0.01
meas tran recharge when v(pre_n)=mid fall=1
meas tran restore trig v(pre_n) val=mid fall=1 targ v(rbl) val=$&settled rise=1 td=$&recharge
let restore_ns = 1e9*restore
print restore_ns

* data latched as each sense window closes, in the order one, one, zero, zero
meas tran q_one_fast find v(q) when v(sal)=mid fall=1
meas tran q_one_lp find v(q) when v(sal)=mid fall=2
meas tran q_zero_fast find v(q) when v(sal)=mid fall=3
meas tran q_zero_lp find v(q) when v(sal)=mid fall=4
let read_errors = (q_one_fast lt mid) + (q_one_lp lt mid) + (q_zero_fast gt mid) + (q_zero_lp gt mid)
print read_errors
.endc

.end
