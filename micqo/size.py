import math
import tomllib
from copy import copy
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

import numpy as np

from micqo.coil import model
from micqo.coil.geometry import CoilGeometry
from micqo.equations import area as floor
from micqo.equations import coupling, mismatch, mode, noise
from micqo.equations.devices import Kit
from micqo.equations.limits import Constraint
from micqo.equations.lookup import Trapezoid
from micqo.equations.oscillator import (base_collector_forward, collector_emitter_peak, drive, envelope_time,
                                        loop_gain, split_threshold, switching_amplitude, tail_voltage,
                                        thermal_voltage)
from micqo.equations.tank import CoilResponse, Node, OutsideGrid, resonance
from micqo.kit import check_kit

ROOT = Path(__file__).resolve().parents[1]
SHEET = {"typ": "target", "fast": "target", "slow": "max"}  # coil metal spread per corner
VCTRL_ENDS = (0.0, 1.2)
OPERATING_MEMO = 4096  # operating points the evaluator keeps before it starts afresh
_THETA = np.linspace(0.0, 2 * math.pi, 145)
_SIN2 = np.sin(_THETA) ** 2
_COS2 = np.cos(_THETA) ** 2
_TRAPEZOID = Trapezoid(_THETA)


class SizingError(ValueError):
    pass


# SPECIFICATION
@dataclass(frozen=True)
class Row:
    name: str
    limit: float
    sense: str
    corners: tuple
    vctrl: tuple
    stretch: bool


def _rows(limits):
    rows = {}
    for entry in limits.get("spec", []):
        sense = "min" if "min" in entry else "max"
        at = entry.get("at", {}).get("vctrl", ())
        at = tuple(at) if isinstance(at, list) else (at,)
        rows[entry["name"]] = Row(entry["name"], float(entry[sense]), sense, tuple(entry.get("corners", ())), at,
                                  bool(entry.get("stretch", False)))
    return rows


LOCK_VCTRL = 0.6  # where the detuning runs fitted the lock range

NEEDED_ROWS = ("core_current", "tank_amplitude", "vce_peak", "tuning_range", "span_low", "span_high",
               "quadrature_error", "quadrature_error_mc", "phase_noise")


def _toml(path, what):
    if not path.is_file():
        raise SizingError(f"no {what} at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not TOML: {error}") from None
    check_kit(data.get("kit"))
    return data


# Figures of the schematic benches (micqo winner) that a second pass takes in place of the equations alone;
# with none given the sizer runs on the equations and the allowances.
MEASURED_DEFAULTS = {
    "lock_range_ratio": 1.0,  # lock range from the detuning fit over the coupling equation's
    "coupled_mismatch_factor": 1.0,  # I-to-Q mismatch that the tanks' coupling sets up, over f0 k
    "c_offset_ff": 0.0,  # capacitance on each tank node that the equations miss
    "core_current_ratio": 1.0,  # core current of the tune bench over the equations'
    "schematic_mismatch_mhz": 0.0,  # I-to-Q mismatch of the schematic without the coils' coupling, fitted
    "amplitude_ratio": 1.0,  # tank amplitude of the amplitude bench over the equations', before their accuracy
}


class Specification:
    def __init__(self, path: Path):
        path = Path(path)
        data = _toml(path, "specification")
        self.path = path
        self.data = data
        try:
            limits_path = (path.parent / data["limits"]) if not Path(data["limits"]).is_absolute() else Path(data["limits"])
            self.vdd = float(data["vdd"])
            self.frequency = float(data["circuit"]["frequency_ghz"]) * 1e9
            self.circuit = data["circuit"]
            self.margins = data["margins"]
            self.allowances = data["allowances"]
            self.search = data["search"]
            self.ranges = data["ranges"]
            self.measured = {**MEASURED_DEFAULTS, **data.get("measured", {})}
        except KeyError as error:
            raise SizingError(f"{path} lacks {error}") from None
        stripes = self.circuit.get("hbt_instance_stripes")
        if isinstance(stripes, bool) or not isinstance(stripes, int) or stripes < 1:
            raise SizingError(f"{path}: circuit.hbt_instance_stripes must be a whole count of at least 1, "
                              f"not {stripes!r}")
        uneven = [nx for nx in self.ranges.get("nx", []) if nx % stripes]
        if uneven:
            raise SizingError(f"{path}: nx {', '.join(map(str, uneven))} do not split into instances of {stripes} "
                              f"stripes (circuit.hbt_instance_stripes)")
        limits = _toml(limits_path, "limits file")
        self.limits_path = limits_path
        self.rows = _rows(limits)
        missing = [name for name in NEEDED_ROWS if name not in self.rows]
        if missing:
            raise SizingError(f"{limits_path} lacks the rows {', '.join(missing)}")
        self.corners = {entry["name"]: entry for entry in limits.get("corner", [])}
        if set(self.corners) != set(SHEET):
            raise SizingError(f"{limits_path}: corners {sorted(self.corners)}, the sizer maps {sorted(SHEET)}")
        tables = data.get("tables", "models/kit_tables.json")
        self.tables_path = path.parent / tables if not Path(tables).is_absolute() else Path(tables)


