* vco_core: pair, varactors, bank, tail unit and bias, drawn as one cell
.subckt vco_core TANKP TANKN VTUNE BAND0 BAND1 IREF ISS_EN ISS_1_EN VBB VDD VSS

XPAIR TANKP TANKN TAIL VSS vco_pair
XVAR TANKP TANKN VTUNE VBV VSS vco_varactor
XBANK TANKP TANKN BAND0 BAND1 VBOFF VBON VDD VSS vco_bank
XTAIL IREF ISS_EN ISS_1_EN TAIL VDD VSS vco_tail
XBIAS VBV VBB VBOFF VBON VDD VSS vco_bias
.ends vco_core
