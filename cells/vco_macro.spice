* vco_macro: the drawn macro, core and buffer on the tank routes to the inductor's landing pads
.subckt vco_macro VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN INDP INDN

* The tank routes are metal from the core's tank planes to the landing pads, so the core, the
* buffer inputs and the pads share one net a side. Their resistance goes in series with the
* inductor at the top level.
XCORE INDP INDN VTUNE BAND0 BAND1 IREF ISS_EN ISS_1_EN VBB VDD VSS vco_core
XBUF INDP INDN IREF VBB ISS_EN OUTP OUTN VDD VSS vco_buffer
.ends vco_macro
