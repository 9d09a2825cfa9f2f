from micqo.characterise.npn import _evaluate, _models, corner_scales, model_card
from micqo.characterise.spice import SimulationError


def npn_resistances(nx, corner):
    """Emitter resistance re and base resistance rbx + rbi of npn13G2 from the kit model, in Ohm."""
    folder = _models()
    device, card = model_card(folder)
    path, scales = corner_scales(folder, corner)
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
