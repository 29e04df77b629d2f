// Batch decks of the second path, run with ngspice -b and measured by its own .meas.
