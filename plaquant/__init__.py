"""plaquant: measurements, tester procedure and bench scripts of the 4-bit flash ADC macro."""