# DESIGN POINT
@dataclass(frozen=True)
class Point:
    tank_w: float  # um
    tank_d: float  # um
    couple_w: float
    couple_d: float
    nx: int  # stripes of each core HBT
    c1: float  # F, collector to opposite base
    c2: float  # F, base to ground
    vref: float  # V, base reference at typ
    varactor_unit: str
    mirror_scale: str
    mirror_filter: str
    gap: float  # um, between coil cells
    varactor_instances: int = 4  # per tank node; solved
    varactor_multiplier: int = 2  # m of each instance; solved
    tail: float = 0.0  # A, nominal, 8 IREF; solved
    c_e: float = 1e-12  # F, across R_E; solved
    r_e: float = 0.0  # Ohm at typ; solved
    r_b: float = 0.0  # Ohm at typ; solved
    c_fixed: float = 0.0  # F, differential MIM across each tank at typ; solved
    hbt_instances: int = 0  # drawn instances of each core HBT; 0: from the specification's instance stripes

    @cached_property
    def tank(self):
        return CoilGeometry(self.tank_w, 2.1, self.tank_d, 2)

    @cached_property
    def couple(self):
        return CoilGeometry(self.couple_w, 2.1, self.couple_d, 2)

    @property
    def varactor_units(self):
        return self.varactor_instances * self.varactor_multiplier


def point_of(record):
    """The design point of a design file's record."""
    try:
        p = record["qvco"]["parameters"]
        tank, couple = record["cells"]["tank_coil"], record["cells"]["couple_coil"]
        return Point(tank_w=tank["w"], tank_d=tank["d"], couple_w=couple["w"], couple_d=couple["d"], nx=p["hbt_nx"],
                     c1=p["c1_ff"] * 1e-15, c2=p["c2_ff"] * 1e-15, vref=p["vref_v"], varactor_unit=p["varactor_unit"],
                     mirror_scale=p["mirror_scale"], mirror_filter=p["mirror_filter"], gap=p["coil_gap_um"],
                     varactor_instances=p["varactor_instances"], varactor_multiplier=p["varactor_m"],
                     tail=p["tail_ma"] * 1e-3, c_e=p["c_e_pf"] * 1e-12, r_e=p["r_e_ohm"], r_b=p["r_b_ohm"],
                     c_fixed=p["c_fixed_ff"] * 1e-15, hbt_instances=p["hbt_instances"])
    except (KeyError, TypeError) as error:
        raise SizingError(f"the design record lacks {error}") from None


@dataclass
class Operating:
    """One core at one corner and control voltage, in oscillation."""

    corner: str
    vctrl: float
    frequency: float = 0.0
    amplitude: float = 0.0  # V, differential peak, the smaller tank
    r_diff: float = 0.0
    q: float = 0.0
    capacitance: float = 0.0  # F, differential besides the coil
    n: float = 0.0
    tail: float = 0.0  # A, actual
    v_tail: float = 0.0
    v_base: float = 0.0
    vbe_half: float = 0.0
    x: float = 0.0
    device: dict = None
    resistance: float = 0.0  # re + rb / beta
    mirror: dict = None
    vt: float = 0.0
    c_var: float = 0.0  # F, one node's varactors, fundamental


