import json
from pathlib import Path

from micqo.characterise.spice import corners

MIRROR_CURRENTS = (1.5e-3, 2.0e-3, 2.5e-3, 3.0e-3, 3.5e-3)  # A, nominal tail
MIRROR_SCALES = (1, 2, 4, (2, 1), (4, 2), (8, 2))  # of 20 / 0.3 um; the pairs scale width and length apart, for a lower vdsat


def characterise(out: Path, work: Path):
    """Run every characterisation deck at the specification's corners and write one table file."""
    from micqo.characterise.mirror import mirror_table
    from micqo.characterise.mos import mos_varactor_table
    from micqo.characterise.npn import (STRIPES, VARACTOR_STRIPES, eb_parameters, eb_varactor_table, knee_table,
                                        npn_table, passives_table)
    from micqo.characterise.resistance import npn_resistances
    from micqo.characterise.tables import round5

    found = corners()
    work = Path(work)
    eb = eb_varactor_table(found, work / "npn")
    for name, corner in found.items():
        for nx in VARACTOR_STRIPES:
            eb[name][str(nx)]["parameters"] = {key: round5(value) for key, value in eb_parameters(nx, corner).items()}
    tables = {
        "generated": "by micqo characterise from the kit's ngspice models at the specification's corners; "
                     "not edited by hand",
        "kit": "ihp-sg13g2",
        "corners": {name: {"process": corner.process, "temp_c": corner.temp, "res": corner.res, "cap": corner.cap,
                           "hbt": corner.hbt} for name, corner in found.items()},
        "npn13G2": npn_table(found, work / "npn"),
        "npn_resistance": {name: {str(nx): {key: round5(value) for key, value in npn_resistances(nx, corner).items()}
                                  for nx in STRIPES} for name, corner in found.items()},
        "npn_knee": knee_table(found, work / "knee"),
        "eb_varactor": eb,
        "mos_varactor": _slim(mos_varactor_table(found, work / "mos")),
        "mirror": mirror_table(found, work / "mirror", scales=MIRROR_SCALES, currents=MIRROR_CURRENTS),
        "passives": passives_table(found, work / "passives"),
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(tables) + "\n")
    return out


def _slim(table):
    """Keep the whole gate's admittance, which the tank sees, and the ratios; drop its parts."""
    for unit in table["figures"].values():
        for corner, figures in unit.items():
            unit[corner] = {key: figures[key] for key in ("c_gate_f", "g_gate_s", "c_ratio", "c_gate_ratio")}
    return table


def dump(value, indent=0):
    """JSON with lists of numbers on one line each, so the table reads and diffs by row."""
    pad = " " * indent
    if isinstance(value, dict):
        if not value:
            return "{}"
        items = [f'{pad} {json.dumps(str(key))}: {dump(item, indent + 1)}' for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + pad + "}"
    if isinstance(value, list) and all(not isinstance(item, (dict, list)) for item in value):
        return json.dumps(value, allow_nan=False)
    if isinstance(value, list):
        items = [f"{pad} {dump(item, indent + 1)}" for item in value]
        return "[\n" + ",\n".join(items) + "\n" + pad + "]"
    return json.dumps(value, allow_nan=False)
