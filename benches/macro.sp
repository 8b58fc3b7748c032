* cievco24's parts at the deck's own level, for benches that probe inside the drawn core
* (probes such as v(xcore.xvar.gp) follow the extracted core only from the top level).
* This repeats the body of cells/cievco24.spice, and a change to either must go to both.
XCORE tankp tankn vtune band0 band1 iref iss_en iss_1_en vbb vdd 0 vco_core
XIND indp indn vdd tank_inductor
XBUF tankp tankn iref vbb iss_en outp outn vdd 0 vco_buffer
RROUTEP tankp indp {tank_route}
RROUTEN tankn indn {tank_route}
CWLP indp 0 5f
CWLN indn 0 5f
CWBP tankp 0 5f
CWBN tankn 0 5f
CWREF iref 0 5f
CWVBB vbb 0 5f
CWOP outp 0 10f
CWON outn 0 10f

* divider input
CLP outp 0 200f
CLN outn 0 200f
