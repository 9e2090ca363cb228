seq_standby: supply current of the synthesised sequencer as kit-cell transistors, in reset with CLK stopped

.include ../spice/rf_sequencer_mapped.spice

vdd VDD 0 {vdd}
vlow LOW 0 0

* every input low through the source impedance, so RST_N holds the registers
rclk CLK LOW 500
rrst_n RST_N LOW 500
rmode MODE LOW 500
rsleep SLEEP LOW 500
rre RE LOW 500
rwe WE LOW 500
rra0 RA0 LOW 500
rra1 RA1 LOW 500
rra2 RA2 LOW 500
rra3 RA3 LOW 500
rwa0 WA0 LOW 500
rwa1 WA1 LOW 500
rwa2 WA2 LOW 500
rwa3 WA3 LOW 500
rd0 D0 LOW 500
rd1 D1 LOW 500
rd2 D2 LOW 500
rd3 D3 LOW 500
rd4 D4 LOW 500
rd5 D5 LOW 500
rd6 D6 LOW 500
rd7 D7 LOW 500
rd8 D8 LOW 500
rd9 D9 LOW 500
rd10 D10 LOW 500
rd11 D11 LOW 500
rd12 D12 LOW 500
rd13 D13 LOW 500
rd14 D14 LOW 500
rd15 D15 LOW 500

* sequencer
xseq CLK RST_N MODE SLEEP RE WE RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 D15 PRE_N RWLE WWLE WDE SAE_F SAE_L SAL BIAS_EN RDY ASLEEP RAQ0 RAQ1 RAQ2 RAQ3
+ WAQ0 WAQ1 WAQ2 WAQ3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0
+ rf_sequencer_mapped

* one gate of the array on every line
cpre_n PRE_N 0 5f
crwle RWLE 0 5f
cwwle WWLE 0 5f
cwde WDE 0 5f
csae_f SAE_F 0 5f
csae_l SAE_L 0 5f
csal SAL 0 5f
cbias_en BIAS_EN 0 5f
crdy RDY 0 5f
casleep ASLEEP 0 5f
craq0 RAQ0 0 5f
craq1 RAQ1 0 5f
craq2 RAQ2 0 5f
craq3 RAQ3 0 5f
cwaq0 WAQ0 0 5f
cwaq1 WAQ1 0 5f
cwaq2 WAQ2 0 5f
cwaq3 WAQ3 0 5f
cwd0 WD0 0 5f
cwd1 WD1 0 5f
cwd2 WD2 0 5f
cwd3 WD3 0 5f
cwd4 WD4 0 5f
cwd5 WD5 0 5f
cwd6 WD6 0 5f
cwd7 WD7 0 5f
cwd8 WD8 0 5f
cwd9 WD9 0 5f
cwd10 WD10 0 5f
cwd11 WD11 0 5f
cwd12 WD12 0 5f
cwd13 WD13 0 5f
cwd14 WD14 0 5f
cwd15 WD15 0 5f

.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc

.end
