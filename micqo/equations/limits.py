from dataclasses import dataclass


class ConstraintError(ValueError):
    pass


@dataclass(frozen=True)
class Constraint:
    """One equation's figure against its limit at one corner and control voltage."""

    name: str
    value: float
    limit: float
    sense: str  # "min": value must reach limit; "max": value must stay under it
    corner: str = ""
    vctrl: float = None
    unit: str = ""

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise ConstraintError(f"{self.name}: sense must be min or max, not {self.sense!r}")

    @property
    def margin(self):
        """Relative distance to the limit, positive when met."""
        scale = abs(self.limit) if self.limit else 1.0
        difference = self.value - self.limit if self.sense == "min" else self.limit - self.value
        return difference / scale

    @property
    def met(self):
        return self.margin >= 0

    def where(self):
        place = self.corner
        if self.vctrl is not None:
            place += f", VCTRL {self.vctrl:g} V"
        return place


def worst(constraints):
    """The constraint with the least margin; ties keep the first."""
    constraints = list(constraints)
    if not constraints:
        raise ConstraintError("no constraint to pick a worst from")
    result = constraints[0]
    for constraint in constraints[1:]:
        if constraint.margin < result.margin:
            result = constraint
    return result


def worst_by_name(constraints):
    """Worst constraint of each name, in the order the names first appear."""
    groups = {}
    for constraint in constraints:
        groups.setdefault(constraint.name, []).append(constraint)
    return {name: worst(group) for name, group in groups.items()}
