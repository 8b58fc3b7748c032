* cievco24 bench fixture: drivers, the macro and its divider load
.include benches/drivers.sp

XDUT vdd 0 iref vtune band1 band0 iss_en iss_1_en outp outn cievco24

* divider input
CLP outp 0 200f
CLN outn 0 200f
