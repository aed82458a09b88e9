"""Meadow sizes a low-noise charge-sensitive amplifier and its neighbours on SKY130."""
