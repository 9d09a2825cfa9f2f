import math

from micqo.characterise.spice import SimulationError


def round5(x):
    """x to five significant digits, so that a rerun writes the same table."""
    value = float(x)
    if not math.isfinite(value):
        raise SimulationError(f"figure {value} cannot go into a table")
    return float(f"{value:.5g}")


def worst_corner(values, larger_is_worse=True):
    """The corner with the worst value and that value; a tie goes to the corner named first."""
    if not values:
        raise SimulationError("no corners to pick a worst from")
    worst = None
    for name, value in values.items():
        if worst is None or (value > worst[1] if larger_is_worse else value < worst[1]):
            worst = (name, value)
    return worst


def echo(name, expression):
    """Control lines that print one scalar as 'name = value'."""
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
