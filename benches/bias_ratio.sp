vco_bias divider ratios
.include cells/vco_bias.spice

* supply
vdd vdd 0 {vdd}

xdut vbv vbb vboff vbon vdd 0 vco_bias

.control
set num_threads=1
save vdd vbv vbb vboff vbon
op
let vbv_ratio = v(vbv) / v(vdd)
let vbb_ratio = v(vbb) / v(vdd)
let vboff_ratio = v(vboff) / v(vdd)
let vbon_ratio = v(vbon) / v(vdd)
echo "vbv_ratio = $&vbv_ratio"
echo "vbb_ratio = $&vbb_ratio"
echo "vboff_ratio = $&vboff_ratio"
echo "vbon_ratio = $&vbon_ratio"
.endc
.end
