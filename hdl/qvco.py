"""Hdl21 generators of the QVCO schematic: vco_core and qvco.

Run in .venv-hdl (hdl/requirements.txt), by micqo netlist:

    .venv-hdl/bin/python hdl/qvco.py DRAWN.json OUT_FOLDER

DRAWN.json holds every device's drawn size (micqo.schematic.drawn). We write one SPICE file for each cell,
vco_core.spice and qvco.spice, holding that cell's subcircuit alone; the coils are other cells' files.
Every device is a kit device from ihp-hdl21's primitives, except sg13_lv_nmos: ihp-hdl21's MOS parameters
carry no rfmode, which the varactors need, so it is the same kit subcircuit through ihp-hdl21's own
xtor_module with our parameter class (rfmode 1 on the varactors, 0 in the mirror). No m= is written on our own subcircuits.
"""

import json
import re
import sys
from decimal import Decimal
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpCapParams, IhpHbtParams, IhpResParams, xtor_module
from ihp_hdl21.primitives import CAP_CMIM, NPN13G2, RHIGH, RPPD

@h.paramclass
class MosParams:
    w = h.Param(dtype=h.Scalar, desc="Width in m")
    l = h.Param(dtype=h.Scalar, desc="Length in m")
    ng = h.Param(dtype=h.Scalar, desc="Gate fingers")
    m = h.Param(dtype=h.Scalar, desc="Multiplier", default=1)
    rfmode = h.Param(dtype=h.Scalar, desc="1: the RF model card with gate resistance", default=0)


@h.paramclass
class NoParams:
    pass


LV_NMOS = xtor_module("sg13_lv_nmos", params=MosParams)


def coil(name, ports):
    return h.ExternalModule(name=name, port_list=[h.Port(name=port) for port in ports], paramtype=NoParams,
                            desc=f"micqo coil cell {name}")


TANK_COIL = coil("tank_coil", ("LA", "LB", "VDD", "GND"))
COUPLE_COIL = coil("couple_coil", ("LA", "LB", "TAIL", "GND"))


def metres(value_um):
    """A size in um as Hdl21 writes it, with the micro prefix."""
    return Decimal(f"{value_um:.6g}") * µ


def cmim(side):
    return CAP_CMIM(IhpCapParams(w=metres(side), l=metres(side)))


def resistor(kind, size):
    return kind(IhpResParams(w=metres(size["w"]), l=metres(size["l"])))


def nmos(size):
    return LV_NMOS(MosParams(w=metres(size["w"]), l=metres(size["l"]), ng=size["ng"]))


# CORE
def vco_core(drawn):
    """One core: the HBT pair, the dividers, the varactors, the fixed MIMs, R_B, and R_E with C_E."""
    core = h.Module(name="vco_core")
    ports = {name: core.add(h.Port(name=name)) for name in ("P", "N", "VCTRL", "VREF", "COUPLE", "GND")}
    p, n, vctrl, vref, couple, gnd = (ports[name] for name in ("P", "N", "VCTRL", "VREF", "COUPLE", "GND"))
    base_p = core.add(h.Signal(name="BP"))  # base of the transistors whose collector is P
    base_n = core.add(h.Signal(name="BN"))
    emitter = core.add(h.Signal(name="CE"))

    hbt = drawn["hbt"]
    for side, collector, base in (("p", p, base_p), ("n", n, base_n)):
        for index in range(hbt["instances"]):
            core.add(NPN13G2(IhpHbtParams(Nx=hbt["nx"]))(c=collector, b=base, e=emitter, bn=gnd),
                     name=f"q{side}{index}")

    # dividers: C1 from each collector to the opposite base, C2 from each base to GND (top plates first)
    core.add(cmim(drawn["c1"])(p=n, n=base_p), name="c1p")
    core.add(cmim(drawn["c1"])(p=p, n=base_n), name="c1n")
    core.add(cmim(drawn["c2"])(p=base_p, n=gnd), name="c2p")
    core.add(cmim(drawn["c2"])(p=base_n, n=gnd), name="c2n")
    core.add(resistor(RPPD, drawn["r_b"])(p=vref, n=base_p, b=gnd), name="rbp")
    core.add(resistor(RPPD, drawn["r_b"])(p=vref, n=base_n, b=gnd), name="rbn")

    # degeneration to the coupling coil, R_E bypassed by C_E
    core.add(resistor(RPPD, drawn["r_e"])(p=emitter, n=couple, b=gnd), name="re")
    core.add(cmim(drawn["c_e"])(p=emitter, n=couple), name="ce")

    # tank: varactors from each node to VCTRL, the fixed MIM across the tank as an anti-parallel pair
    varactor = drawn["varactor"]
    params = MosParams(w=metres(varactor["w"]), l=metres(varactor["l"]), ng=varactor["ng"],
                            m=varactor["m"], rfmode=varactor["rfmode"])
    for side, node in (("p", p), ("n", n)):
        for index in range(varactor["instances"]):
            core.add(LV_NMOS(params)(d=vctrl, g=node, s=vctrl, b=gnd), name=f"var{side}{index}")
    # Each node carries one top and one bottom plate, so the pair loads both nodes alike.
    core.add(cmim(drawn["c_fixed"])(p=p, n=n), name="cfixp")
    core.add(cmim(drawn["c_fixed"])(p=n, n=p), name="cfixn")
    return core


