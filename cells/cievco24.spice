* cievco24: 2.4 GHz LC VCO macro
.subckt cievco24 VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN

XCORE TANKP TANKN VTUNE BAND0 BAND1 IREF ISS_EN ISS_1_EN VBB VDD VSS vco_core
XIND INDP INDN VDD tank_inductor
XBUF TANKP TANKN IREF VBB ISS_EN OUTP OUTN VDD VSS vco_buffer

* The core's extraction holds capacitance only, so the resistance of its met5 tank planes,
* from the layout script, goes in series with the inductor.
RROUTEP TANKP INDP {tank_route}
RROUTEN TANKN INDN {tank_route}

* leads to the inductor and the buffer, and the buffer outputs, not drawn: estimated
CWLP INDP VSS 5f
CWLN INDN VSS 5f
CWBP TANKP VSS 5f
CWBN TANKN VSS 5f
CWREF IREF VSS 5f
CWVBB VBB VSS 5f
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
.ends cievco24
