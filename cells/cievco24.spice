* cievco24: 2.4 GHz LC VCO macro
.subckt cievco24 VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN

XMACRO VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN TANKP TANKN vco_macro
XIND INDP INDN CT tank_inductor

* The macro's extraction holds capacitance only, so the resistance of its met5 tank planes
* and routes, and of the centre tap's route from VDD round the inductor's site, from the
* layout script, goes in series with the inductor.
RROUTEP TANKP INDP {tank_route}
RROUTEN TANKN INDN {tank_route}
RCENTRE CT VDD {centre_route}

* the inductor's own leads onto its landing pads, not drawn: estimated
CWLP INDP VSS 5f
CWLN INDN VSS 5f
.ends cievco24
