cell_write: one row written three times through rf_bitline, wordline from rf_decoder, fast-mode timing

.include ../spice/rf_bitcell.spice
.include ../spice/rf_bitline.spice
.include ../spice/rf_decoder.spice

.param h=3.125n
.param cycle={16*h}
.param edge=150p
.param start=2n

vdd vdd 0 {vdd}

* sequencer outputs
* Row 5 is written in three cycles, even columns with 1, 0, 1 and odd columns with 0, 1, 0, so
* every cell makes both transitions and each transition is seen in both orders.
va0 a0_in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
va1 a1_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0)
va2 a2_in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
va3 a3_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0)
ven en_in 0 pwl(0 0 {start+7*h} 0 {start+7*h+edge} {vdd} {start+11*h} {vdd} {start+11*h+edge} 0
+ {start+1*cycle+7*h} 0 {start+1*cycle+7*h+edge} {vdd} {start+1*cycle+11*h} {vdd} {start+1*cycle+11*h+edge} 0
+ {start+2*cycle+7*h} 0 {start+2*cycle+7*h+edge} {vdd} {start+2*cycle+11*h} {vdd} {start+2*cycle+11*h+edge} 0)
vwde wde_in 0 pwl(0 0 {start+7*h} 0 {start+7*h+edge} {vdd} {start+12*h} {vdd} {start+12*h+edge} 0
+ {start+1*cycle+7*h} 0 {start+1*cycle+7*h+edge} {vdd} {start+1*cycle+12*h} {vdd} {start+1*cycle+12*h+edge} 0
+ {start+2*cycle+7*h} 0 {start+2*cycle+7*h+edge} {vdd} {start+2*cycle+12*h} {vdd} {start+2*cycle+12*h+edge} 0)
vdeven deven_in 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+cycle} {vdd} {start+cycle+edge} 0
+ {start+2*cycle} 0 {start+2*cycle+edge} {vdd})
vdodd dodd_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {start+cycle} 0 {start+cycle+edge} {vdd}
+ {start+2*cycle} {vdd} {start+2*cycle+edge} 0)
vpre pre_in 0 0

ra0 a0_in a0_buf 300
ra1 a1_in a1_buf 300
ra2 a2_in a2_buf 300
ra3 a3_in a3_buf 300
ren en_in en_buf 300
rwde wde_in wde_buf 300
rdeven deven_in deven_buf 300
rdodd dodd_in dodd_buf 300
rpre pre_in pre_buf 300

xba0 a0_buf 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_4
xba1 a1_buf 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_4
xba2 a2_buf 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_4
xba3 a3_buf 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_4
xben en_buf 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
xbwde wde_buf 0 0 vdd vdd wde sky130_fd_sc_hd__buf_4
xbdeven deven_buf 0 0 vdd vdd deven sky130_fd_sc_hd__buf_4
xbdodd dodd_buf 0 0 vdd vdd dodd sky130_fd_sc_hd__buf_4
xbpre pre_buf 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4

* decoder
xdec a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_decoder

* row 5 across 16 columns
xcell0 wbl0 wblb0 wl5 rbl0 0 vdd 0 rf_bitcell
xcell1 wbl1 wblb1 wl5 rbl1 0 vdd 0 rf_bitcell
xcell2 wbl2 wblb2 wl5 rbl2 0 vdd 0 rf_bitcell
xcell3 wbl3 wblb3 wl5 rbl3 0 vdd 0 rf_bitcell
xcell4 wbl4 wblb4 wl5 rbl4 0 vdd 0 rf_bitcell
xcell5 wbl5 wblb5 wl5 rbl5 0 vdd 0 rf_bitcell
xcell6 wbl6 wblb6 wl5 rbl6 0 vdd 0 rf_bitcell
xcell7 wbl7 wblb7 wl5 rbl7 0 vdd 0 rf_bitcell
xcell8 wbl8 wblb8 wl5 rbl8 0 vdd 0 rf_bitcell
xcell9 wbl9 wblb9 wl5 rbl9 0 vdd 0 rf_bitcell
xcell10 wbl10 wblb10 wl5 rbl10 0 vdd 0 rf_bitcell
xcell11 wbl11 wblb11 wl5 rbl11 0 vdd 0 rf_bitcell
xcell12 wbl12 wblb12 wl5 rbl12 0 vdd 0 rf_bitcell
xcell13 wbl13 wblb13 wl5 rbl13 0 vdd 0 rf_bitcell
xcell14 wbl14 wblb14 wl5 rbl14 0 vdd 0 rf_bitcell
xcell15 wbl15 wblb15 wl5 rbl15 0 vdd 0 rf_bitcell

