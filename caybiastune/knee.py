"""Saturation knee of a device"""

# Standard library only, since both the fit step and the agreement study read knees with it.

# Share of the current below the saturation line at a device's saturation voltage
SATURATION_LOSS = 0.02

# Largest knee that a sweep may give, as a share of VDD/3, the near end of the saturation line
# A device still in triode at VDD/3 draws its line through two triode points, which puts a false knee close
# below VDD/3. The bound, 0.36 V on SKY130 and 0.24 V on SG13G2, lies about 20 % above the largest knee of
# either kit's fits, 0.239 V of the SKY130 pfet_01v8 cascode and 0.200 V of the SG13G2 sg13_lv_pmos switch.
LARGEST_KNEE_SHARE = 0.6


class KneeError(ValueError):
    """A device sweep that can't be read for its knee, or that never saturates."""


def interpolate(xs, ys, x):
    """ys at x, on the straight line between the two points that bracket it."""
    if len(xs) < 2 or not xs[0] <= x <= xs[-1]:
        raise KneeError(f"{x:g} V lies outside the sweep")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            low, high = index - 1, index
            break
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def crossing(xs, ys, level, rising):
    """The first x at which ys passes level in the given sense, interpolated, or None where it never does."""
    for index in range(1, len(xs)):
        before, after = ys[index - 1] - level, ys[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return xs[index - 1] + (xs[index] - xs[index - 1]) * before / (before - after)
    return None


def saturation_voltage(vds, current, vdd, loss=SATURATION_LOSS):
    """The VDS below which the current lies more than loss under its saturation line, or None.

    The line runs through the current at VDD/2 and at VDD/3, so that the output conductance is not read as
    a missing saturation. None means that the current is within loss of the line from the first point on.
    """
    if len(vds) != len(current) or len(vds) < 3:
        raise KneeError(f"a device sweep needs matching VDS and current points, found {len(vds)} and {len(current)}")
    if any(high <= low for low, high in zip(vds, vds[1:])):
        raise KneeError("the VDS of a device sweep must rise at every point")
    far, near = vdd / 2, vdd / 3
    if vds[-1] < far - 1e-9:
        raise KneeError(f"a device sweep must reach VDD/2 = {far:g} V, it stops at {vds[-1]:g} V")

    # Draw the saturation line
    far_current = interpolate(vds, current, min(far, vds[-1]))
    near_current = interpolate(vds, current, near)
    slope = (far_current - near_current) / (far - near)
    if not near_current > 0:
        raise KneeError(f"a device sweep carries {near_current:g} A at VDD/3, where a current is needed")

    # Find where the shortfall first falls to the loss
    shortfall = [1 - value / (near_current + slope * (voltage - near)) for voltage, value in zip(vds, current)]
    return crossing(vds, shortfall, loss, rising=False)


def knee(vds, current, vdd, loss=SATURATION_LOSS, largest_share=LARGEST_KNEE_SHARE):
    """saturation_voltage of a sweep that must have one, low enough that its line lies in saturation."""
    found = saturation_voltage(vds, current, vdd, loss)
    if found is None:
        raise KneeError(f"the current lies within {100 * loss:g} % of its line from 0 V, so the device has no "
                        "saturation voltage")
    largest = largest_share * vdd / 3
    if found > largest:
        raise KneeError(f"the knee at {found:.4f} V lies above {largest:.4f} V, so the device is not saturated "
                        f"at VDD/3 and its line can't be drawn")
    return found
