* cievco24 mode step: ISS_1_EN edge in both directions while the core runs at code 0
.include benches/cells.sp

* VTUNE near code 0's knee of the C-V step, where the tail current moves the frequency most
.param iss1_en=0 band0=0 band1=0 vtune=1.0
.param edge=50n
.csparam vdd=vdd
.csparam edge=edge
.include benches/drivers.sp
.include benches/macro.sp
VVT vtune_drv 0 {vtune}
VEN iss_en_drv 0 {vdd}

* start-up charge
IKICK tankn tankp PWL(0 0 1n 0 1.02n 200u 1.04n 200u 1.06n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save tankp tankn @l.xind.lp[i] @l.xind.ln[i]

let edge_end = edge + 100p
let tstop = edge + 160n
let h = vdd
echo "edge = $&edge" > modestep_plan.txt
echo "before_start = 30e-9" >> modestep_plan.txt
echo "check = 150e-9" >> modestep_plan.txt
echo "window = 10e-9" >> modestep_plan.txt

* low-current mode, ISS_1_EN rising, then high-current mode, ISS_1_EN falling
let rising = 1
while rising ge 0
  * the operating point takes the dc value, so it is set to the level before the edge
  if rising
    alter ven1 dc = 0
    alter @ven1[pwl] = [ 0 0 $&edge 0 $&edge_end $&h ]
    set direction = rise
  else
    alter ven1 dc = $&h
    alter @ven1[pwl] = [ 0 $&h $&edge $&h $&edge_end 0 ]
    set direction = fall
  end
  tran 10p $&tstop 0 10p
  let vdiff = v(tankp) - v(tankn)
  let itail = -(@l.xind.lp[i] + @l.xind.ln[i])
  wrdata modestep_{$direction}.dat vdiff itail
  destroy all
  let rising = rising - 1
end
.endc
.end
