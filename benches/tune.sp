* cievco24 tune: frequency against VTUNE for each band code
.include benches/cells.sp

.param iss1_en=0 vtune_points=29 band0=0 band1=0
* 5 ns steps settle because the varactor gates' bias time constant is 6 ns at most. Against
* 12 ns steps they read the same band edges and within 1.3 MHz on the steepest part (tt).
.param vlo=0.2 vhi=1.6 t0=25n meas=4n
.param tstep={vtune_points > 2 ? 5n : 30n}
.param tstop={t0 + (vtune_points - 1)*tstep}
.csparam vtune_points=vtune_points
.csparam t0=t0
.csparam tstep=tstep
.csparam tstop=tstop
.csparam meas=meas
.csparam vdd=vdd
.csparam vlo=vlo
.csparam vhi=vhi

.include benches/fixture.sp
VEN iss_en_drv 0 {vdd}

* VTUNE staircase: held at vlo until t0, then one step each tstep with 100 ps ramps
BVT vtune_drv 0 V = {vlo} + {(vhi - vlo)/(vtune_points - 1)} *
+ min({vtune_points - 1}, time < {t0} ? 0 : floor((time - {t0})/{tstep})
+ + min(1, (time - {t0} - floor((time - {t0})/{tstep})*{tstep})/100p))

* A few mV of differential charge at 1 ns starts the symmetric circuit.
IKICK xdut.tankn xdut.tankp PWL(0 0 1n 0 1.02n 200u 1.04n 200u 1.06n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(xdut.tankp) v(xdut.tankn) vdd#branch

echo "t0 = $&t0" > tune_plan.txt
echo "step = $&tstep" >> tune_plan.txt
echo "points = $&vtune_points" >> tune_plan.txt
echo "vlo = $&vlo" >> tune_plan.txt
echo "vhi = $&vhi" >> tune_plan.txt
echo "meas = $&meas" >> tune_plan.txt

let bit0 = vector(4) % 2
let bit1 = floor(vector(4) / 2)
let code = 0
while code < 4
  let level0 = bit0[code] * vdd
  let level1 = bit1[code] * vdd
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  * 5 ps steps: at 10 ps the trapezoidal rule read 0.1 to 0.17% low at tt
  tran 5p $&tstop 0 5p
  let vdiff = v(xdut.tankp) - v(xdut.tankn)
  let idd = -vdd#branch
  wrdata tune_code{$&code}.dat vdiff idd
  destroy all
  let code = code + 1
end
.endc
.end
