"""Tapered-buffer sizing for the SG13G2 line drivers.

The analysis follows "Digital Integrated Circuits, Lecture 30: BiCMOS driver;
BiCMOS 32-bit adder", in the section on driving a large capacitive load with a
cascade of inverters. A load of Y times the first stage's input capacitance is
driven by N stages of ratio alpha, with alpha ** N = Y. The cascade takes
N alpha tau against Y tau when the load is driven directly, and alpha / ln alpha
is least at alpha = e. The self-loading model adds the output capacitance of
each stage (gamma times its input), so every stage takes (alpha + gamma) tau and
the best ratio solves alpha (ln alpha - 1) = gamma.
"""

import math
import numbers
from dataclasses import dataclass

EPSILON_0 = 8.854e-12
EPSILON_SIO2 = 3.9

# thin gate oxide targets of the SG13G2 Process Specification, section 2.16: TGOXPW over
# pwell (nmos) and TGOXNW over nwell (pmos), both electrical thicknesses from Cox
TOX_NMOS_ANGSTROM = 26.5
TOX_PMOS_ANGSTROM = 24.5

# unit inverter: one finger of each type in each half row, which is also the largest finger
# that the slice template's device bands hold
WN_UNIT = 0.80
WP_UNIT = 1.20
FINGER_GRID_UM = 0.005

# unit inverter at tt, measured by `python -m bilt.study.unit` (make study) on the extracted
# bilt_unit_inv, run of 2026-12-22: cin_ff = 8.301, gamma = 3.049
UNIT_CIN_FF = 8.30
UNIT_GAMMA = 3.05

# driver group
CIN_LIMIT_FF = 17.0
LOAD_FF = 2000.0


class SizingError(ValueError):
    pass


# input checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SizingError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0.0:
        raise SizingError(f"{name} must be greater than 0, got {value!r}")
    return value


def _above_one(name, value):
    value = _number(name, value)
    if value <= 1.0:
        raise SizingError(f"{name} must be greater than 1, got {value!r}")
    return value


