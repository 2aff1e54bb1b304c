"""adc8 measurement and trim code."""
