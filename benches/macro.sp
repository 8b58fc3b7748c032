* cievco24's parts at the deck's own level, for benches that probe inside the drawn macro
* (probes such as v(xmacro.xcore.xvar.gp) follow the extraction only from the top level).
* This repeats the body of cells/cievco24.spice, and a change to either must go to both.
XMACRO vdd 0 iref vtune band1 band0 iss_en iss_1_en outp outn tankp tankn vco_macro
XIND indp indn ct tank_inductor
RROUTEP tankp indp {tank_route}
RROUTEN tankn indn {tank_route}
RCENTRE ct vdd {centre_route}
CWLP indp 0 5f
CWLN indn 0 5f

* divider input
CLP outp 0 200f
CLN outn 0 200f
