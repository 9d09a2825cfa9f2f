import json
from pathlib import Path

from micqo.coil.geometry import CoilGeometry, GeometryError
from micqo.kit import check_kit

COILS = ("tank_coil", "couple_coil")
PORTS = ("LA", "LB", "LC", "GND")


class DesignError(ValueError):
    pass


class Coil:
    def __init__(self, name, entry):
        try:
            self.geometry = CoilGeometry(float(entry["w"]), float(entry["s"]), float(entry["d"]), entry["nr_r"])
            self.frequency = float(entry["frequency_ghz"]) * 1e9
            self.ports = {port: str(entry["ports"][port]) for port in PORTS}
        except (KeyError, TypeError, ValueError) as error:
            if isinstance(error, GeometryError):
                raise DesignError(f"{name}: {error}") from None
            raise DesignError(f"{name}: missing or unreadable entry ({error})") from None
        if len(set(self.ports.values())) != len(PORTS):
            raise DesignError(f"{name}: ports {self.ports} must have four different names")
        self.name = name

    def port_order(self):
        """Cell ports as the schematic and the extraction list them."""
        return [self.ports["LA"], self.ports["LB"], self.ports["LC"], self.ports["GND"]]


def load(path: Path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design at {path}: run micqo size first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
        raise DesignError(f"{path} holds no cells")
    check_kit(data.get("kit"))
    missing = [name for name in COILS if name not in data["cells"]]
    if missing:
        raise DesignError(f"{path} lacks {', '.join(missing)}")
    return {name: Coil(name, data["cells"][name]) for name in COILS}, data
