# Test curves: tt 50 mV below ss and 40 mV above ff at 27 degC.
COEFFICIENTS = {
    "ss": (0.38, -0.0008, 1e-6),
    "tt": (0.33, -0.0007, 1e-6),
    "ff": (0.29, -0.0006, 1e-6),
}
