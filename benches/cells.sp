* cievco24 cells, leaves first, for the whole-circuit benches
.include cells/vco_pair.spice
.include cells/vco_varactor.spice
.include cells/vco_bank.spice
.include cells/vco_tail.spice
.include cells/vco_bias.spice
.include cells/vco_buffer.spice
.include cells/tank_inductor.spice
.include cells/vco_core.spice
.include cells/vco_macro.spice
.include cells/tank_route.spice
.include cells/cievco24.spice
