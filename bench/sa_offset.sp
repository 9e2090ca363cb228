sa_offset: rf_sense input offset, bitline level against the reference where Q flips, each tail in turn

.include ../spice/rf_sense.spice
.include ../spice/rf_bias.spice

.param fast=1

vdd vdd 0 {vdd}

* bias
ibias vdd iref {iref}
rbias vdd iref 100meg
ven bias_en_in 0 {vdd}
ren bias_en_in bias_en_buf 300
xben bias_en_buf 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_4
xbias iref bias_en vbn vcn vdd 0 rf_bias

* reference and bitline
vref vref_in 0 {vdd-0.2}
rref vref_in vref 500
vrbl rbl_in 0 {vdd-0.2}
rrbl rbl_in rbl 1k

* sense enables, latch open
vsaef saef_in 0 {fast*vdd}
vsael sael_in 0 {(1-fast)*vdd}
vsal sal_in 0 {vdd}
rsaef saef_in saef_buf 300
rsael sael_in sael_buf 300
rsal sal_in sal_buf 300
xbsaef saef_buf 0 0 vdd vdd sae_f sky130_fd_sc_hd__buf_4
xbsael sael_buf 0 0 vdd vdd sae_l sky130_fd_sc_hd__buf_4
xbsal sal_buf 0 0 vdd vdd sal sky130_fd_sc_hd__buf_4

xdut rbl vref vbn vcn sae_f sae_l sal q vdd 0 rf_sense
xload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1

* wire
cvbn vbn 0 18f
cvcn vcn 0 18f
cvref vref 0 18f
crbl rbl 0 20f
csaef sae_f 0 22f
csael sae_l 0 22f
csal sal 0 22f
cq q 0 6f

.control
save v(vdd) v(vref) v(q)

* Q is high while the bitline is below the reference. A coarse sweep finds the flip and a fine
* sweep around it resolves it to well under 1 mV.
foreach mode 1 0
  alterparam fast = $mode
  reset
  op
  let reference = v(vref)
  let low = v(vref) - 0.15
  let high = v(vref) + 0.15
  let middle = v(vdd)/2
  set reference_value = $&reference
  set middle_value = $&middle
  dc vrbl $&low $&high 5m
  meas dc coarse when v(q)=$middle_value fall=1
  let low = coarse - 6m
  let high = coarse + 6m
  dc vrbl $&low $&high 0.1m
  meas dc flip when v(q)=$middle_value fall=1
  let offset = 1000*(flip - $reference_value)
  set offset_$mode = $&offset
  destroy all
end

let offset_fast_mv = $offset_1
let offset_lp_mv = $offset_0
print offset_fast_mv offset_lp_mv
.endc

.end