xline0 rbl0 wbl0 wblb0 pre_n wde deven vdd 0 rf_bitline
xline1 rbl1 wbl1 wblb1 pre_n wde dodd vdd 0 rf_bitline
xline2 rbl2 wbl2 wblb2 pre_n wde deven vdd 0 rf_bitline
xline3 rbl3 wbl3 wblb3 pre_n wde dodd vdd 0 rf_bitline
xline4 rbl4 wbl4 wblb4 pre_n wde deven vdd 0 rf_bitline
xline5 rbl5 wbl5 wblb5 pre_n wde dodd vdd 0 rf_bitline
xline6 rbl6 wbl6 wblb6 pre_n wde deven vdd 0 rf_bitline
xline7 rbl7 wbl7 wblb7 pre_n wde dodd vdd 0 rf_bitline
xline8 rbl8 wbl8 wblb8 pre_n wde deven vdd 0 rf_bitline
xline9 rbl9 wbl9 wblb9 pre_n wde dodd vdd 0 rf_bitline
xline10 rbl10 wbl10 wblb10 pre_n wde deven vdd 0 rf_bitline
xline11 rbl11 wbl11 wblb11 pre_n wde dodd vdd 0 rf_bitline
xline12 rbl12 wbl12 wblb12 pre_n wde deven vdd 0 rf_bitline
xline13 rbl13 wbl13 wblb13 pre_n wde dodd vdd 0 rf_bitline
xline14 rbl14 wbl14 wblb14 pre_n wde deven vdd 0 rf_bitline
xline15 rbl15 wbl15 wblb15 pre_n wde dodd vdd 0 rf_bitline

* wire at 0.2 fF/um, with the junctions of the other 15 rows on each column line
ca0 a0 0 8f
ca1 a1 0 8f
ca2 a2 0 8f
ca3 a3 0 8f
cen en 0 8f
cwde wde 0 22f
cdeven deven 0 20f
cdodd dodd 0 20f
cpre pre_n 0 22f
cwl0 wl0 0 37f
cwl1 wl1 0 37f
cwl2 wl2 0 37f
cwl3 wl3 0 37f
cwl4 wl4 0 37f
cwl6 wl6 0 37f
cwl7 wl7 0 37f
cwl8 wl8 0 37f
cwl9 wl9 0 37f
cwl10 wl10 0 37f
cwl11 wl11 0 37f
cwl12 wl12 0 37f
cwl13 wl13 0 37f
cwl14 wl14 0 37f
cwl15 wl15 0 37f
cwl5 wl5 0 11f
cwbl0 wbl0 0 12f
cwbl1 wbl1 0 12f
cwbl2 wbl2 0 12f
cwbl3 wbl3 0 12f
cwbl4 wbl4 0 12f
cwbl5 wbl5 0 12f
cwbl6 wbl6 0 12f
cwbl7 wbl7 0 12f
cwbl8 wbl8 0 12f
cwbl9 wbl9 0 12f
cwbl10 wbl10 0 12f
cwbl11 wbl11 0 12f
cwbl12 wbl12 0 12f
cwbl13 wbl13 0 12f
cwbl14 wbl14 0 12f
cwbl15 wbl15 0 12f
cwblb0 wblb0 0 12f
cwblb1 wblb1 0 12f
cwblb2 wblb2 0 12f
cwblb3 wblb3 0 12f
cwblb4 wblb4 0 12f
cwblb5 wblb5 0 12f
cwblb6 wblb6 0 12f
cwblb7 wblb7 0 12f
cwblb8 wblb8 0 12f
cwblb9 wblb9 0 12f
cwblb10 wblb10 0 12f
cwblb11 wblb11 0 12f
cwblb12 wblb12 0 12f
cwblb13 wblb13 0 12f
cwblb14 wblb14 0 12f
cwblb15 wblb15 0 12f
crbl0 rbl0 0 12f
crbl1 rbl1 0 12f
crbl2 rbl2 0 12f
crbl3 rbl3 0 12f
crbl4 rbl4 0 12f
crbl5 rbl5 0 12f
crbl6 rbl6 0 12f
crbl7 rbl7 0 12f
crbl8 rbl8 0 12f
crbl9 rbl9 0 12f
crbl10 rbl10 0 12f
crbl11 rbl11 0 12f
crbl12 rbl12 0 12f
crbl13 rbl13 0 12f
crbl14 rbl14 0 12f
crbl15 rbl15 0 12f

