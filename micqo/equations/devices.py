import json
import math
from pathlib import Path

import numpy as np

from micqo.equations.lookup import Line, between, bracket
from micqo.kit import check_kit

TABLES = Path(__file__).resolve().parents[2] / "models" / "kit_tables.json"
SECTIONS = ("npn13G2", "npn_resistance", "npn_knee", "eb_varactor", "mos_varactor", "mirror", "passives")


class TableError(ValueError):
    pass


def _inside_log(points, point):
    if not points[0] * (1 - 1e-9) <= point <= points[-1] * (1 + 1e-9):
        raise TableError(f"{point:.4g} lies outside the table's {points[0]:.4g} to {points[-1]:.4g}")


def _interpolate_log(points, values, point):
    """Linear in log(point); stops outside the table."""
    _inside_log(points, point)
    return float(np.interp(math.log(point), np.log(points), values))


def _interpolate(points, values, point):
    _inside(points, point)
    return float(np.interp(point, points, values))


def _inside(points, point):
    if not points[0] - 1e-9 <= point <= points[-1] + 1e-9:
        raise TableError(f"{point:.4g} lies outside the table's {points[0]:.4g} to {points[-1]:.4g}")


def _across(points, rows, x, y):
    """np.interp over points of the rows' values at y, reading only the rows that it weighs."""
    if x != x:
        return x
    j = bracket(points, x)
    k = bracket(rows[0].points, y)
    last = len(points) - 1
    if j < 0 or j >= last:
        return rows[0 if j < 0 else last].at(y, k)
    low = rows[j].at(y, k)
    if points[j] == x:
        return low
    high = rows[j + 1].at(y, k)
    return between(x, points[j], points[j + 1], low, high, (high - low) / (points[j + 1] - points[j]))


NPN_COLUMNS = (("vbe", "vbe_v"), ("gm", "gm_s"), ("beta", "beta"), ("cbe", "cbe_f"), ("cbc", "cbc_f"), ("ccs", "ccs_f"),
               ("ft", "ft_hz"))


