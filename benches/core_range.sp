* range: oscillation at both ends of the tuning window, low-current mode
.include benches/cells.sp

* highest band at VTUNE 1.6 V first, then the lowest band at 0.2 V
.param iss1_en=0 band0=0 band1=0
.include benches/fixture.sp
.csparam vdd=vdd
VVT vtune_drv 0 1.6
VEN iss_en_drv 0 {vdd}

* start-up charge
IKICK xdut.tankn xdut.tankp PWL(0 0 1n 0 1.02n 200u 1.04n 200u 1.06n 0)

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn)

* 100 cycles after the first 50
tran 5p 80n 0 5p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
meas tran top_start when vdiff=0 rise=50 > meas.log
meas tran top_stop when vdiff=0 rise=150 >> meas.log
let f_top_ghz = 100 / (top_stop - top_start) / 1e9
echo "f_top_ghz = $&f_top_ghz"
destroy all

alter vb0 dc = $&vdd
alter vb1 dc = $&vdd
alter vvt dc = 0.2
tran 5p 80n 0 5p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
meas tran bottom_start when vdiff=0 rise=50 >> meas.log
meas tran bottom_stop when vdiff=0 rise=150 >> meas.log
let f_bottom_ghz = 100 / (bottom_stop - bottom_start) / 1e9
echo "f_bottom_ghz = $&f_bottom_ghz"
.endc
.end
