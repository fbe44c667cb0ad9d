"""Large-signal measurements on the ngspice waveforms of the power and vswr benches."""
