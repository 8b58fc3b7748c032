* cievco24 code step: band code changes 2, 1, 0, 3 while the core runs, high-current mode
.include benches/cells.sp

* VTUNE near code 0's knee of the C-V step, where VBV moves the frequency most
.param iss1_en=1 band0=0 band1=1 vtune=1.0
.param first=25n wait=100n window=10n step=10p
.param pitch={wait + window}
.csparam vdd=vdd
.csparam first=first
.csparam wait=wait
.csparam window=window
.csparam pitch=pitch
.csparam step=step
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
save tankp tankn outp outn xmacro.vbb xmacro.xcore.vbv

let t1 = first
let t2 = first + pitch
let t3 = first + 2*pitch
let t1e = t1 + 100p
let t2e = t2 + 100p
let t3e = t3 + 100p
let tstop = t3 + pitch
let h = vdd

echo "steps = 3" > codestep_plan.txt
echo "first = $&t1" >> codestep_plan.txt
echo "pitch = $&pitch" >> codestep_plan.txt
echo "wait = $&wait" >> codestep_plan.txt
echo "window = $&window" >> codestep_plan.txt
echo "swing_start = 20e-9" >> codestep_plan.txt

* codes 2, 1, 0, 3 with 100 ps edges at the drivers, which reach the bank through 1 kohm
alter @vb1[pwl] = [ 0 $&h $&t1 $&h $&t1e 0 $&t3 0 $&t3e $&h ]
alter @vb0[pwl] = [ 0 0 $&t1 0 $&t1e $&h $&t2 $&h $&t2e 0 $&t3 0 $&t3e $&h ]
tran $&step $&tstop 0 $&step
let vdiff = v(tankp) - v(tankn)
let outdiff = v(outp) - v(outn)
let vbv = v(xmacro.xcore.vbv)
let vbb = v(xmacro.vbb)
wrdata codestep_run.dat vdiff outdiff vbv vbb
destroy all

* references: each code held from the operating point to the end of its window in the run
* above, because the core drifts slowly after start-up (a few mV on VBV a microsecond) and
* both runs then carry the same drift
save tankp tankn xmacro.vbb xmacro.xcore.vbv
let stops = vector(3)
let stops[0] = t1 + wait + window/2
let stops[1] = t2 + wait + window/2
let stops[2] = tstop
let index = 0
foreach code 1 0 3
  if $code = 1
    let level1 = 0
    let level0 = h
  end
  if $code = 0
    let level1 = 0
    let level0 = 0
  end
  if $code = 3
    let level1 = h
    let level0 = h
  end
  * the operating point takes the dc value, so both are set
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  alter @vb1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vb0[pwl] = [ 0 $&level0 1 $&level0 ]
  let stop = stops[index]
  tran $&step $&stop 0 $&step
  let vdiff = v(tankp) - v(tankn)
  let vbv = v(xmacro.xcore.vbv)
  let vbb = v(xmacro.vbb)
  wrdata codestep_code{$code}.dat vdiff vbv vbb
  destroy all
  let index = index + 1
end
.endc
.end