def _gamma(value):
    value = _number("self-loading gamma", value)
    if value < 0.0:
        raise SizingError(f"self-loading gamma must be at least 0, got {value!r}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SizingError(f"{name} must be an integer, got {value!r}")
    if value < 1:
        raise SizingError(f"{name} must be at least 1, got {value!r}")
    return int(value)


# lecture model

def oxide_capacitance_ff(area_um2, tox_angstrom):
    """Gate capacitance eps_r eps_0 A / tox of area_um2 under tox_angstrom, in fF."""
    area = _positive("gate area (um2)", area_um2) * 1e-12
    thickness = _positive("oxide thickness (Angstrom)", tox_angstrom) * 1e-10
    return EPSILON_SIO2 * EPSILON_0 * area / thickness * 1e15


def optimum_ratio(gamma=0.0):
    """Stage ratio alpha > e that solves alpha (ln alpha - 1) = gamma.

    The left side is convex and rising above e, so Newton's method started at
    e + gamma (which lies at or above the root) falls onto the root from above.
    The update is written as (alpha + gamma) / ln alpha to avoid overflow for
    very large gamma.
    """
    gamma = _gamma(gamma)
    alpha = math.e + gamma
    for _ in range(100):
        alpha = max(math.e, (alpha + gamma) / math.log(alpha))
    return alpha


def stage_count(load_ratio, ratio=math.e):
    """Stage count ln Y / ln ratio, rounded half up and at least 1."""
    load_ratio = _above_one("load ratio Y", load_ratio)
    ratio = _above_one("stage ratio", ratio)
    return max(1, math.floor(math.log(load_ratio) / math.log(ratio) + 0.5))


def ratio_for(load_ratio, stages):
    """Stage ratio Y ** (1 / N) that reaches the load in exactly N stages."""
    load_ratio = _above_one("load ratio Y", load_ratio)
    stages = _count("stage count N", stages)
    return load_ratio ** (1.0 / stages)


def delay_ratio(load_ratio, stages, ratio):
    """Cascade delay over direct-drive delay, N ratio / Y."""
    load_ratio = _above_one("load ratio Y", load_ratio)
    stages = _count("stage count N", stages)
    ratio = _above_one("stage ratio", ratio)
    return stages * ratio / load_ratio


def optimum_delay_ratio(load_ratio):
    """Cascade delay over direct-drive delay at alpha = e, e ln Y / Y."""
    load_ratio = _above_one("load ratio Y", load_ratio)
    return math.e * math.log(load_ratio) / load_ratio


def stage_delay_sum(load_ratio, stages, gamma=0.0):
    """Delay N (alpha + gamma) of N self-loaded stages with alpha = Y ** (1 / N), in tau."""
    alpha = ratio_for(load_ratio, stages)
    return stages * (alpha + _gamma(gamma))


def stage_widths(first_width, ratio, stages):
    """Widths first_width * ratio ** k of the N stages."""
    first_width = _positive("first stage width", first_width)
    ratio = _above_one("stage ratio", ratio)
    stages = _count("stage count N", stages)
    return [first_width * ratio ** k for k in range(stages)]


@dataclass(frozen=True)
class LectureCase:
    cin_ff: float
    load_ratio: float
    stages: int
    ratio: float
    pmos_widths: list
    nmos_widths: list
    delay_ratio: float
    optimum_delay_ratio: float


def lecture_case(load_ff, wp_um, wn_um, lp_um, ln_um, tox_angstrom):
    """Worked example of the lecture, with every stage e times the one before."""
    wp_um = _positive("PMOS width (um)", wp_um)
    wn_um = _positive("NMOS width (um)", wn_um)
    lp_um = _positive("PMOS length (um)", lp_um)
    ln_um = _positive("NMOS length (um)", ln_um)
    load_ff = _positive("load capacitance (fF)", load_ff)

    cin_ff = oxide_capacitance_ff(wp_um * lp_um + wn_um * ln_um, tox_angstrom)
    load_ratio = load_ff / cin_ff
    stages = stage_count(load_ratio)
    return LectureCase(
        cin_ff=cin_ff,
        load_ratio=load_ratio,
        stages=stages,
        ratio=math.e,
        pmos_widths=stage_widths(wp_um, math.e, stages),
        nmos_widths=stage_widths(wn_um, math.e, stages),
        delay_ratio=delay_ratio(load_ratio, stages, math.e),
        optimum_delay_ratio=optimum_delay_ratio(load_ratio),
    )


# sg13g2 taper

def first_stage_units(unit_cin_ff=UNIT_CIN_FF, limit_ff=CIN_LIMIT_FF):
    """Largest count of unit inverters whose input capacitance is at most limit_ff."""
    unit_cin_ff = _positive("unit input capacitance (fF)", unit_cin_ff)
    limit_ff = _positive("input capacitance limit (fF)", limit_ff)

    # Allow a relative 1e-9 over the limit, so a limit that is an exact
    # multiple of the unit is not lost to floating-point rounding.
    units = math.floor(limit_ff / unit_cin_ff * (1.0 + 1e-9))

    if units < 1:
        raise SizingError(
            f"input capacitance limit {limit_ff!r} fF is below one unit inverter "
            f"({unit_cin_ff!r} fF)"
        )
    return units


def _on_grid(width_um):
    return round(round(width_um / FINGER_GRID_UM) * FINGER_GRID_UM, 6)


@dataclass(frozen=True)
class Stage:
    index: int
    units: float
    fingers: int
    wn_finger: float
    wp_finger: float

    @property
    def wn_total(self):
        return 2 * self.fingers * self.wn_finger

    @property
    def wp_total(self):
        return 2 * self.fingers * self.wp_finger


def unit_stage():
    return Stage(0, 1.0, 1, WN_UNIT, WP_UNIT)


@dataclass(frozen=True)
class Taper:
    stages: list
    ratio: float
    load_ratio: float
    cin_ff: float
    load_ff: float


def size_taper(stages, load_ff=LOAD_FF, first_units=None, unit_cin_ff=UNIT_CIN_FF):
    """Stages of a taper of N stages from first_units unit inverters into load_ff.

    Every stage has the same count of NMOS and PMOS fingers in each of the two
    half rows. The count is the stage size rounded up to whole units, and the
    finger widths are then scaled down so the stage keeps its ideal size.
    """
    stages = _count("stage count N", stages)
    load_ff = _positive("load capacitance (fF)", load_ff)
    unit_cin_ff = _positive("unit input capacitance (fF)", unit_cin_ff)
    if first_units is None:
        first_units = first_stage_units(unit_cin_ff)
    first_units = _positive("first stage units", first_units)

    cin_ff = first_units * unit_cin_ff
    load_ratio = load_ff / cin_ff
    if not load_ratio > 1.0:
        raise SizingError(
            f"load ratio Y must be greater than 1, got {load_ratio!r} "
            f"({load_ff!r} fF into {cin_ff!r} fF)"
        )
    ratio = ratio_for(load_ratio, stages)

    sized = []
    for index in range(stages):
        units = first_units * ratio ** index
        fingers = max(1, math.ceil(units - 1e-9))
        wn_finger = _on_grid(WN_UNIT * units / fingers)
        wp_finger = _on_grid(WP_UNIT * units / fingers)
        if wn_finger <= 0.0 or wp_finger <= 0.0:
            raise SizingError(
                f"stage {index} of {units!r} units rounds to a finger below "
                f"the {FINGER_GRID_UM} um grid"
            )
        sized.append(Stage(index, units, fingers, wn_finger, wp_finger))

    return Taper(
        stages=sized,
        ratio=ratio,
        load_ratio=load_ratio,
        cin_ff=cin_ff,
        load_ff=load_ff,
    )


def optimum_stages(load_ff=LOAD_FF, gamma=UNIT_GAMMA, unit_cin_ff=UNIT_CIN_FF):
    """Stage count from 1 to 12 with the least self-loaded delay.

    The first stage is first_stage_units(unit_cin_ff) unit inverters, as in
    size_taper. Delays within a relative 1e-12 count as a tie, which goes to
    the smaller count.
    """
    load_ff = _positive("load capacitance (fF)", load_ff)
    cin_ff = first_stage_units(unit_cin_ff) * unit_cin_ff
    load_ratio = load_ff / cin_ff
    if not load_ratio > 1.0:
        raise SizingError(
            f"load ratio Y must be greater than 1, got {load_ratio!r} "
            f"({load_ff!r} fF into {cin_ff!r} fF)"
        )

    best_stages = 1
    best_delay = stage_delay_sum(load_ratio, 1, gamma)
    for stages in range(2, 13):
        delay = stage_delay_sum(load_ratio, stages, gamma)
        if delay < best_delay * (1.0 - 1e-12):
            best_stages, best_delay = stages, delay
    return best_stages


def main():
    for count in (3, 4):
        taper = size_taper(count)
        print(
            f"{count} stages: Y = {taper.load_ratio:.1f}, ratio = {taper.ratio:.3f}, "
            f"Cin = {taper.cin_ff:.1f} fF, load = {taper.load_ff:.0f} fF"
        )
        print(f"{'stage':>5} {'units':>8} {'fingers':>7} {'wn_total':>9} {'wp_total':>9}")
        for stage in taper.stages:
            print(
                f"{stage.index:>5} {stage.units:>8.2f} {stage.fingers:>7} "
                f"{stage.wn_total:>9.2f} {stage.wp_total:>9.2f}"
            )
        print()


if __name__ == "__main__":
    main()
