model_pins: a short pin schedule in the form of bench/model_read.sp

vrst_n RST_N_SOURCE 0 pwl( 0 0 1.000000e-08 0 1.020000e-08 {vdd} 1.000000e-06 {vdd} )
vmode MODE_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vsleep SLEEP_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vre RE_SOURCE 0 pwl( 0 0 2.000000e-08 0 2.020000e-08 {vdd} 3.000000e-08 {vdd} 3.020000e-08 0
+ 1.000000e-06 0 )
vwe WE_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vra0 RA0_SOURCE 0 pwl( 0 {vdd} 1.000000e-06 {vdd} )
vra1 RA1_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vra2 RA2_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vra3 RA3_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vwa0 WA0_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vwa1 WA1_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vwa2 WA2_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vwa3 WA3_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd0 D0_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd1 D1_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd2 D2_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd3 D3_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd4 D4_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd5 D5_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd6 D6_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd7 D7_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd8 D8_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd9 D9_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd10 D10_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd11 D11_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd12 D12_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd13 D13_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd14 D14_SOURCE 0 pwl( 0 0 1.000000e-06 0 )
vd15 D15_SOURCE 0 pwl( 0 0 1.000000e-06 0 )

.control
tran 20n 1.000000e-06
.endc
.end
