"""Drawn devices: MOS, p+ guard ring, finger photodiode, MiM array."""
