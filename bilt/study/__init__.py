"""Datasheet studies of the library's cells, each held against a second method or a hand figure."""


def off_ratio(measured, expected, tolerance):
    """measured over expected where it lies more than tolerance from 1 or cannot be formed, else None."""
    ratio = measured / expected if expected > 0 else float("nan")
    return None if abs(ratio - 1) <= tolerance else ratio
