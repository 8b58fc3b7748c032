cievco24 vco_varactor C-V and Q at 2.44 GHz

.include cells/vco_varactor.spice
.include cells/vco_bias.spice

.param freq=2.44e9
.csparam supply={vdd}
.csparam freq={freq}

* supply and tune
VDD vdd 0 {vdd}
VTUNE vtune_src 0 dc 0
RTUNE vtune_src vtune 1k

* differential drive around the tank DC, through 50 ohm
VTP tankp_src 0 dc {vdd} ac 0.5
VTN tankn_src 0 dc {vdd} ac 0.5 180
RTP tankp_src tankp 50
RTN tankn_src tankn 50

XDUT tankp tankn vtune vbv 0 vco_varactor
XBIAS vbv vbb vboff vbon vdd 0 vco_bias

.control
set num_threads=1
save v(tankp) v(tankn) i(vtp) i(vtn)

* tune points, 0 to vdd
let npts = floor(supply/0.05 + 1e-6) + 1
let last = (npts - 1)*0.05
if last < supply - 1e-6
  let npts = npts + 1
end
setplot new
set cvplot = $curplot
let vtune = vector(npts)*0.05
let vtune[npts - 1] = supply
let cdiff = vtune*0
let q = vtune*0

* admittance at each point
let k = 0
while k < npts
  let vset = vtune[k]
  alter vtune dc = $&vset
  ac lin 1 $&freq $&freq
  set acplot = $curplot
  let yd = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
  let cpoint = imag(yd)/(2*pi*freq)
  let qpoint = imag(yd)/real(yd)
  setplot $cvplot
  let cdiff[k] = {$acplot}.cpoint
  let q[k] = {$acplot}.qpoint
  destroy $acplot
  let k = k + 1
end

* table for the model
setscale vtune
set wr_singlescale
set wr_vecnames
wrdata cv.dat cdiff q

* end points
let klow = 4
let khigh = 32
if cdiff[klow] > 0
  let cmax_ff = cdiff[klow]*1e15
  echo "cmax_ff = $&cmax_ff"
end
if cdiff[khigh] > 0
  let cmin_ff = cdiff[khigh]*1e15
  echo "cmin_ff = $&cmin_ff"
end
if cdiff[klow] > 0 & cdiff[khigh] > 0
  let span_ff = (cdiff[klow] - cdiff[khigh])*1e15
  echo "span_ff = $&span_ff"
end

* step points, first crossing
let cstart = cdiff[0]
let cend = cdiff[npts - 1]
foreach percent 10 90
  let level = cstart - $percent/100*(cstart - cend)
  let found = 0
  let k = 1
  while k < npts
    let cprev = cdiff[k - 1]
    let cnow = cdiff[k]
    if found = 0 & cprev > level & cnow <= level
      let vprev = vtune[k - 1]
      let vstep = vprev + (cprev - level)/(cprev - cnow)*(vtune[k] - vprev)
      let found = 1
    end
    let k = k + 1
  end
  if found = 1 & cstart > cend
    echo "step{$percent}_v = $&vstep"
  end
end

* lowest Q in use
let qmin = 1e9
let k = klow
while k <= khigh
  if q[k] < qmin
    let qmin = q[k]
  end
  let k = k + 1
end
if qmin > 0 & qmin < 1e9
  echo "q_min = $&qmin"
end
.endc
.end
