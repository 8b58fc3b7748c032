cievco24 vco_pair transconductance of one device at 1 mA

.include cells/vco_pair.spice

* both tank nodes at the centre tap, 2 mA out of the tail: 1 mA in each device
VP tankp 0 dc {vdd}
VN tankn 0 dc {vdd} ac 1
ITAIL tail 0 2m

* The 1 F tail capacitor holds the tail still at the 1 kHz test frequency, so the current
* that XMP draws from TANKP per volt on its gate (TANKN) is its gm at fixed source.
CTAIL tail 0 1

XDUT tankp tankn tail 0 vco_pair

.control
set num_threads=1
op
let id_ma = -i(vp)*1e3
let vtail_v = v(tail)
echo "id_ma = $&id_ma"
echo "vtail_v = $&vtail_v"
ac lin 1 1k 1k
let gm_ms = -real(i(vp))*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
