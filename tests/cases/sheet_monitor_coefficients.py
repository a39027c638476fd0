# Test curves with a different square term each, run named for the table.
RUN = "make monitor-coefficients on a test run"

COEFFICIENTS = {
    "ss": (0.38, -0.0008, 1e-6),
    "tt": (0.33, -0.0007, -5e-7),
    "ff": (0.29, -0.0006, 2e-6),
}
