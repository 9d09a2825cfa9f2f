SOURCES = {
    "hbt": "the plan",
    "hbt_nx": "search",
    "hbt_instances": "one for each stripe of the specification's instance stripes",
    "c1_ff": "search (divider ratio and sum)",
    "c2_ff": "search (divider ratio and sum)",
    "vref_v": "search",
    "r_top_ohm": "solved: the base reference at typ",
    "r_b_ohm": "solved: the largest R_B inside the squegging limit",
    "r_e_ohm": "solved: the least R_E that holds the split",
    "c_e_pf": "solved: the largest C_E that leaves the split to R_E",
    "varactor": "DR-9: the emitter-base junction cannot tune",
    "varactor_unit": "the only unit with Q of 10 at 4.17 GHz",
    "varactor_instances": "solved: as many instances as allowed",
    "varactor_w_um": "the unit's drawn width",
    "varactor_l_um": "the unit's drawn length",
    "varactor_ng": "the unit's gate fingers",
    "varactor_m": "solved: the fewest units that tune",
    "c_fixed_ff": "solved: centres the typical span on 4.17 GHz",
    "tail_ma": "solved: the core current limit less its margin",
    "iref_ua": "tail over the mirror ratio",
    "mirror_ratio": "the specification",
    "bias_fingers": "the specification",
    "mirror_scale": "search",
    "mirror_filter": "search",
    "coil_gap_um": "search",
}
UNITS = {"s": "ns", "Hz": "GHz"}


def _value(value, unit):
    if unit == "s":
        return f"{value * 1e9:.4g}"
    if unit == "Hz":
        return f"{value / 1e9:.4g}"
    return f"{value:.4g}"


def tables(record):
    """Markdown tables of the chosen point and of its predicted figures, from a design record."""
    qvco = record["qvco"]
    lines = ["| parameter | value | set by |", "| --- | --- | --- |"]
    for cell, entry in record["cells"].items():
        for key in ("w", "s", "d", "nr_r"):
            source = "search, least area" if key in ("w", "d") else "the coil form"
            lines.append(f"| {cell} {key} | {entry[key]} | {source} |")
    for name, value in qvco["parameters"].items():
        lines.append(f"| {name} | {value} | {SOURCES.get(name, '')} |")
    lines += ["", "| constraint | corner | VCTRL (V) | predicted | limit | unit | margin |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, corners in qvco["constraints"].items():
        for corner, entry in corners.items():
            unit = entry["unit"] or ""
            vctrl = "" if entry["vctrl"] is None else f"{entry['vctrl']:g}"
            sense = "at least" if entry["sense"] == "min" else "at most"
            lines.append(f"| {name} | {corner} | {vctrl} | {_value(entry['value'], unit)} | {sense} "
                         f"{_value(entry['limit'], unit)} | {UNITS.get(unit, unit)} | {entry['margin']:+.1%} |")
    area = qvco["area"]
    lines += ["", "| area | um2 |", "| --- | --- |"]
    lines += [f"| {name} | {value:.0f} |" for name, value in area.items() if name.endswith("um2")]
    return "\n".join(lines) + "\n"
