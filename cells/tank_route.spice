* tank route resistance a side, from the core's met5 planes to the landing pads, and the centre tap's
* route from VDD; written by layout/vco_macro.py
.param tank_route=0.1259
.param centre_route=0.7549
