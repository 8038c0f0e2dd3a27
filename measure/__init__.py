"""Post-processing of the kurtrim ngspice benches."""
