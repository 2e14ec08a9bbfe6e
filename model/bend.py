"""Bend of a stored band step in the fixed point of rtl/step_bend.sv, and the same figure exact."""

FRACTION = 1024            # 6.10
UNIT_CYCLES = 63 * 1024    # integral codes 0 to 63 over the 1024-cycle unit count


class BendError(ValueError):
    pass


def _field(value, bits, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise BendError(f"{name} must be an integer, not {value!r}")
    if not 0 <= value < 1 << bits:
        raise BendError(f"{name} = {value} does not fit in {bits} bits")
    return value


def bend(step, codes, unit_count):
    """(rho - 1) x codes in 6.10 as the logic rounds it, for a step and codes in 6.10."""
    step = _field(step, 16, "step")
    codes = _field(codes, 17, "codes")
    unit_count = _field(unit_count, 12, "unit_count")
    slope = step * unit_count
    slope = (slope + (slope >> 6) + (slope >> 12) + 128) >> 8
    return min((slope * codes + (1 << 16)) >> 17, 0xFFFF)


def bend_exact(step, codes, unit_count):
    """2 s codes unit_count / 64512 in codes, for a step and codes in codes."""
    for name, value in (("step", step), ("codes", codes), ("unit_count", unit_count)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise BendError(f"{name} must be a number of at least 0, not {value!r}")
    return 2 * step * codes * unit_count / UNIT_CYCLES


def up_step(step, unit_count):
    """Step of an up-crossing at code 64 in 6.10 from the stored down-crossing step in 6.10."""
    bent = _field(step, 16, "step") - bend(step, 65536 - step, unit_count)
    return max(bent, 0)
