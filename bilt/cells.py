"""The library's cells and the parameters that both their circuit and their layout are drawn from."""

from bilt import sizing
from bilt.slices import inverters

UNIT = inverters.StageSize(1, sizing.WN_UNIT, sizing.WP_UNIT)


def taper_stages(count):
    return inverters.stages_from_sizing(sizing.size_taper(count))


def chains():
    """Inverter chains by cell name: (stages, inverting)."""
    return {
        "bilt_unit_inv": ([UNIT], True),
        "bilt_taper3": (taper_stages(3), True),
        "bilt_taper4": (taper_stages(4), False),
    }


STACKS = {"bilt_taper4_stack": ("bilt_taper4", 2)}
PRODUCT = ("bilt_taper3", "bilt_taper4", "bilt_taper4_stack")
SWEEP = ("bilt_unit_inv",)
