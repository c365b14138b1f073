import numpy as np


class ComparisonError(ValueError):
    pass


def state_total(tables, column, state, voltage, iovdd):
    """A state's current in the written model: its own table plus both clamps, on the IBIS axes."""
    total = tables["gnd_clamp"][column].at(voltage) + tables["power_clamp"][column].at(iovdd - voltage)
    if state == "low":
        return total + tables["pulldown"][column].at(voltage)
    if state == "high":
        return total + tables["pullup"][column].at(iovdd - voltage)
    return total


def error_pct(voltage, model, direct, iovdd, driven):
    """Error in % at each point.

    A driven state's point is taken against the state's peak in its own region (below 0 V, 0 to Vcc, above
    Vcc), so that the large currents past the rails don't hide an error of the drive current. A clamp-only
    state carries next to no current between the rails and is taken against its peak over the sweep.
    """
    if driven:
        regions = [voltage < 0, (voltage >= 0) & (voltage <= iovdd), voltage > iovdd]
    else:
        regions = [np.ones(voltage.shape, bool)]
    scale = np.zeros_like(voltage)
    for region in regions:
        if region.any():
            scale[region] = np.max(np.abs(direct[region]))
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(direct)) or np.any(scale <= 0):
        raise ComparisonError("a current is not finite, or a region carries no current")
    return np.abs(model - direct) / scale * 100
