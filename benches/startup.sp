* cievco24 startup: ISS_EN edge to 90% of the final tank swing, low-current mode
.include benches/cells.sp

* lowest band at the bottom of the tuning range, where the tank loss is largest
.param iss1_en=0 band0=1 band1=1
.include benches/fixture.sp
.csparam vdd=vdd
VVT vtune_drv 0 0.2

* ISS_EN rises at t = 0 with a 100 ps edge, alterable to a constant high
VEN iss_en_drv 0 PWL(0 0 100p {vdd})

* 1 mV of differential charge between 10 and 50 ps: 55 uA for 30 ps on about 1.7 pF
IKICK xdut.tankn xdut.tankp PWL(0 0 10p 0 20p 55u 40p 55u 50p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(xdut.tankp) v(xdut.tankn) @l.xdut.xind.lp[i] @l.xdut.xind.ln[i]

echo "edge = 0" > startup_plan.txt
echo "kick_start = 0" >> startup_plan.txt
echo "kick_stop = 60e-12" >> startup_plan.txt
echo "check_start = 145e-9" >> startup_plan.txt
echo "check_stop = 155e-9" >> startup_plan.txt
echo "final_start = 80e-9" >> startup_plan.txt
echo "final_stop = 100e-9" >> startup_plan.txt

tran 10p 160n 0 10p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let itail = -(@l.xdut.xind.lp[i] + @l.xdut.xind.ln[i])
wrdata startup_edge.dat vdiff itail
destroy all

* second run, enabled from the operating point on
alter @ven[pwl] = [ 0 $&vdd 1n $&vdd ]
tran 10p 100n 0 10p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let itail = -(@l.xdut.xind.lp[i] + @l.xdut.xind.ln[i])
wrdata startup_run.dat vdiff itail
.endc
.end
