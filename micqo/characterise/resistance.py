from micqo.characterise.npn import ASSIGNMENT, _evaluate, _models, _section, _statements
from micqo.characterise.spice import SimulationError


def _card(folder):
    device = folder / "sg13g2_hbt_mod.lib"
    lines = _section(device.read_text(errors="replace").splitlines(), [".subckt", "npn13g2"], [".ends", "npn13g2"])
    if lines is None:
        raise SimulationError(f"{device} holds no complete npn13G2 subcircuit")
    card = next((statement for statement in _statements(lines) if statement.lower().startswith(".model")), None)
    if card is None:
        raise SimulationError(f"{device}: the npn13G2 subcircuit holds no .model card")
    return device, dict(ASSIGNMENT.findall(card.lower()))


def _scales(folder, corner):
    path = folder / "cornerHBT.lib"
    section = f"hbt_{corner.hbt}"
    lines = _section(path.read_text(errors="replace").splitlines(), [".lib", section], [".endl", section])
    if lines is None:
        raise SimulationError(f"{path} holds no section {section}")
    found = {}
    for statement in _statements(lines):
        if statement.lower().startswith(".param"):
            found.update(ASSIGNMENT.findall(statement.lower()))
    return path, found


def npn_resistances(nx, corner):
    """Emitter resistance re and base resistance rbx + rbi of npn13G2 from the kit model, in Ohm."""
    folder = _models()
    device, card = _card(folder)
    path, scales = _scales(folder, corner)
    names = {"nx": float(nx)}
    for key in ("vbic_re", "vbic_rbx"):
        if key not in scales:
            raise SimulationError(f"{path}: section hbt_{corner.hbt} sets no {key}")
        names[key] = _evaluate(scales[key], names, f"{path} {key}")
    values = {}
    for key in ("re", "rbx", "rbi"):
        if key not in card:
            raise SimulationError(f"{device}: the npn13G2 model sets no {key}")
        values[key] = _evaluate(card[key], names, f"{device} {key}")
    return {"re_ohm": values["re"], "rb_ohm": values["rbx"] + values["rbi"]}
