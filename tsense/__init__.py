"""On-die temperature sensor helpers."""
