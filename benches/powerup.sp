* cievco24 powerup: bias settling after VDD and IREF ramp up, and oxide stress on the way
.include benches/cells.sp

* The run ends at 250 us, so a bias that settles after the 200 us of the row still gives a
* figure. The wake-up bench starts the oscillator after the power-up wait.
.param ramp=10u tstop=250u
.csparam tstop=tstop

* supply and reference ramp from 0
* The op run takes the dc values, which are the settled state.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VREF vref 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF vref iref dc 250u pwl(0 0 {ramp} 250u)
RREF vref iref 1meg

* controls through source resistance: highest band, high-current mode
* VTUNE follows VDD, because the lagging VBV then leaves the most across the varactor.
VB0 band0_drv 0 0
RB0 band0_drv band0 1k
VB1 band1_drv 0 0
RB1 band1_drv band1 1k
VEN1 iss_1_en_drv 0 dc {vdd} pwl(0 0 {ramp} {vdd})
REN1 iss_1_en_drv iss_1_en 1k
VVT vtune_drv 0 dc {vdd} pwl(0 0 {ramp} {vdd})
RVT vtune_drv vtune 100

* ISS_EN low through the ramp and the wait
VEN iss_en_drv 0 0
REN iss_en_drv iss_en 200

.include benches/macro.sp

.control
set num_threads=1
save vtune xmacro.vbb xmacro.xcore.vbv xmacro.xcore.vboff xmacro.xcore.vbon xmacro.xcore.xtail.gate
+ xmacro.xcore.xvar.gp xmacro.xcore.xvar.gn
+ xmacro.xcore.xbank.g0 xmacro.xcore.xbank.g1 xmacro.xcore.xbank.u0p xmacro.xcore.xbank.u0n

* settled state, ISS_EN low
op
let vbv_end = v(xmacro.xcore.vbv)
let vbb_end = v(xmacro.vbb)
let vboff_end = v(xmacro.xcore.vboff)
let vbon_end = v(xmacro.xcore.vbon)
let gate_end = v(xmacro.xcore.xtail.gate)
set vbv_end = "$&vbv_end"
set vbb_end = "$&vbb_end"
set vboff_end = "$&vboff_end"
set vbon_end = "$&vbon_end"
set gate_end = "$&gate_end"
echo "settled: VBV $vbv_end V, VBB $vbb_end V, VBOFF $vboff_end V, VBON $vbon_end V, tail gate $gate_end V"
destroy all

* steps of up to 50 ns, with the oscillator off
tran 1n $&tstop 0 50n

* settling to 1% of the settled value, from the start of the ramp
let error_vbv = abs(v(xmacro.xcore.vbv) - $vbv_end)
let error_vbb = abs(v(xmacro.vbb) - $vbb_end)
let error_vboff = abs(v(xmacro.xcore.vboff) - $vboff_end)
let error_vbon = abs(v(xmacro.xcore.vbon) - $vbon_end)
let error_gate = abs(v(xmacro.xcore.xtail.gate) - $gate_end)
let band_vbv = 0.01*$vbv_end
let band_vbb = 0.01*$vbb_end
let band_vboff = 0.01*$vboff_end
let band_vbon = 0.01*$vbon_end
let band_gate = 0.01*$gate_end
let settle_max_us = 0
let settled = 1
foreach node vbv vbb vboff vbon gate
  let error = error_{$node}
  let band = band_{$node}
  let settle = -1
  meas tran settle when error = $&band cross=last to=$&tstop >> meas.log
  meas tran error_at_end find error at=$&tstop >> meas.log
  if settle > 0 & error_at_end < band
    let settle_us = settle*1e6
    echo "settle_{$node}_us = $&settle_us"
    if settle_us > settle_max_us
      let settle_max_us = settle_us
    end
  else
    let settled = 0
    echo "$node is not within 1% at the end of the run"
  end
end
if settled = 1
  echo "settle_max_us = $&settle_max_us"
end

* oxides during the ramp: varactor gate to VTUNE and to VSS, bank switch gate to source and drain
let gate_p = v(xmacro.xcore.xvar.gp)
let gate_n = v(xmacro.xcore.xvar.gn)
let g0 = v(xmacro.xcore.xbank.g0)
let g1 = v(xmacro.xcore.xbank.g1)
let var = vector(4)
let var[0] = vecmax(abs(gate_p - vtune))
let var[1] = vecmax(abs(gate_n - vtune))
let var[2] = vecmax(abs(gate_p))
let var[3] = vecmax(abs(gate_n))
* Units 1 and 2 are drawn exactly as unit 0 and are off here too, and the extraction cannot
* tell their plates apart, so unit 0's plates stand for all three against both gates.
let sw = vector(4)
let sw[0] = vecmax(abs(g0 - v(xmacro.xcore.xbank.u0p)))
let sw[1] = vecmax(abs(g0 - v(xmacro.xcore.xbank.u0n)))
let sw[2] = vecmax(abs(g1 - v(xmacro.xcore.xbank.u0p)))
let sw[3] = vecmax(abs(g1 - v(xmacro.xcore.xbank.u0n)))
let vox = vecmax(var)
let vsw = vecmax(sw)
echo "ramp: varactor $&vox V, bank switch $&vsw V"
let vox_ramp_max_v = vox
if vsw > vox
  let vox_ramp_max_v = vsw
end
echo "vox_ramp_max_v = $&vox_ramp_max_v"

.endc
.end
