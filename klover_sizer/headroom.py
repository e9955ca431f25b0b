# ============================================================================
# headroom.py  saturation and headroom budget of the preamplifier
# ============================================================================

from dataclasses import dataclass

SATURATION_MARGIN = 0.05
LOAD_HEADROOM = 0.1
OUT_SWING = 0.35


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shortfall:
    corner: str
    device: str
    margin: float
    needed: float

    def __str__(self):
        if self.device == "out level":
            # OUT's margin is its level above the sink's saturation voltage
            return (f"OUT level at {self.corner}: {self.margin * 1e3:.1f} mV above VDS,sat(sink), "
                    f"{self.needed * 1e3:.0f} mV needed for the swing at 4 fC")
        return (f"{self.device} at {self.corner}: {self.margin * 1e3:.1f} mV of margin, "
                f"{self.needed * 1e3:.0f} mV needed")


def margins(corner, vdd, points):
    """Every budgeted margin at one corner and supply, keyed by what it protects.

    points holds, for each device, its vgs, vds and vdsat as magnitudes.
    """
    found = {}
    for device, point in points.items():
        for key in ("vgs", "vds", "vdsat"):
            value = point.get(key)
            if value is None or value != value:
                raise HeadroomError(f"{device} at {corner}: no {key} in the operating point")
        found[device] = (point["vds"] - point["vdsat"], SATURATION_MARGIN)
    try:
        stack = vdd - points["in"]["vgs"] - points["sf"]["vgs"]
        found["load headroom"] = (stack - points["load"]["vdsat"], LOAD_HEADROOM)

        # the sink's drain is OUT, so its VDS is OUT's level above GNDA
        found["out level"] = (points["sink"]["vds"] - points["sink"]["vdsat"], OUT_SWING)
    except KeyError as missing:
        raise HeadroomError(f"at {corner}: no operating point for {missing}") from None
    return found


def worst(corner, vdd, points):
    """The smallest margin left over its need, as (name, margin, needed)."""
    found = margins(corner, vdd, points)
    name = min(found, key=lambda key: found[key][0] - found[key][1])
    return name, *found[name]


def check(corner, vdd, points):
    """Every shortfall, worst first; an empty list means the budget closes."""
    found = margins(corner, vdd, points)
    short = [Shortfall(corner, name, margin, needed) for name, (margin, needed) in found.items() if margin < needed]
    return sorted(short, key=lambda item: item.margin - item.needed)
