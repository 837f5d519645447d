"""Noise model of the Bacwin LNA: noisy two-port analysis against ngspice .noise."""
