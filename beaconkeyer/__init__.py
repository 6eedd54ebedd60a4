"""Measurements and bench post-processing for the beaconkeyer transmitter."""
