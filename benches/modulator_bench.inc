* Board around the modulator with the cells' own levels, for plain decks
.include spice/integrator_fe.spice
.include spice/integrator_be.spice
.include spice/quantizer.spice
.include spice/modulator.spice
.include benches/modulator_board.inc