* start every cell opposite to the first write
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd} v(xcell4.q)=0 v(xcell5.q)={vdd} v(xcell6.q)=0 v(xcell7.q)={vdd}
.ic v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd} v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}

* write and read probes
* Q is held at VDD/2 and QB at VSS, where the access device and the pull-up contend hardest in a
* write, so the ratio comes from the operating point. The read probe holds Q at VDD with RBL at the
* precharge level.
xprobe probe_wbl vdd vdd vdd 0 vdd 0 rf_bitcell
vprobe_wbl probe_wbl 0 0
vprobe_q xprobe.q 0 {vdd/2}
vprobe_qb xprobe.qb 0 0
xread vdd vdd 0 read_rbl vdd vdd 0 rf_bitcell
vread_rbl read_rbl 0 {vdd}
vread_q xread.q 0 {vdd}

.control
save i(vprobe_wbl) i(vprobe_q) i(vread_rbl) v(vdd) v(wl5) v(wde) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)
op
let access = i(vprobe_wbl)
let pullup = i(vprobe_wbl) + i(vprobe_q)
let write_ratio = access/pullup
let read_current_ua = -1e6*i(vread_rbl)
print write_ratio read_current_ua

tran 0.05n 150n
let mid = v(vdd)[0]/2

* Every measure starts from an impossible value, so one that fails is caught below instead of
* leaving an old number behind.
let unset = 1e6
let missing = 0

* wordline to the storage nodes crossing, column 0 rises first and column 1 falls first
let even = v(xcell0.q) - v(xcell0.qb)
let odd = v(xcell1.q) - v(xcell1.qb)
foreach name even_rise1 even_fall even_rise2 odd_fall1 odd_rise odd_fall2
  let $name = unset
end
meas tran even_rise1 trig v(wl5) val=mid rise=1 targ even val=0 cross=1
meas tran even_fall trig v(wl5) val=mid rise=2 targ even val=0 cross=2
meas tran even_rise2 trig v(wl5) val=mid rise=3 targ even val=0 cross=3
meas tran odd_fall1 trig v(wl5) val=mid rise=1 targ odd val=0 cross=1
meas tran odd_rise trig v(wl5) val=mid rise=2 targ odd val=0 cross=2
meas tran odd_fall2 trig v(wl5) val=mid rise=3 targ odd val=0 cross=3
foreach name even_rise1 even_fall even_rise2 odd_fall1 odd_rise odd_fall2
  let missing = missing + ($name eq unset)
end

* every cell checked after each write, once the write driver has let go
foreach name done1 done2 done3
  let $name = unset
end
meas tran done1 when v(wde)=mid fall=1
meas tran done2 when v(wde)=mid fall=2
meas tran done3 when v(wde)=mid fall=3
foreach name done1 done2 done3
  let missing = missing + ($name eq unset)
end
let check1 = done1 + 2n
let check2 = done2 + 2n
let check3 = done3 + 2n
let write_errors = 0
foreach col 0 2 4 6 8 10 12 14
  let diff = v(xcell{$col}.q) - v(xcell{$col}.qb)
  let first = -unset
  let second = unset
  let third = -unset
  meas tran first find diff at=$&check1
  meas tran second find diff at=$&check2
  meas tran third find diff at=$&check3
  let write_errors = write_errors + (first lt 0) + (second gt 0) + (third lt 0)
end
foreach col 1 3 5 7 9 11 13 15
  let diff = v(xcell{$col}.q) - v(xcell{$col}.qb)
  let first = unset
  let second = -unset
  let third = unset
  meas tran first find diff at=$&check1
  meas tran second find diff at=$&check2
  meas tran third find diff at=$&check3
  let write_errors = write_errors + (first gt 0) + (second lt 0) + (third gt 0)
end

if missing eq 0
  let write1_ns = 1e9*max(max(even_rise1, even_rise2), odd_rise)
  let write0_ns = 1e9*max(max(even_fall, odd_fall1), odd_fall2)
  let write_ns = max(write1_ns, write0_ns)
  print write1_ns write0_ns write_ns
  print write_errors
else
  echo cell_write: no write time or error count because a wordline edge or cell crossing was not found
end
.endc

.end
