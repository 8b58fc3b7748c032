* tank route resistance of vco_core a side, from its met5 planes; written by layout/vco_core.py
.param tank_route=0.1160