class Evaluator:
    def __init__(self, spec: Specification, kit: Kit):
        self.spec = spec
        self.kit = kit
        self._coils = {}
        self._couple = {}
        self._scales = {}
        self._operating = {}
        self._pushing = {}
        self.circuit = spec.circuit
        self.margins = spec.margins
        self.allowances = spec.allowances
        self.ratio = int(spec.circuit["mirror_ratio"])

    # CORNER VALUES
    def temp(self, corner):
        return float(self.spec.corners[corner]["temp"])

    def scale_r(self, corner, kind):
        key = (corner, kind)
        if key not in self._scales:
            self._scales[key] = self.kit.sheet(corner, kind) / self.kit.sheet("typ", kind)
        return self._scales[key]

    def scale_c(self, corner):
        key = (corner, "cmim")
        if key not in self._scales:
            self._scales[key] = self.kit.cmim(corner)[0] / self.kit.cmim("typ")[0]
        return self._scales[key]

    def coil(self, geometry, corner, scale=1.0):
        key = (geometry, corner, scale)
        if key not in self._coils:
            self._coils[key] = CoilResponse(geometry, self.temp(corner), SHEET[corner], scale)
        return self._coils[key]

    def couple_response(self, geometry, corner, frequency):
        key = (geometry, corner, round(frequency, -6))
        if key not in self._couple:
            figures = model.differential(geometry, frequency, self.temp(corner), True, SHEET[corner])
            self._couple[key] = (float(figures["l"]), float(figures["q"]))
        return self._couple[key]

    def coupling_paths(self, point, op, corner, frequency):
        """In-phase and anti-phase impedance at the coupling coil's ends at frequency, with the tail mirror's
        outputs and the tail wiring allowance on its centre tap, in Ohm."""
        omega = 2 * math.pi * frequency
        wiring = self.spec.allowances["tail_wiring_ff"] * 1e-15 * self.scale_c(corner)
        centre = op.mirror["g_out"] + 1j * omega * (op.mirror["c_out"] + wiring)
        return model.end_impedances(point.couple, frequency, centre, self.temp(corner), True, SHEET[corner])

    def amplitude_accuracy(self):
        """The equations' stated accuracy, or the smaller one left once the benches measured each corner."""
        measured = isinstance(self.spec.measured["amplitude_ratio"], dict)
        return self.margins["amplitude_accuracy_measured" if measured else "amplitude_accuracy"]

    def amplitude_ratio(self, corner):
        """The amplitude bench over the equations at the corner: one figure, or one for each corner."""
        ratio = self.spec.measured["amplitude_ratio"]
        if isinstance(ratio, dict):
            if corner not in ratio:
                raise SizingError(f"measured.amplitude_ratio holds no figure at {corner}")
            ratio = ratio[corner]
        return float(ratio)

    def coupled_lock_range(self, point, op, corner):
        """Lock range of the pair from the anti-phase voltage at the emitters, in Hz, as the detuning runs at
        VCTRL 0.6 V found it."""
        _, z_anti, load = self.emitter_paths(point, op, corner)
        a = self.allowances
        return coupling.lock_range(op.frequency, op.q, abs(mode.parallel(z_anti, load)),
                                   point.r_e * self.scale_r(corner, "rppd"), a["lock_floor"], a["lock_slope"],
                                   a["lock_r_e_ohm"], a["lock_r_e_power"]) * self.spec.measured["lock_range_ratio"]

    def am_fm(self, point, op, corner):
        """The varactors' AM-to-FM gain over the lock range: pushing times tail current over f_L."""
        return self.pushing(point, op, corner) * op.tail / self.coupled_lock_range(point, op, corner)

    def lock_range(self, point, op, corner):
        """Lock range of the pair at an operating point, in Hz: the coupled one, times the AM-to-FM factor
        against VCTRL 0.6 V, where the detuning runs fitted it."""
        base = self.coupled_lock_range(point, op, corner)
        reference = self.operate(point, corner, LOCK_VCTRL)
        if reference.amplitude <= 0 or op.amplitude <= 0:
            return base
        factor = mismatch.pushing_factor(self.am_fm(point, op, corner), self.am_fm(point, reference, corner),
                                         self.allowances["lock_am_fm"])
        return base * factor

    def mode_boundary(self, corner):
        """Transfer angle under which the start maps found the in-phase state held, at the corner, degrees."""
        boundary = self.allowances.get("mode_boundary_deg")
        if not isinstance(boundary, dict) or corner not in boundary:
            raise SizingError(f"allowances.mode_boundary_deg holds no boundary at {corner}")
        return float(boundary[corner])

    def emitter_paths(self, point, op, corner):
        """In-phase impedance from one emitter node at twice the in-phase state's frequency, anti-phase at
        twice the quadrature frequency, and the pair's emitter load, in Ohm."""
        r_e = point.r_e * self.scale_r(corner, "rppd")
        c_e = point.c_e * self.scale_c(corner)
        second = 2 * op.frequency
        in_phase = second * (1 + self.allowances["in_phase_shift"])
        ends_in, _ = self.coupling_paths(point, op, corner, in_phase)
        _, ends_anti = self.coupling_paths(point, op, corner, second)
        z_in = mode.emitter_impedances(ends_in, 0j, r_e, c_e, in_phase)[0]
        z_anti = mode.emitter_impedances(0j, ends_anti, r_e, c_e, second)[1]
        return z_in, z_anti, mode.emitter_load(op.vt, op.tail / 2, op.resistance)

    def bias_share(self, point):
        """Width of the bias sink as a share of one output unit of the tail mirror: whole fingers of it."""
        fingers = self.circuit["bias_fingers"]
        return fingers / self.kit.mirror_unit(point.mirror_scale)["ng"]

    def bias_current(self, point, corner, v_drain=None):
        """Current of the bias sink at its drain, the base reference (default: that of the corner), in A.

        The sink's drain sits near 1.05 V, far above the tail node, and the kit's short nmos draws about half
        as much again there as at the tail's 0.25 V, so the table is read at the drain itself.
        """
        if v_drain is None:
            v_drain = self.reference(point, corner, 0.0)[0]
        current = self.kit.mirror(corner, point.mirror_scale, "none", point.tail, v_drain)["current"]
        return current / self.ratio * self.bias_share(point)

    def reference(self, point, corner, base_current):
        """Base reference at the corner and the rhigh from VDD that sets it at typ (Ohm).

        The bias sink draws a scaled copy of IREF through rhigh from VDD, so the reference sits a fixed drop
        under the supply and moves only with that drop across the corners. The sink's current follows its
        drain, the reference itself, so we settle the two in a few passes.
        """
        drop_typ = self.spec.vdd - point.vref
        resistance = drop_typ / self.bias_current(point, "typ", point.vref)
        v_ref = point.vref
        for _ in range(4):
            current = self.bias_current(point, corner, v_ref) + base_current
            v_ref = self.spec.vdd - current * resistance * self.scale_r(corner, "rhigh")
        return v_ref, resistance

    # TANK NODE
    def node(self, point, corner, vctrl, swing, device, frequency):
        """Capacitance and conductance of one tank node, and the divider ratio with the HBT's own load."""
        c_scale = self.scale_c(corner)
        c1 = point.c1 * c_scale
        c2 = point.c2 * c_scale
        n = c1 / (c1 + c2)
        for _ in range(3):
            base = c2 + device["cbe"] + device["cbc"] * (1 + n) / n
            n = c1 / (c1 + base)

        varactor = self.kit.varactor(corner, point.varactor_unit)
        gate = self.spec.vdd + swing * np.cos(_THETA)
        c_unit, g_unit = varactor.at(vctrl, gate)
        units = point.varactor_units
        c_var = units * float(_TRAPEZOID(c_unit * _SIN2) / math.pi)
        g_var = units * float(_TRAPEZOID(g_unit * _COS2) / math.pi)

        wiring = (self.allowances["wiring_ff"] + self.circuit["load_ff"] + self.spec.measured["c_offset_ff"]) * 1e-15
        capacitance = c_var + c1 * (1 - n) + device["cbc"] * (1 + n) + device["ccs"] + wiring
        omega = 2 * math.pi * frequency
        r_b = point.r_b * self.scale_r(corner, "rppd")
        re, rb = self.kit.npn_resistance(corner, point.nx)
        conductance = g_var + n ** 2 / r_b + (omega * device["cbe"] * n) ** 2 * rb
        return Node(capacitance, conductance), n, c_var

    # OPERATING POINT
    def operate(self, point, corner, vctrl, coil=None, small_signal=False):
        """One core in oscillation, or at rest with small_signal, as a copy whose fields the caller may set.

        The solve asks for many points more than once, so each is kept; the evaluator takes its specification
        and kit to stay as they were built.
        """
        key = (point, corner, vctrl, coil, small_signal)
        known = self._operating.get(key)
        if known is None:
            if len(self._operating) >= OPERATING_MEMO:
                self._operating.clear()
            known = self._operating[key] = self._operate(point, corner, vctrl, coil, small_signal)
        return copy(known)

    def _operate(self, point, corner, vctrl, coil, small_signal):
        vt = thermal_voltage(self.temp(corner))
        coil = coil or self.coil(point.tank, corner)
        fixed = point.c_fixed * self.scale_c(corner)
        r_e = point.r_e * self.scale_r(corner, "rppd")
        r_b = point.r_b * self.scale_r(corner, "rppd")
        re, rb = self.kit.npn_resistance(corner, point.nx)

        amplitude = 0.0 if small_signal else 0.4
        tail = point.tail * 0.95
        frequency = self.spec.frequency
        for _ in range(8):
            core = tail / 2
            device = self.kit.npn(corner, point.nx, core / 2)
            beta = device["beta"]
            base_current = 2 * core / beta  # both cores, both transistors
            v_ref, _ = self.reference(point, corner, base_current)
            v_base = v_ref - core / 2 / beta * r_b
            node, n, c_var = self.node(point, corner, vctrl, amplitude / 2, device, frequency)
            tank = resonance(coil, node, fixed)
            frequency = tank.frequency
            resistance = re + rb / beta
            previous = amplitude
            if not small_signal:
                amplitude = switching_amplitude(tank.r_diff, core, n, vt, resistance)
            x = drive(amplitude, n, vt, core, resistance)
            v_tail = tail_voltage(v_base, device["vbe"], vt, x, core, r_e + self._couple_dc(point))
            mirror = self.kit.mirror(corner, point.mirror_scale, point.mirror_filter, point.tail, v_tail)
            previous_tail = tail
            tail = mirror["current"]  # the bases draw from VDD through the reference's rhigh, not from IREF
            if abs(amplitude - previous) < 1e-4 and abs(tail - previous_tail) < 1e-8:
                break
        return Operating(corner, vctrl, frequency, amplitude, tank.r_diff, tank.q, tank.capacitance, n, tail,
                         v_tail, v_base, device["vbe"], x, device, resistance, mirror, vt, c_var)

    def _couple_dc(self, point):
        return model.elements(point.couple).a.r_dc  # one half, LA to LC

    # SOLVED PARTS
    def solve(self, point):
        """R_B from the squegging limit, R_E from the split and the fixed MIM that centres the span."""
        margins = self.margins
        ranges = self.spec.ranges
        point = replace(point, r_b=ranges["r_b_ohm"][1], r_e=ranges["r_e_ohm"][0],
                        tail=point.tail or sum(ranges["tail_ma"]) / 2 * 1e-3)
        point = self.centre(point)
        point = self.centre(self.spend(point)) if point else None
        if point is None:
            return None
        point = self.varactor(point)
        if point is None:
            return None

        # R_B: the largest that keeps the bias network inside the envelope time at every corner. R_B loads the
        # tank, so Q and the limit move with it. Three passes settle it, and we stay 3 % under the limit so that
        # the Q lost to the R_E solve still keeps it.
        for _ in range(3):
            limits = []
            for corner in self.spec.corners:
                op = self.operate(point, corner, VCTRL_ENDS[0])
                base_c = (point.c1 + point.c2) * self.scale_c(corner) + op.device["cbe"]
                limits.append(margins["squegging"] * envelope_time(op.q, op.frequency)
                              / (base_c * self.scale_r(corner, "rppd")))
            r_b = min(min(limits) * 0.97, ranges["r_b_ohm"][1])
            point = replace(point, r_b=max(math.floor(r_b / 10) * 10, ranges["r_b_ohm"][0]))

        # R_E: the least drop that holds the split at every corner and end, with margin. The tail current and
        # the centring move a little with R_E, so we settle it in three passes.
        for _ in range(3):
            need = ranges["r_e_ohm"][0]
            for corner in self.spec.corners:
                for vctrl in VCTRL_ENDS:
                    op = self.operate(point, corner, vctrl)
                    threshold = self.split_threshold(op)
                    need = max(need, threshold * (1 + margins["split"]) / (op.tail / 2 * self.scale_r(corner, "rppd")))
            if need > ranges["r_e_ohm"][1]:
                return None
            r_e = max(point.r_e, math.ceil(need * 2) / 2)
            if r_e == point.r_e:
                break
            point = self.centre(replace(point, r_e=r_e))
            if point is None:
                return None
        point = self.spend(point)
        point = self.centre(point) if point else None
        if point is None:
            return None

        # C_E: the largest that leaves R_E in charge of the split at the envelope bandwidth
        limits = []
        for corner in self.spec.corners:
            for vctrl in VCTRL_ENDS:
                op = self.operate(point, corner, vctrl)
                envelope = op.frequency / (2 * op.q)
                r_e = point.r_e * self.scale_r(corner, "rppd")
                limits.append(1 / (2 * math.pi * envelope * r_e * margins["split_bandwidth"] * self.scale_c(corner)))
        c_e = min(min(limits) * 0.97, ranges["c_e_pf"][1] * 1e-12)
        return replace(point, c_e=math.floor(c_e * 1e14) / 1e14)

    def tunes(self, point):
        """Centred point and whether it tunes the row's range with margin at every corner and holds the span."""
        point = self.centre(point)
        if point is None:
            return None, False
        need = self.spec.rows["tuning_range"].limit * 1e6 * (1 + self.margins["tuning"])
        for corner in self.spec.corners:
            ends = [self.operate(point, corner, vctrl).frequency for vctrl in VCTRL_ENDS]
            if abs(ends[1] - ends[0]) < need:
                return point, False
        margin = self.margins["inductance"]
        target = self.spec.frequency
        low = min(self.operate(point, "typ", v, coil=self.coil(point.tank, "typ", 1 + margin)).frequency
                  for v in VCTRL_ENDS)
        high = max(self.operate(point, "typ", v, coil=self.coil(point.tank, "typ", 1 - margin)).frequency
                   for v in VCTRL_ENDS)
        return point, low <= target <= high

    def varactor(self, point):
        """Fewest varactor units per tank node that tune, split into as many instances as the range allows."""
        most = self.spec.ranges["varactor_instances"][1] * self.spec.ranges["varactor_multiplier"][1]

        def split(units):
            instances = min(units, self.spec.ranges["varactor_instances"][1])
            multiplier = -(-units // instances)
            return replace(point, varactor_instances=instances, varactor_multiplier=multiplier)

        low, high = 1, None
        units = point.varactor_units
        while high is None:
            trial, ok = self.tunes(split(units))
            if ok:
                high, best = units, trial
            elif units >= most:
                return None
            else:
                low, units = units, min(2 * units, most)
        while high - low > 1:
            middle = (low + high) // 2
            trial, ok = self.tunes(split(middle))
            if ok:
                high, best = middle, trial
            else:
                low = middle
        return best

    def supply(self, point, corner="typ"):
        """Current from the supply at a corner, tail in oscillation plus IREF and the bias sink, in A."""
        tail = max(self.operate(point, corner, vctrl).tail for vctrl in VCTRL_ENDS)
        return (tail + point.tail / self.ratio + self.bias_current(point, corner)) * self.spec.measured["core_current_ratio"]

    def spend(self, point):
        """Nominal tail current that draws the core current limit at typ, less its margin."""
        limit = self.spec.rows["core_current"].limit * 1e-3 * (1 - self.margins["core_current"])
        low, high = (value * 1e-3 for value in self.spec.ranges["tail_ma"])
        tail = point.tail or (low + high) / 2
        for _ in range(6):
            drawn = self.supply(replace(point, tail=tail))
            step = tail * (limit / drawn - 1)
            tail = min(max(tail + step, low), high)
            if abs(step) < 2e-6:
                break
        tail = math.floor(tail * 1e5) / 1e5  # 10 uA grid, under the limit
        while tail > low and self.supply(replace(point, tail=tail)) > limit:
            tail -= 1e-5
        if self.swings(replace(point, tail=round(tail, 5))):
            return replace(point, tail=round(tail, 5))

        # The swing outgrows the HBTs or the varactors first: the largest tail within 50 uA that keeps both.
        least, most = low, tail
        if not self.swings(replace(point, tail=least)):
            return replace(point, tail=round(least, 5))
        while most - least > 5.5e-5:
            middle = math.floor((least + most) / 2 * 1e5) / 1e5
            if self.swings(replace(point, tail=middle)):
                least = middle
            else:
                most = middle
        return replace(point, tail=round(least, 5))

    def settled_amplitude(self, op, k_tanks):
        """Larger tank's settled amplitude with the amplitude bench's correction and the equations' accuracy."""
        return op.amplitude * (1 + k_tanks * op.q) * self.amplitude_ratio(op.corner) \
            * (1 + self.amplitude_accuracy())

    def swings(self, point):
        """Whether the settled swing keeps the conducting HBT out of saturation and the varactor gates under
        their limit at every corner and VCTRL end."""
        # The fixed MIM is not centred again for each trial current: the swing hardly moves with f0.
        centre = point
        k_tanks = self.tank_coupling(centre)
        for corner in self.spec.corners:
            for vctrl in VCTRL_ENDS:
                op = self.operate(centre, corner, vctrl)
                settled = self.settled_amplitude(op, k_tanks)
                if self.trough(centre, op, corner, settled) < self.kit.knee(corner, op.tail / 2 / centre.nx) \
                        + self.margins["saturation"]:
                    return False
                if self.varactor_gate(settled) > self.circuit["varactor_gate_max_v"] - self.margins["varactor_gate"]:
                    return False
        return True

    def varactor_gate(self, settled):
        """Largest varactor gate voltage against its source, drain and bulk: a tank node's crest with the
        start-up overshoot, over VCTRL 0 V or the grounded bulk."""
        return self.spec.vdd + settled * (1 + self.margins["overshoot"]) / 2

    def tank_coupling(self, point):
        return floor.dipole_coupling(point.tank, self.coil(point.tank, "typ").inductance(self.spec.frequency),
                                     floor.tank_spacing(point.tank, point.couple, point.gap)) \
            * self.allowances["coupling_factor"]

    def trough(self, point, op, corner, amplitude):
        """Vce of the conducting transistor at its collector trough, where the whole core current flows in it."""
        on = self.kit.npn(corner, point.nx, op.tail / 2)["vbe"]
        return on - base_collector_forward(self.spec.vdd, amplitude, op.v_base, op.n)

    def split_threshold(self, op):
        """Least R_E drop that holds the split, at the drive of the simulated amplitude.

        The threshold grows with the drive x, and the benches' amplitude stands over the equations' by the
        measured ratio, so the split is held at that amplitude: at the equations' own, pass 3 met the split
        at the fast corner with nothing to spare and its cores traded amplitude there (doc/sizing.md).
        """
        core = op.tail / 2
        up = switching_amplitude(op.r_diff, core * 1.02, op.n, op.vt, op.resistance)
        slope = math.log(up / op.amplitude) / math.log(1.02) if op.amplitude > 0 else 1.0
        x = drive(op.amplitude * self.amplitude_ratio(op.corner), op.n, op.vt, core, op.resistance)
        return split_threshold(op.vt, x, slope)

    def centre(self, point):
        """Set the differential MIM that centres the typical span on the target frequency; None if none fits."""
        target = self.spec.frequency
        omega = 2 * math.pi * target
        fixed = point.c_fixed or 0.5 / (omega ** 2 * self.coil(point.tank, "typ").inductance(target))
        for _ in range(12):
            trial = replace(point, c_fixed=fixed)
            try:
                ops = [self.operate(trial, "typ", vctrl) for vctrl in VCTRL_ENDS]
            except OutsideGrid as error:
                if error.above:
                    fixed *= 1.6
                elif fixed > 1e-16:
                    fixed *= 0.5
                else:
                    return None  # too much capacitance with no fixed MIM at all
                continue
            centre = math.sqrt(ops[0].frequency * ops[1].frequency)
            inductance = self.coil(point.tank, "typ").inductance(centre)
            total = 1 / ((2 * math.pi * centre) ** 2 * inductance)
            step = total * ((centre / target) ** 2 - 1)
            fixed = fixed + step
            if fixed < 0:
                return None
            if abs(step) < 0.2e-15:
                break
        return replace(point, c_fixed=round(fixed * 1e16) / 1e16)

    # CONSTRAINTS
    def evaluate(self, point):
        spec = self.spec
        rows = spec.rows
        margins = self.margins
        allowances = self.allowances
        constraints = []
        figures = {}
        accuracy = self.amplitude_accuracy()
        k_tanks = self.tank_coupling(point)

        for corner in spec.corners:
            temp = self.temp(corner)
            vt = thermal_voltage(temp)
            figures[corner] = {}
            ends = {}
            for vctrl in sorted(set(VCTRL_ENDS) | set(rows["phase_noise"].vctrl)):
                op = self.operate(point, corner, vctrl)
                # the amplitude bench's figure where a pass has measured it
                op.amplitude_small = op.amplitude * (1 - k_tanks * op.q) * self.amplitude_ratio(corner)
                ends[vctrl] = op

            # start-up at the rest point
            for vctrl in VCTRL_ENDS:
                rest = self.operate(point, corner, vctrl, small_signal=True)
                # The table's gm is Re(y21) at 1 GHz, so the emitter and base resistances are already in it.
                gain = loop_gain(rest.device["gm"], rest.n, rest.r_diff / 2)
                constraints.append(Constraint("startup_gain", gain, margins["startup_gain"], "min", corner, vctrl))
                figures[corner].setdefault("startup_gain", {})[vctrl] = gain
                growth = (gain - 1) * math.pi * rest.frequency / rest.q if gain > 1 else 0.0
                op = ends[vctrl]
                figures[corner].setdefault("startup_ns", {})[vctrl] = (
                    math.log(0.9 * max(op.amplitude, 1e-3) / 1e-3) / growth * 1e9 if growth > 0 else math.inf)

            for vctrl in VCTRL_ENDS:
                op = ends[vctrl]
                low = op.amplitude_small * (1 - accuracy)
                settled = self.settled_amplitude(op, k_tanks)
                high = settled * (1 + margins["overshoot"])
                x_high = drive(high, op.n, vt, op.tail / 2, op.resistance)
                constraints += [
                    Constraint("tank_amplitude", low, rows["tank_amplitude"].limit, "min", corner, vctrl, "V"),
                    Constraint("vce_peak", collector_emitter_peak(spec.vdd, high, op.v_base, op.vbe_half, vt, x_high),
                               rows["vce_peak"].limit - margins["vce"], "max", corner, vctrl, "V"),
                    Constraint("varactor_gate", self.varactor_gate(settled),
                               self.circuit["varactor_gate_max_v"] - margins["varactor_gate"], "max", corner, vctrl,
                               "V"),
                    Constraint("saturation", self.trough(point, op, corner, settled),
                               self.kit.knee(corner, op.tail / 2 / point.nx) + margins["saturation"], "min", corner,
                               vctrl, "V"),
                    Constraint("headroom", op.v_tail - op.mirror["vdsat"],
                               max(margins["tail_headroom"], self.kit.mirror_floor() - op.mirror["vdsat"]), "min",
                               corner, vctrl, "V"),
                    Constraint("peak_current", op.tail / 2 / point.nx,
                               margins["high_injection"] * op.device["ft_peak"] / point.nx, "max", corner, vctrl, "A"),
                ]
                threshold = self.split_threshold(op)
                drop = op.tail / 2 * point.r_e * self.scale_r(corner, "rppd")
                constraints.append(Constraint("split", drop, threshold * (1 + margins["split"]), "min", corner, vctrl, "V"))
                figures[corner].setdefault("amplitude_v", {})[vctrl] = op.amplitude_small
                figures[corner].setdefault("vce_peak_v", {})[vctrl] = collector_emitter_peak(
                    spec.vdd, high, op.v_base, op.vbe_half, vt, x_high)
                figures[corner].setdefault("frequency_ghz", {})[vctrl] = op.frequency / 1e9
                figures[corner].setdefault("v_tail_v", {})[vctrl] = op.v_tail
                figures[corner].setdefault("tail_ma", {})[vctrl] = op.tail * 1e3
                figures[corner].setdefault("q", {})[vctrl] = op.q
                figures[corner].setdefault("split_threshold_mv", {})[vctrl] = threshold * 1e3
                figures[corner].setdefault("split_drop_mv", {})[vctrl] = drop * 1e3

            # squegging: bias network well inside the envelope time
            op = ends[VCTRL_ENDS[0]]
            base_c = (point.c1 + point.c2) * self.scale_c(corner) + op.device["cbe"]
            tau = point.r_b * self.scale_r(corner, "rppd") * base_c
            constraints.append(Constraint("squegging", tau, margins["squegging"] * envelope_time(op.q, op.frequency),
                                          "max", corner, unit="s"))

            # tuning
            f_low = min(ends[v].frequency for v in VCTRL_ENDS)
            f_high = max(ends[v].frequency for v in VCTRL_ENDS)
            tuning = (f_high - f_low) / 1e6
            constraints.append(Constraint("tuning_range", tuning, rows["tuning_range"].limit * (1 + margins["tuning"]),
                                          "min", corner, unit="MHz"))
            figures[corner]["f_low_ghz"] = f_low / 1e9
            figures[corner]["f_high_ghz"] = f_high / 1e9
            figures[corner]["tuning_mhz"] = tuning
            if corner == "typ":
                margin = self.margins["inductance"]
                low_ops = [self.operate(point, corner, v, coil=self.coil(point.tank, corner, 1 + margin)).frequency
                           for v in VCTRL_ENDS]
                high_ops = [self.operate(point, corner, v, coil=self.coil(point.tank, corner, 1 - margin)).frequency
                            for v in VCTRL_ENDS]
                constraints += [
                    Constraint("span_low", min(low_ops) / 1e9, rows["span_low"].limit, "max", corner, unit="GHz"),
                    Constraint("span_high", max(high_ops) / 1e9, rows["span_high"].limit, "min", corner, unit="GHz"),
                ]
                others = point.tail / self.ratio + self.bias_current(point, corner)
                supply = (max(ends[v].tail for v in VCTRL_ENDS) + others) * spec.measured["core_current_ratio"]
                constraints.append(Constraint("core_current", supply * 1e3,
                                              rows["core_current"].limit * (1 - margins["core_current"]), "max",
                                              corner, unit="mA"))
                figures[corner]["core_current_ma"] = supply * 1e3
            elif self.spec.search.get("cover_all_corners", False):
                constraints += [
                    Constraint("span_low_all_corners", f_low / 1e9, rows["span_low"].limit, "max", corner, unit="GHz"),
                    Constraint("span_high_all_corners", f_high / 1e9, rows["span_high"].limit, "min", corner,
                               unit="GHz"),
                ]

            # coupling coil: inductive anti-phase path at 2 f0, bypass of R_E and no short of the split
            for vctrl in VCTRL_ENDS:
                op = ends[vctrl]
                second = 2 * op.frequency
                omega = 2 * math.pi * second
                c_e = point.c_e * self.scale_c(corner)
                l_couple, q_couple = self.couple_response(point.couple, corner, second)
                reactance = omega * l_couple - 2 / (omega * c_e)
                constraints.append(Constraint("coupling_mode", reactance / (omega * l_couple),
                                              margins["coupling_reactance"], "min", corner, vctrl))
                # in-phase state left: the transfer angle over the start maps' boundary (doc/sizing.md)
                angle = mode.mode_angle(*self.emitter_paths(point, op, corner))
                above = angle - self.mode_boundary(corner)
                constraints.append(Constraint("in_phase_mode", above, margins["in_phase_mode_deg"], "min", corner,
                                              vctrl, "deg"))
                figures[corner].setdefault("mode_angle_deg", {})[vctrl] = angle
                r_e = point.r_e * self.scale_r(corner, "rppd")
                constraints.append(Constraint("emitter_bypass", 1 / (omega * c_e), r_e * margins["bypass"], "max",
                                              corner, vctrl, "Ohm"))
                envelope = op.frequency / (2 * op.q)
                constraints.append(Constraint("split_bandwidth", 1 / (2 * math.pi * envelope * c_e),
                                              r_e * margins["split_bandwidth"], "min", corner, vctrl, "Ohm"))

            # quadrature and phase noise at every control voltage of the rows
            nominal = {}
            for vctrl, op in ends.items():
                lock = self.lock_range(point, op, corner)
                c_tank = 1 / ((2 * math.pi * op.frequency) ** 2 * self.coil(point.tank, corner).inductance(op.frequency))
                asymmetry = coupling.tank_mismatch(op.frequency, c_tank, allowances["asymmetry_ff"] * 1e-15)
                # the tanks' own coupling pulls them apart in quadrature, f0 k in all (the schematic benches)
                offset = asymmetry + coupling.coupled_mismatch(op.frequency, k_tanks) \
                    * spec.measured["coupled_mismatch_factor"] + spec.measured["schematic_mismatch_mhz"] * 1e6
                error = coupling.phase_error(offset, lock)
                nominal[vctrl] = (error, lock)
                figures[corner].setdefault("lock_range_mhz", {})[vctrl] = lock / 1e6
                figures[corner].setdefault("quadrature_deg", {})[vctrl] = error
                if corner == "typ" and vctrl in rows["quadrature_error"].vctrl:
                    constraints.append(Constraint("quadrature_error", error, rows["quadrature_error"].limit, "max",
                                                  corner, vctrl, "deg"))

                pn = self.phase_noise(point, op, corner)
                figures[corner].setdefault("phase_noise_dbc", {})[vctrl] = pn["total"]
                power = spec.vdd * (op.tail + point.tail / self.ratio + self.bias_current(point, corner)) * 1e3
                figures[corner].setdefault("fom_dbc", {})[vctrl] = noise.figure_of_merit(
                    pn["total"], op.frequency, 1e6, power)
                figures[corner].setdefault("pushing_mhz_ma", {})[vctrl] = pn["pushing"] * 1e-9
                figures[corner].setdefault("tail_noise_pa", {})[vctrl] = pn["noise"] * 1e12
                if vctrl in rows["phase_noise"].vctrl:
                    constraints.append(Constraint("phase_noise", pn["total"], rows["phase_noise"].limit - margins["phase_noise_db"],
                                                  "max", corner, vctrl, "dBc/Hz"))

            # Monte Carlo: the worst of 40 samples at every control voltage, held where it is largest
            if corner == "typ":  # the row's corner
                worst = {}
                for vctrl, op in ends.items():
                    error, lock = nominal[vctrl]
                    parts = self.monte_carlo(point, ends, vctrl, corner, lock)
                    worst[vctrl] = mismatch.worst_of_40(error, parts["sigma_deg"])
                    figures[corner].setdefault("quadrature_mc_deg", {})[vctrl] = worst[vctrl]
                    figures[corner].setdefault("quadrature_mc_sigma_deg", {})[vctrl] = parts["sigma_deg"]
                vctrl, value = mismatch.worst_point(worst)
                constraints.append(Constraint("quadrature_error_mc", value, rows["quadrature_error_mc"].limit
                                              - margins["monte_carlo_deg"], "max", corner, vctrl, "deg"))
        return constraints, figures

    def hbt_instances(self, point):
        """Drawn instances of each core HBT: the design's, else its stripes in instances of
        circuit.hbt_instance_stripes."""
        return point.hbt_instances or point.nx // int(self.circuit["hbt_instance_stripes"])

    def tuning_slope(self, ends, vctrl):
        """df/dVCTRL at a control voltage from its neighbours among the evaluated points, in Hz/V."""
        voltages = sorted(ends)
        index = voltages.index(vctrl)
        low = voltages[max(index - 1, 0)]
        high = voltages[min(index + 1, len(voltages) - 1)]
        if high == low:
            raise SizingError("the tuning slope needs two control voltages")
        return (ends[high].frequency - ends[low].frequency) / (high - low)

    def monte_carlo(self, point, ends, vctrl, corner, lock):
        """Sigma of the quadrature error under mismatch (degrees) and its parts (Hz of one core's frequency)."""
        op = ends[vctrl]
        a = self.allowances
        # fall of f per farad added to both tank nodes: f / (2 C_node), C_node twice the differential C
        shift = op.frequency / (4 * (op.capacitance + self._coil_capacitance(point, op)))
        unit = self.kit.varactor(corner, point.varactor_unit).geometry
        width, length = unit["w_m"], unit["l_m"]
        instances = 2 * point.varactor_instances  # both nodes of one tank
        c_instance = op.c_var / point.varactor_instances
        # the kit scales an instance's threshold draw by its m, but not its width and length draws
        threshold = mismatch.slope_offset(self.tuning_slope(ends, vctrl),
                                          mismatch.threshold_sigma(width * point.varactor_multiplier, length),
                                          instances)
        gate = mismatch.capacitance_offset(shift / 2, mismatch.gate_sigma(width, length) * c_instance, instances)
        # the fixed MIM: two cells across the tank, each counting twice on the differential capacitance
        c_cell = point.c_fixed * self.scale_c(corner) / 2
        area_c, perimeter_c = self.kit.cmim(corner)
        side = (-4 * perimeter_c + math.sqrt((4 * perimeter_c) ** 2 + 4 * area_c * c_cell)) / (2 * area_c)
        fixed = mismatch.capacitance_offset(2 * shift, mismatch.cmim_sigma(side ** 2 * 1e-12) * c_cell, 2)
        # each core HBT's capacitances on the tank, collector on one node and base through C1 on the other
        device, n = op.device, op.n
        c_hbt = n ** 2 * (device["cbe"] + device["cbc"] * (1 + n) / n) + device["cbc"] * (1 + n) + device["ccs"]
        hbt_instances = self.hbt_instances(point)
        sigma_hbt = a["mc_hbt_capacitance"] * mismatch.HBT_AREA_SIGMA * c_hbt / math.sqrt(hbt_instances)
        hbt = mismatch.capacitance_offset(shift / 2, sigma_hbt, 2)
        core = math.sqrt(threshold ** 2 + gate ** 2 + fixed ** 2 + hbt ** 2)
        return {"sigma_deg": mismatch.phase_sigma(core, lock), "threshold_hz": threshold, "gate_hz": gate,
                "fixed_hz": fixed, "hbt_hz": hbt}

    def phase_noise(self, point, op, corner):
        spec = self.spec
        offset = 1e6
        if op.amplitude <= 0:
            return {"leeson": 0.0, "tail": 0.0, "total": 0.0, "pushing": 0.0, "noise": 0.0}  # no oscillation
        power = noise.tank_power(op.amplitude, op.r_diff)
        leeson = noise.leeson(op.frequency, offset, op.q, self.allowances["noise_factor"], power, self.temp(corner))

        pushing = self.pushing(point, op, corner)
        current_noise = op.mirror["noise_1mhz"]
        tail = noise.modulation_noise(pushing, current_noise, offset)
        return {"leeson": leeson, "tail": tail, "total": noise.combine(leeson, tail), "pushing": pushing,
                "noise": current_noise}

    def pushing(self, point, op, corner):
        """df/dI_tail in Hz/A: the varactors' fundamental capacitance moves with the swing, which follows the
        tail current."""
        key = (point, corner, op.vctrl, op.frequency, op.amplitude, op.tail)
        known = self._pushing.get(key)
        if known is not None:
            return known
        if len(self._pushing) >= OPERATING_MEMO:
            self._pushing.clear()
        varactor = self.kit.varactor(corner, point.varactor_unit)
        step = 0.01

        def c_var(amplitude):
            gate = self.spec.vdd + amplitude / 2 * np.cos(_THETA)
            c_unit, _ = varactor.at(op.vctrl, gate)
            return point.varactor_units * float(_TRAPEZOID(c_unit * _SIN2) / math.pi) / 2

        slope = (c_var(op.amplitude + step) - c_var(max(op.amplitude - step, 0.0))) / (2 * step)
        value = -op.frequency / (2 * (op.capacitance + self._coil_capacitance(point, op))) * slope * \
            op.amplitude / op.tail
        self._pushing[key] = value
        return value

    def _coil_capacitance(self, point, op):
        inductance = self.coil(point.tank, op.corner).inductance(op.frequency)
        return 1 / ((2 * math.pi * op.frequency) ** 2 * inductance) - op.capacitance
