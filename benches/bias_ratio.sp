vco_bias divider ratios
.include cells/vco_bias.spice

* supply
vdd vdd 0 {vdd}

xdut vbv vbb vdd 0 vco_bias

.control
set num_threads=1
save vdd vbv vbb
op
let vbv_ratio = v(vbv) / v(vdd)
let vbb_ratio = v(vbb) / v(vdd)
echo "vbv_ratio = $&vbv_ratio"
echo "vbb_ratio = $&vbb_ratio"
.endc
.end