# QVCO
def qvco(drawn, core):
    """Two cores, two tank coils, the coupling coil, the tail mirror, the base reference and decoupling."""
    top = h.Module(name="qvco")
    names = ("VDD", "GND", "IREF", "VCTRL", "IP", "IN", "QP", "QN")
    ports = {name: top.add(h.Port(name=name)) for name in names}
    vdd, gnd, iref, vctrl = (ports[name] for name in ("VDD", "GND", "IREF", "VCTRL"))
    nets = ("VREF", "TAIL", "EI", "EQ") if drawn["filter"] is None else ("VREF", "TAIL", "GATE", "EI", "EQ")
    signals = {name: top.add(h.Signal(name=name)) for name in nets}
    vref, tail, gate = signals["VREF"], signals["TAIL"], signals.get("GATE")

    top.add(core(P=ports["IP"], N=ports["IN"], VCTRL=vctrl, VREF=vref, COUPLE=signals["EI"], GND=gnd),
            name="core_i")
    top.add(core(P=ports["QP"], N=ports["QN"], VCTRL=vctrl, VREF=vref, COUPLE=signals["EQ"], GND=gnd),
            name="core_q")
    top.add(TANK_COIL(NoParams())(LA=ports["IP"], LB=ports["IN"], VDD=vdd, GND=gnd), name="tank_i")
    top.add(TANK_COIL(NoParams())(LA=ports["QP"], LB=ports["QN"], VDD=vdd, GND=gnd), name="tank_q")
    top.add(COUPLE_COIL(NoParams())(LA=signals["EI"], LB=signals["EQ"], TAIL=tail, GND=gnd), name="couple")

    # tail mirror: reference unit at IREF, the gate filter where the design has one, RATIO output units at TAIL
    mirror = drawn["mirror"]
    top.add(nmos(mirror)(d=iref, g=iref, s=gnd, b=gnd), name="mref")
    if drawn["filter"] is None:
        gate = iref
    else:
        top.add(resistor(RHIGH, drawn["filter"]["r"])(p=iref, n=gate, b=gnd), name="rfilter")
        for index in range(drawn["filter"]["cells"]):
            top.add(cmim(drawn["filter"]["c"])(p=gate, n=gnd), name=f"chold{index}")
    for index in range(mirror["ratio"]):
        top.add(nmos(mirror)(d=tail, g=gate, s=gnd, b=gnd), name=f"mtail{index}")

    # base reference: a few fingers of a mirror unit sink a scaled copy of IREF through rhigh from VDD
    top.add(resistor(RHIGH, drawn["r_top"])(p=vdd, n=vref, b=gnd), name="rtop")
    top.add(nmos(drawn["bias"])(d=vref, g=gate, s=gnd, b=gnd), name="mbias")

    # decoupling
    decoupling = drawn["decoupling"]
    for index in range(decoupling["cells"]):
        top.add(cmim(decoupling["vref"])(p=vref, n=gnd), name=f"cvref{index}")
        top.add(cmim(decoupling["vdd"])(p=vdd, n=gnd), name=f"cvdd{index}")
    return top


# NETLIST
SUBCKT = re.compile(r"^\.SUBCKT (\S+)", re.MULTILINE)


def split(text):
    """Subcircuit text by name, from .SUBCKT to .ENDS."""
    cells = {}
    for match in SUBCKT.finditer(text):
        end = text.index(".ENDS", match.end()) + len(".ENDS")
        cells[match.group(1)] = text[match.start():end] + "\n"
    return cells


def main(argv):
    if len(argv) != 3:
        print("usage: qvco.py DRAWN.json OUT_FOLDER", file=sys.stderr)
        return 2
    drawn = json.loads(Path(argv[1]).read_text())
    out = Path(argv[2])
    core = vco_core(drawn)
    top = qvco(drawn, core)
    text_path = out / "hdl21_qvco.sp"
    with open(text_path, "w") as handle:
        h.netlist(top, handle, fmt="spice")
    cells = split(text_path.read_text())
    text_path.unlink()
    for name in ("vco_core", "qvco"):
        if name not in cells:
            print(f"qvco.py: Hdl21 wrote no subcircuit {name}", file=sys.stderr)
            return 1
        (out / f"{name}.spice").write_text(cells[name])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
