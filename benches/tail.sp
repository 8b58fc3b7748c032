vco_tail gate filter corner
.include cells/vco_tail.spice

* supply
vdd vdd 0 {vdd}

* reference, 250 uA with 1 Mohm across it, AC stimulus here
iref vdd iref dc 250u ac 1
rref vdd iref 1meg

* enables high through 1 kohm
vsupply_en en_source 0 {vdd}
ren en_source en 1k
vsupply_en1 en1_source 0 {vdd}
ren1 en1_source en1 1k

* tail held at 1.0 V
vtail tail_source 0 1.0
rtail tail_source tail 10

xdut iref en en1 tail vdd 0 vco_tail

.control
set num_threads=1
save iref xdut.gate
ac dec 100 10 100meg

* tail gate over diode gate
let ratio = vdb(xdut.gate) - vdb(iref)
let target = ratio[0] - 3

* A failed measure leaves the sentinel, so nothing is printed. The measure's own
* line goes to meas.log to keep the raw hertz value out of the figures.
let corner = -1
meas ac corner when ratio = $&target fall = 1 > meas.log
if corner > 0
  let corner_khz = corner / 1e3
  echo "corner_khz = $&corner_khz"
end
.endc
.end
