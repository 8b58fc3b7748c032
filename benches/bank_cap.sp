cievco24 vco_bank differential capacitance and Q at 2.44 GHz for each code

.include cells/vco_bank.spice

.param freq=2.44e9
.csparam supply={vdd}
.csparam freq={freq}

* supply, and the plate biases as vco_bias gives them: VBOFF at 0.72 VDD behind about
* 0.9 Mohm with 16.5 pF, VBON at 0.04 VDD behind about 170 kohm with 5.5 pF
VDD vdd 0 {vdd}
VOFFS vboff_src 0 {0.72*vdd}
ROFF vboff_src vboff 900k
COFF vboff 0 16.5p
VONS vbon_src 0 {0.04*vdd}
RON vbon_src vbon 170k
CON vbon 0 5.5p

* band inputs through 1 kohm
VB0 band0_src 0 0
RB0 band0_src band0 1k
VB1 band1_src 0 0
RB1 band1_src band1 1k

* differential drive around the tank DC, through 50 ohm
VTP tankp_src 0 dc {vdd} ac 0.5
VTN tankn_src 0 dc {vdd} ac 0.5 180
RTP tankp_src tankp 50
RTN tankn_src tankn 50

XDUT tankp tankn band0 band1 vboff vbon vdd 0 vco_bank

.control
set num_threads=1
save v(tankp) v(tankn) i(vtp) i(vtn)

let code = 0
let cbank = vector(4)
while code < 4
  let level0 = (code % 2) * supply
  let level1 = floor(code / 2) * supply
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  ac lin 1 $&freq $&freq
  let yd = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
  let cpoint = imag(yd)/(2*pi*freq)*1e15
  let qpoint = imag(yd)/real(yd)
  echo "c_code{$&code}_ff = $&cpoint"
  echo "q_code{$&code} = $&qpoint"
  let cbank[code] = cpoint
  destroy
  let code = code + 1
end

* one unit's step, the smaller of bit 0 and half of bit 1
let step0 = cbank[1] - cbank[0]
let step1 = (cbank[2] - cbank[0])/2
let step_ff = step0
if step1 < step0
  let step_ff = step1
end
let ratio = (cbank[2] - cbank[0])/(cbank[1] - cbank[0])
echo "unit_step_ff = $&step_ff"
echo "bit_ratio = $&ratio"
.endc
.end