class Kit:
    """The characterisation tables of the kit, read once."""

    def __init__(self, path: Path = TABLES):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no kit tables at {path}: run micqo characterise first")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise TableError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise TableError(f"{path} holds no tables")
        check_kit(data.get("kit"))
        missing = [name for name in SECTIONS if name not in data]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        self.path = path
        self.data = data
        self.corners = list(data["passives"])
        self._varactor_cache = {}
        self._mirror_cache = {}
        self._npn_lines = {}  # (corner, nx): the columns over log current
        self._mirror_rows = {}  # id of a mirror grid: the grid and its rows over the tail voltage

    def _corner(self, section, corner):
        try:
            return self.data[section][corner]
        except KeyError:
            raise TableError(f"{self.path}: no {section} table at corner {corner}") from None

    # HBT
    def npn(self, corner, nx, current):
        """Small-signal figures of npn13G2 with nx stripes at a collector current (A), Vce 1 V."""
        entry = self._corner("npn13G2", corner).get(str(nx))
        if entry is None:
            raise TableError(f"{self.path}: no npn13G2 with Nx = {nx} at {corner}")
        per_stripe = current / nx
        grid = entry["ic_per_stripe_a"]
        try:
            _inside_log(grid, per_stripe)
        except TableError as error:
            raise TableError(f"npn13G2 Nx = {nx} at {corner}, {per_stripe * 1e3:.3g} mA per stripe: {error}") from None
        # Vbe is linear in log current over the grid; interpolating gm in log keeps it close to Ic / (n Vt).
        columns = self._npn_columns(corner, nx, entry)
        position = math.log(per_stripe)
        j = bracket(columns[0][1].points, position)
        result = {key: float(line.at(position, j)) for key, line in columns}
        result["ft_peak"] = entry["ft_peak_a"]
        return result

    def _npn_columns(self, corner, nx, entry):
        key = (corner, nx)
        if key not in self._npn_lines:
            # The grid's log comes from np.log, as _interpolate_log takes it, so the figures keep every bit.
            logs = np.log(entry["ic_per_stripe_a"])
            self._npn_lines[key] = [(name, Line(logs, entry[column])) for name, column in NPN_COLUMNS]
        return self._npn_lines[key]

    def npn_resistance(self, corner, nx):
        """Emitter and base series resistance (re, rb) of npn13G2 with nx stripes, in Ohm."""
        entry = self._corner("npn_resistance", corner).get(str(nx))
        if entry is None:
            raise TableError(f"{self.path}: no npn13G2 resistances for Nx = {nx} at {corner}")
        return entry["re_ohm"], entry["rb_ohm"]

    def knee(self, corner, per_stripe):
        """Vce where the collector current at a held Vbe has fallen by a tenth, at a current per stripe (A)."""
        entry = self._corner("npn_knee", corner)
        grid = entry["ic_per_stripe_a"]
        clipped = min(max(per_stripe, grid[0]), grid[-1])
        return _interpolate_log(grid, entry["knee_v"], clipped)

    def eb_parameters(self, corner, nx):
        entry = self._corner("eb_varactor", corner).get(str(nx))
        if entry is None or "parameters" not in entry:
            raise TableError(f"{self.path}: no emitter-base junction parameters for Nx = {nx} at {corner}")
        return entry["parameters"]

    # MOS VARACTOR
    def varactor_units(self):
        return list(self.data["mos_varactor"]["geometry"])

    def varactor(self, corner, unit):
        """C(v_g, vctrl) and G(v_g, vctrl) of one MOS varactor unit as grid interpolators, in F and S."""
        key = (corner, unit)
        if key not in self._varactor_cache:
            table = self.data["mos_varactor"]
            try:
                figures = table["figures"][unit][corner]
            except KeyError:
                raise TableError(f"{self.path}: no MOS varactor {unit} at {corner}") from None
            self._varactor_cache[key] = Varactor(table["v_g_v"], table["vctrl_v"], figures["c_gate_f"],
                                                 figures["g_gate_s"], table["geometry"][unit])
        return self._varactor_cache[key]

    # MIRROR
    def mirror_scales(self):
        return list(self.data["mirror"]["units"])

    def mirror_filters(self):
        return ["none", *self.data["mirror"]["filters"]]

    def _numbers(self, values, shape, name):
        """values as a float array of the shape, or one TableError naming the mirror table's entry."""
        try:
            array = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise TableError(f"{self.path}: mirror {name} is not a grid of numbers") from None
        if array.shape != shape:
            raise TableError(f"{self.path}: mirror {name} is {array.shape}, not {' x '.join(map(str, shape))}")
        if not np.isfinite(array).all():
            raise TableError(f"{self.path}: mirror {name} holds a value that is not finite")
        return array

    def _mirror_grid(self, grid, current, voltage, name="grid"):
        table = self.data["mirror"]
        currents = table["tail_current_a"]
        voltages = table["v_tail_v"]
        known = self._mirror_rows.get(id(grid))
        if known is None or known[0] is not grid:
            rows = self._numbers(grid, (len(currents), len(voltages)), name)
            known = self._mirror_rows[id(grid)] = (grid, [Line(voltages, row) for row in rows],
                                                  np.asarray(currents, dtype=float).tolist())
        _, rows, points = known
        _inside(voltages, voltage)
        _inside(currents, current)
        return float(_across(points, rows, current, voltage))

    def mirror(self, corner, scale, filter_name, current, voltage):
        """Output current, its noise at 100 kHz and 1 MHz, the saturation voltage of the tail mirror and the
        conductance and capacitance of its outputs at the table's admittance frequency (twice 4.17 GHz).

        current is the nominal tail current (8 IREF); voltage is the tail node. A voltage outside the table
        reads the nearest end, so that the operating point can iterate; the headroom constraint keeps the
        design's tail node inside the table (mirror_floor).
        """
        key = (corner, scale, filter_name, current, round(voltage, 6))
        if key not in self._mirror_cache:
            self._mirror_cache[key] = self._mirror(corner, scale, filter_name, current, voltage)
        return self._mirror_cache[key]

    def _mirror(self, corner, scale, filter_name, current, voltage):
        table = self.data["mirror"]
        try:
            dc = table["dc"][scale][corner]
            noise = table["noise"][scale][filter_name][corner]
        except KeyError:
            raise TableError(f"{self.path}: no mirror {scale} with filter {filter_name} at {corner}") from None
        voltages = table["v_tail_v"]
        clipped = min(max(voltage, voltages[0]), voltages[-1])

        def grid(entry, part, key, at=clipped):
            name = f"{part} table {scale}{'' if part == 'dc' else ' ' + filter_name} at {corner}, {key},"
            values = self._need(entry, key, scale, corner, part)
            return self._mirror_grid(values, current, at, name)

        try:
            gate = self._numbers(self._need(dc, "reference_gate_v", scale, corner),
                                 (len(table["tail_current_a"]),), f"dc table {scale} at {corner}, reference_gate_v,")
            return {
                "current": grid(dc, "dc", "output_current_a"),
                "current_saturated": grid(dc, "dc", "output_current_a", voltages[-1]),
                "noise_100khz": grid(noise, "noise", "noise_100khz_a_rthz"),
                "noise_1mhz": grid(noise, "noise", "noise_1mhz_a_rthz"),
                "vdsat": grid(dc, "dc", "vdsat_v"),
                # the filter's hold capacitors short the gate at 2 f0, so the admittance is the filter's own
                "g_out": grid(noise, "noise", "g_out_s"),
                "c_out": grid(noise, "noise", "c_out_f"),
                "reference_gate": _interpolate(table["tail_current_a"], gate, current),
            }
        except TableError as error:
            raise TableError(f"mirror {scale} at {corner}, {current * 1e3:.3g} mA, {voltage:.3f} V: {error}") from None

    def _need(self, entry, key, scale, corner, part="dc"):
        if not isinstance(entry, dict) or key not in entry:
            raise TableError(f"{self.path}: mirror {part} table {scale} at {corner} has no {key}; "
                             "run micqo characterise")
        return entry[key]

    def mirror_floor(self):
        """Lowest tail voltage of the mirror table, in V."""
        return self.data["mirror"]["v_tail_v"][0]

    def mirror_unit(self, scale):
        return self.data["mirror"]["units"][scale]

    def mirror_filter(self, name):
        return self.data["mirror"]["filters"].get(name)

    # PASSIVES
    def cmim(self, corner):
        """MIM capacitance per area and per perimeter at the corner, in F/um2 and F/um."""
        entry = self._corner("passives", corner)["cmim"]
        return entry["area_ff_um2"] * 1e-15, entry["perimeter_af_um"] * 1e-18

    def sheet(self, corner, kind):
        """Sheet resistance of rppd, rhigh or rsil at the corner's temperature, in Ohm/sq."""
        entry = self._corner("passives", corner).get(kind)
        if entry is None:
            raise TableError(f"{self.path}: no {kind} at {corner}")
        return entry["sheet_ohm_sq"]


