# ss falls faster than tt and meets it at 77 degC.
COEFFICIENTS = {
    "ss": (0.38, -0.0017, 1e-6),
    "tt": (0.33, -0.0007, 1e-6),
    "ff": (0.29, -0.0006, 1e-6),
}
