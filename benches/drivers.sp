* cievco24 bench drivers: supply, reference and controls

* supply, and the reference with 1 Mohm output resistance
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 250u
RREF vref iref 1meg

* static controls through source resistance
VB0 band0_drv 0 {vdd*band0}
RB0 band0_drv band0 1k
VB1 band1_drv 0 {vdd*band1}
RB1 band1_drv band1 1k
VEN1 iss_1_en_drv 0 {vdd*iss1_en}
REN1 iss_1_en_drv iss_1_en 1k

* ISS_EN and VTUNE drivers come from the deck as iss_en_drv and vtune_drv
REN iss_en_drv iss_en 200
RVT vtune_drv vtune 100