class Varactor:
    def __init__(self, gate, control, capacitance, conductance, geometry):
        self.gate = np.asarray(gate, dtype=float)
        self.control = np.asarray(control, dtype=float)
        self.c = np.asarray(capacitance, dtype=float)
        self.g = np.asarray(conductance, dtype=float)
        if self.c.shape != (len(self.control), len(self.gate)) or self.g.shape != self.c.shape:
            raise TableError(f"varactor grid is {self.c.shape}, not {len(self.control)} x {len(self.gate)}")
        self.geometry = geometry
        self._at_control = {}  # VCTRL: the C and G rows there

    def least_q(self, rest, swing, frequency=4.17e9):
        """Least Q = omega C / G over the table's control range and a gate swing of rest +- swing."""
        gate = (self.gate >= rest - swing - 1e-9) & (self.gate <= rest + swing + 1e-9)
        omega = 2 * math.pi * frequency
        return float(np.min(omega * self.c[:, gate] / self.g[:, gate]))

    def _row(self, values, vctrl):
        if not self.control[0] - 1e-9 <= vctrl <= self.control[-1] + 1e-9:
            raise TableError(f"VCTRL {vctrl} V lies outside the varactor table")
        position = np.interp(vctrl, self.control, np.arange(len(self.control)))
        low = int(math.floor(position))
        high = min(low + 1, len(self.control) - 1)
        weight = position - low
        return values[low] * (1 - weight) + values[high] * weight

    def at(self, vctrl, gate_voltages):
        """C and G of one unit at VCTRL for an array of gate voltages.

        Beyond the table's gate range the end values hold, the channel being fully inverted or depleted there.
        That takes a single-ended swing over 0.6 V, which the Vce and saturation constraints keep the design from.
        """
        gate_voltages = np.asarray(gate_voltages, dtype=float)
        c_row, g_row = self._rows(vctrl)
        return np.interp(gate_voltages, self.gate, c_row), np.interp(gate_voltages, self.gate, g_row)

    def _rows(self, vctrl):
        rows = self._at_control.get(vctrl)
        if rows is None:
            rows = self._at_control[vctrl] = (self._row(self.c, vctrl), self._row(self.g, vctrl))
        return rows
