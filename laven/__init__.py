"""Layout Analog Verified Elements, Noise-aware: SG13G2 3.3 V primitives drawn with klayout.db."""
