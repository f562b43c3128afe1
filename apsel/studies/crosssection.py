# ----------------------------------------------------------------------------
# crosssection.py    Sigmoid cross-section model of the guard-gate delay
# ----------------------------------------------------------------------------

# The model and its constants are those of "IRPSFF: Improved Recovery-Path
# Structured Flip-Flop for Enhanced Soft-error Tolerance with Low Performance
# Overhead in a 65-nm FD-SOI process", section II (Analysis and Design Target
# for Guard-Gate Delay), Eq. (1), and its design target in the same section.
#
# Its figures belong to 65 nm FD-SOI under Kr and Xe ions: Apsel compares
# with them and never uses them as pass marks.

import argparse
import math
import sys
from typing import NamedTuple

SATURATION = 3.27e-10       # cm2 per bit, the cross-section at no delay
SLOPE = 0.07                # 1/ps
MIDPOINT = 63.8             # ps, delay at half the saturation

TARGET = 2e-12              # cm2 per bit, the study's design target
SCALE = 1.2                 # delay scaling from Kr to Xe ions

# Cross-sections of the printed table, cm2 per bit
TABLE = (1e-10, 1e-11, 1e-12, 1e-13)


class CrossSectionError(Exception):
    """A delay or a cross-section that the model can't take."""


class Target(NamedTuple):
    """Delay at the target cross-section and the same delay scaled, ps."""
    delay_ps: float
    scaled_ps: float


def _number(value, what):
    """value as a finite float, or an error naming what it is."""
    if isinstance(value, bool):
        raise CrossSectionError(f"the {what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CrossSectionError(f"the {what} {value!r} is not a number") from None
    if math.isnan(number):
        raise CrossSectionError(f"the {what} {value!r} is not a number")
    if not math.isfinite(number):
        raise CrossSectionError(f"the {what} {value!r} is not finite")
    return number


def cross_section(delay_ps):
    """Cross-section in cm2 per bit at a guard-gate delay in ps."""
    delay_ps = _number(delay_ps, "delay")
    x = SLOPE * (delay_ps - MIDPOINT)
    # Either form keeps exp from overflowing; a very long delay gives 0.0
    if x > 0:
        e = math.exp(-x)
        return SATURATION * e / (1 + e)
    return SATURATION / (1 + math.exp(x))


def delay(cross_section_cm2):
    """Guard-gate delay in ps that gives a cross-section in cm2 per bit.

    The cross-section must lie strictly between 0 and the saturation.
    """
    cs = _number(cross_section_cm2, "cross-section")
    if cs <= 0:
        raise CrossSectionError(f"the cross-section {cs:.6g} cm2 is not positive")
    if cs >= SATURATION:
        raise CrossSectionError(f"the cross-section {cs:.6g} cm2 is not below the saturation "
                                f"{SATURATION:.6g} cm2, which no delay gives")
    # log(S - cs) - log(cs) rather than log(S / cs - 1): no overflow for a
    # tiny cross-section, no cancellation next to the saturation
    return MIDPOINT + (math.log(SATURATION - cs) - math.log(cs)) / SLOPE


def target(cross_section_cm2=TARGET, scale=SCALE):
    """Delay at cross_section_cm2 and that delay times scale, ps."""
    scale = _number(scale, "scale")
    if scale <= 0:
        raise CrossSectionError(f"the scale {scale:.6g} is not positive")
    found = delay(cross_section_cm2)
    return Target(found, found * scale)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    """An argument parser that exits 1, not 2, on bad arguments."""

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="python -m apsel.studies.crosssection",
                     description="Guard-gate delay against cross-section (sigmoid model)")
    # A string, so that a garbled value is the model's error, with exit 1
    parser.add_argument("--delay", metavar="PS", help="print the cross-section at this delay, ps")
    args = parser.parse_args(argv)
    try:
        if args.delay is not None:
            print(f"cross-section at {_number(args.delay, 'delay'):g} ps: "
                  f"{cross_section(args.delay):.3e} cm2/bit")
            return 0
        lines = [f"delay at {cs:.0e} cm2/bit: {delay(cs):.1f} ps" for cs in TABLE]
        found = target()
        lines.append(f"target at {TARGET:.0e} cm2/bit: {found.delay_ps:.1f} ps, "
                     f"scaled by {SCALE:g}: {found.scaled_ps:.1f} ps")
    except CrossSectionError as problem:
        print(f"apsel.studies.crosssection: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
