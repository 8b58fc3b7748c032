* cievco24 oxide: largest voltage across varactor, bank-switch and pair oxides, high-current mode
.include benches/cells.sp

* Code 0 at VTUNE 0 and at VDD, where the swing is largest and every switch is off, then code 3
* at VTUNE = VDD, where every switch is on with its gate at VDD. An on switch sees the same
* oxide at both VTUNE ends within a few mV, and the varactor's is lower than at code 0. The
* code 3 run stops at 150 ns, ten times the start-up, since an on switch's stress is steady.
.param iss1_en=1 band0=0 band1=0
.include benches/drivers.sp
.include benches/macro.sp
.csparam vdd=vdd
VVT vtune_drv 0 0
VEN iss_en_drv 0 PWL(0 0 100p {vdd})

* start-up charge at the edge
IKICK tankn tankp PWL(0 0 10p 0 20p 200u 40p 200u 50p 0)

.control
set num_threads=1
save vtune v(tankp) v(tankn) v(xmacro.xcore.tail) v(xmacro.xcore.xvar.gp) v(xmacro.xcore.xvar.gn)
+ v(xmacro.xcore.xbank.g0) v(xmacro.xcore.xbank.g1) v(xmacro.xcore.xbank.u0p) v(xmacro.xcore.xbank.u0n)

set vox_max = 0
set vsw_max = 0
set vpair_max = 0
let h = vdd
let codes = 0 * vector(3)
let codes[2] = 3
let runs = 0
while runs < 3
  let level = h * (codes[runs] gt 0)
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  let vt = h * (runs gt 0)
  alter vvt dc = $&vt
  let stop = 300n - 150n * (runs gt 1)
  tran 10p $&stop 0 10p

  * varactor: gate to channel (VTUNE) and gate to body (VSS)
  let gate_p = v(xmacro.xcore.xvar.gp)
  let gate_n = v(xmacro.xcore.xvar.gn)
  let var = vector(4)
  let var[0] = vecmax(abs(gate_p - vtune))
  let var[1] = vecmax(abs(gate_n - vtune))
  let var[2] = vecmax(abs(gate_p))
  let var[3] = vecmax(abs(gate_n))
  let vox = vecmax(var)

  * bank switches: gate to source and drain
  * Units 1 and 2 are drawn exactly as unit 0 and switch with it at both codes, and the
  * extraction cannot tell their plates apart, so unit 0's plates stand for all three
  * against both gates.
  let g0 = v(xmacro.xcore.xbank.g0)
  let g1 = v(xmacro.xcore.xbank.g1)
  let sw = vector(4)
  let sw[0] = vecmax(abs(g0 - v(xmacro.xcore.xbank.u0p)))
  let sw[1] = vecmax(abs(g0 - v(xmacro.xcore.xbank.u0n)))
  let sw[2] = vecmax(abs(g1 - v(xmacro.xcore.xbank.u0p)))
  let sw[3] = vecmax(abs(g1 - v(xmacro.xcore.xbank.u0n)))
  let vsw = vecmax(sw)

  * pair: gate to source and gate to drain
  let pair = vector(3)
  let pair[0] = vecmax(abs(v(tankp) - v(xmacro.xcore.tail)))
  let pair[1] = vecmax(abs(v(tankn) - v(xmacro.xcore.tail)))
  let pair[2] = vecmax(abs(v(tankp) - v(tankn)))
  let vpair = vecmax(pair)

  let code = codes[runs]
  echo "code $&code, vtune $&vt: varactor $&vox V, bank switch $&vsw V, pair $&vpair V"
  if vox > $vox_max
    set vox_max = "$&vox"
  end
  if vsw > $vsw_max
    set vsw_max = "$&vsw"
  end
  if vpair > $vpair_max
    set vpair_max = "$&vpair"
  end
  destroy all
  let runs = runs + 1
end

echo "vox_max_v = $vox_max"
echo "vsw_max_v = $vsw_max"
echo "vpair_max_v = $vpair_max"
.endc
.end
