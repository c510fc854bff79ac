"""gamut-rail: benches, the calibration rule and the behavioural model."""
