"""Post-simulation measurements for the testbenches."""
