from pathlib import Path


def coil_schematic(coil, design_path):
    g = coil.geometry
    ports = coil.port_order()
    tap = coil.ports["LC"]
    return "\n".join([
        f"* {coil.name} schematic, written by micqo netlist from the design file; not edited by hand",
        f".subckt {coil.name} {' '.join(ports)}",
        f"XL1 {coil.ports['LA']} {tap} {coil.ports['LB']} {coil.ports['GND']} inductor3 w={g.w:g}u s={g.s:g}u d={g.d:g}u nr_r={g.nr_r}",
        ".ends",
        "",
    ])


def write_coil_schematics(coils, design_path, folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for coil in coils.values():
        path = folder / f"{coil.name}.spice"
        path.write_text(coil_schematic(coil, design_path))
        written.append(path)
    return written
