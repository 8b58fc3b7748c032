vco_buffer alone: peak differential output into 200 fF a side from the smallest tank swing
.include cells/vco_buffer.spice

vdd vdd 0 {vdd}

* tank at 2.44 GHz, 330 mV peak differential around VDD: a little under the smallest tank
* swing in the whole-circuit sign-off (332 mV at ff_passhigh_hot_lowv, code 3, low-current mode)
vtankp tankp 0 sin({vdd} 0.165 2.44g)
vtankn tankn 0 sin({vdd} -0.165 2.44g)

* VBB at the core's divider ratio
vvbb vbb 0 {0.72 * vdd}

* VBIAS from a diode-connected tail unit fed with 250 uA
iref vdd vbias dc 250u
xdiode vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

cload_p outp 0 200f
cload_n outn 0 200f

xdut tankp tankn vbias vbb vdd outp outn vdd 0 vco_buffer

.control
set num_threads=1
save outp outn
tran 10p 20n 0 10p
let out = v(outp) - v(outn)
meas tran out_hi max out from=15n to=20n > meas.log
meas tran out_lo min out from=15n to=20n >> meas.log
let swing_mv = 500 * (out_hi - out_lo)
echo "swing_mv = $&swing_mv"
.endc
.end
