import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from micqo.extract import (ExtractionError, PlacedCoil, coil_devices, join_extraction, schematic_varactors,
                           varactor_rfmode)

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "extract"
MAGIC = (CASES / "probe_nocoil.spice").read_text()
DECK = (CASES / "probe_deck.cir").read_text()
SCHEMATIC = (CASES / "probe_nocoil_schematic.spice").read_text()
PORTS = ["VDD", "GND", "VCTRL", "IP", "IN", "QP", "QN"]
NGSPICE = shutil.which("ngspice")


def _coils(opened=()):
    return [PlacedCoil("xtank_i", ("IP", "VDD", "IN", "GND")),
            PlacedCoil("xtank_q", ("QP", "VDD", "QN", "GND")),
            PlacedCoil("xcouple", ("EI", "TAIL", "EQ", "GND"), tuple(opened))]


def _join(tmp_path, magic=MAGIC, deck=DECK, coils=None, varactors=2, ports=PORTS):
    devices = coil_devices(deck, "probe")
    return join_extraction("probe", ports, magic, devices, coils or _coils(), varactors, tmp_path / "probe.spice")


def _line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


# KIT DECK
def test_coil_devices_among_other_devices():
    devices = coil_devices(DECK, "probe")
    assert [device.name for device in devices] == ["L$8", "L$9", "L$10"]
    assert devices[0].nets == ("IP|LA", "LC|VDD", "IN|LB", "GND")
    assert devices[2].nets == ("EI|LA", "LC|TAIL", "EQ|LB", "GND")
    assert devices[2].w == pytest.approx(5.998)
    assert devices[2].geometry().d == pytest.approx(174.01)


def test_untied_substrate_stays_unnamed():
    deck = DECK.replace(_line(DECK, "R$11"), "")
    assert coil_devices(deck, "probe")[0].nets[3] == "$1"


@pytest.mark.parametrize("line", [
    "L$8 IP|LA LC|VDD IN|LB \\$1 inductor3 w=7.997u s=2.1u nr_r=2",
    "L$8 IP|LA LC|VDD IN|LB inductor3 w=7.997u s=2.1u d=250.012u nr_r=2",
    "X$8 IP|LA LC|VDD IN|LB \\$1 inductor3 w=7.997u s=2.1u d=250.012u nr_r=2",
    "L$8 IP|LA LC|VDD IN|LB \\$1 inductor2 w=7.997u s=2.1u d=250.012u nr_r=2",
])
def test_garbled_inductor_line_fails(line):
    with pytest.raises(ExtractionError, match="inductor"):
        coil_devices(DECK.replace(_line(DECK, "L$8"), line), "probe")


@pytest.mark.parametrize("deck", [
    DECK.replace("probe", "qvco"),
    "* Extracted by KLayout with SG13G2 LVS runset on : 24/12/2026 04:09\n",
    "",
])
def test_missing_subcircuit_fails(deck):
    with pytest.raises(ExtractionError, match="no subcircuit probe"):
        coil_devices(deck, "probe")


def test_stray_deck_lines_fail():
    with pytest.raises(ExtractionError, match="continuation"):
        coil_devices("+ PD=2.68u\n" + DECK, "probe")
    with pytest.raises(ExtractionError, match="outside"):
        coil_devices(DECK + "M$20 a b c d sg13_lv_nmos L=1u W=1u\n", "probe")


# JOIN
def test_join_carries_every_part(tmp_path):
    text = _join(tmp_path, coils=_coils(opened=("B",))).read_text()
    assert ".subckt probe VDD GND VCTRL IP IN QP QN" in text
    lines = text.splitlines()
    for line in MAGIC.splitlines()[2:-1]:
        assert line in lines or line.startswith(("X4 ", "X5 ")) and line + " rfmode=1" in lines
    assert _line(text, "XTANK_I.XL1").split()[1:6] == ["IP", "VDD", "IN", "GND", "inductor3"]
    assert _line(text, "XTANK_Q.XL1").split()[1:5] == ["QP", "VDD", "QN", "GND"]
    couple = _line(text, "XCOUPLE.XL1")
    assert couple.split()[1:5] == ["ei", "tail", "eq", "GND"]
    assert couple.endswith("csub=0 open_b=1")
    assert "open_" not in _line(text, "XTANK_I.XL1")
    assert _line(text, "Rsub_tank_q").split()[1:3] == ["sil_tank_q", "GND"]
    assert _line(text, "Cox_LC_couple").split()[1:3] == ["tail", "sil_couple"]
    assert len(re.findall(r"^(Cox_L[ACB]|Rsub|Csi)_", text, re.MULTILINE)) == 15


def test_join_fails_on_unknown_half(tmp_path):
    with pytest.raises(ExtractionError, match="halves are A and B"):
        _join(tmp_path, coils=_coils(opened=("C",)))
    assert not (tmp_path / "probe.spice").exists()


def test_join_fails_on_port_order(tmp_path):
    with pytest.raises(ExtractionError, match="ports"):
        _join(tmp_path, ports=["GND", "VDD", *PORTS[2:]])


# The join of the two extraction parts fails on a net name that matches on one side only.
@pytest.mark.parametrize("magic, deck, net", [
    (re.sub(r"\bei\b", "ei_stub", MAGIC), DECK, "EI"),
    (MAGIC, DECK.replace("L$9 LA|QP", "L$9 \\$12"), r"\$12"),
    (MAGIC, DECK.replace("L$9 LA|QP LC|VDD", "L$9 LA|QP LC|VDD$1"), r"LC\|VDD\$1"),
    (MAGIC, DECK.replace("L$10 EI|LA LC|TAIL", "L$10 EI|LA LC"), "LC"),
    (MAGIC, DECK.replace(_line(DECK, "R$11"), ""), r"\$1 has no label"),
])
def test_join_fails_on_net_found_on_one_side(tmp_path, magic, deck, net):
    with pytest.raises(ExtractionError, match=net):
        _join(tmp_path, magic=magic, deck=deck)
    assert not (tmp_path / "probe.spice").exists()


def test_join_fails_on_net_naming_two_nets(tmp_path):
    with pytest.raises(ExtractionError, match="names 2 nets"):
        _join(tmp_path, deck=DECK.replace("L$9 LA|QP", "L$9 LA|QN|QP"))


def test_join_fails_on_coil_net_missing_from_part(tmp_path):
    coils = _coils()
    coils[2] = PlacedCoil("xcouple", ("EI", "TAIL", "EQ", "VSUB"))
    with pytest.raises(ExtractionError, match="VSUB of coil xcouple"):
        _join(tmp_path, coils=coils)


def test_join_fails_on_missing_or_extra_coil(tmp_path):
    with pytest.raises(ExtractionError, match="no inductor3 for xcouple"):
        _join(tmp_path, deck=DECK.replace(_line(DECK, "L$10"), ""))
    extra = _line(DECK, "L$8")
    with pytest.raises(ExtractionError, match="second device"):
        _join(tmp_path, deck=DECK.replace(extra, extra + "\n" + extra.replace("L$8", "L$12")))
    with pytest.raises(ExtractionError, match="matches no coil"):
        _join(tmp_path, deck=DECK.replace("L$8 IP|LA LC|VDD IN|LB", "L$8 IN|LB LC|VDD IP|LA"))


def test_join_fails_on_unparsed_part_line(tmp_path):
    with pytest.raises(ExtractionError, match="unexpected line"):
        _join(tmp_path, magic=MAGIC.replace("Cw0 ", "M1 a b c d nmos\nCw0 "))
    with pytest.raises(ExtractionError, match="2 subcircuits"):
        _join(tmp_path, magic=MAGIC + MAGIC.replace("probe_nocoil", "other"))


# VARACTORS
def test_schematic_varactor_fingers():
    assert schematic_varactors([SCHEMATIC], "probe_nocoil") == 2
    with pytest.raises(ExtractionError, match="no subcircuit qvco"):
        schematic_varactors([SCHEMATIC], "qvco")
    with pytest.raises(ExtractionError, match="wires 3 nodes"):
        schematic_varactors([SCHEMATIC.replace("+ IP IN VCTRL GND \n+ core", "+ IP IN VCTRL \n+ core")],
                            "probe_nocoil")


@pytest.mark.parametrize("varactors", [1, 3])
def test_join_fails_just_past_varactor_count(tmp_path, varactors):
    with pytest.raises(ExtractionError, match=f"2 varactor fingers on VCTRL, the schematic has {varactors}"):
        _join(tmp_path, varactors=varactors)


# The extracted netlist's varactors carry rfmode 1, and the test fails on a copy without it.
def test_varactors_carry_rfmode(tmp_path):
    assert "rfmode" not in _line(MAGIC, "X4")
    text = _join(tmp_path).read_text()
    assert varactor_rfmode(text, 2) == 2
    assert "rfmode" not in _line(text, "X6")
    with pytest.raises(ExtractionError, match="X4 lacks rfmode=1"):
        varactor_rfmode(text.replace(" rfmode=1", ""), 2)
    with pytest.raises(ExtractionError, match="X5 lacks rfmode=1"):
        varactor_rfmode(text.replace(_line(text, "X5"), _line(text, "X5").replace("rfmode=1", "rfmode=0")))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (MAGIC.replace("VCTRL IP VCTRL", "VCTRL IP VCTRL_X"), "no sg13_lv_nmos varactor"),
    (MAGIC.replace("X4 VCTRL IP VCTRL GND", "X4 VCTRL IP VCTRL"), "four terminals"),
    (MAGIC.replace(".ends probe_nocoil", ""), "no .ends"),
])
def test_varactor_check_fails_on_garbled_netlist(text, message):
    with pytest.raises(ExtractionError, match=message):
        varactor_rfmode(text)


# BENCH COUPLING
def _bench(tmp_path, netlist):
    couplings = [line for line in (ROOT / "models" / "qvco_bench.spice").read_text().splitlines()
                 if line.startswith("K")]
    deck = "\n".join([
        "* bench K lines on the joined netlist; kit devices stubbed",
        f".include {_library(tmp_path)}",
        ".subckt sg13_lv_nmos d g s b w=1u l=1u ad=0 pd=0 as=0 ps=0 pre_layout=0 rfmode=0",
        "Cgate g s 1f",
        ".ends",
        ".subckt cap_cmim top bottom w=1u l=1u",
        "Cplate top bottom {w*l*1.5e-3}",
        ".ends",
        f".include {netlist}",
        "XDUT vdd 0 vctrl ip in qp qn probe",
        "Vdd vdd 0 1.2",
        "Vctrl vctrl 0 0.6",
        "Iin 0 ip dc 0 ac 1",
        *[f"R{net} {net} 0 1k" for net in ("in", "qp", "qn")],
        *couplings,
        ".control",
        "ac lin 1 4.17e9 4.17e9",
        "print vm(qp)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    return subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def _library(tmp_path):
    """A coil library for the probe's coils, which the design's models/coils.spice need not hold."""
    from micqo.coil.spice import write_library

    path = tmp_path / "coils.spice"
    if not path.is_file():
        write_library(path, sorted({device.geometry() for device in coil_devices(DECK, "probe")},
                                   key=lambda geometry: (geometry.w, geometry.d)))
    return path


def test_bench_couplings_reach_joined_coils(tmp_path):
    assert NGSPICE, "ngspice is not on PATH"
    netlist = _join(tmp_path)
    result = _bench(tmp_path, netlist)
    assert result.returncode == 0 and re.search(r"^vm\(qp\)\s*=", result.stdout, re.MULTILINE), \
        result.stdout + result.stderr

    # A coil named without the dot is out of the bench's reach, and ngspice stops on it.
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(netlist.read_text().replace("XTANK_Q.XL1", "XTANK_Q_XL1"))
    result = _bench(tmp_path, renamed)
    assert result.returncode != 0
    assert "non-existent inductor l.xdut.xtank_q.xl1.l_" in result.stdout + result.stderr


# VARACTOR FINGERS
def _joined_fingers(tmp_path, magic, fingers):
    devices = coil_devices(DECK, "probe")
    path = join_extraction("probe", PORTS, magic, devices, _coils(), 2, tmp_path / "probe.spice", fingers=fingers)
    return [line for line in path.read_text().splitlines() if "sg13_lv_nmos" in line and line.split()[1] == "VCTRL"]


def test_split_fingers_join_into_one_device(tmp_path):
    (line,) = _joined_fingers(tmp_path, MAGIC, 2)
    assert " w=5u " in line and " ng=2 " in line and line.endswith("rfmode=1")
    assert " ad=1.325e-12 " in line and " as=2.7186e-12 " in line


def test_one_finger_schematic_keeps_the_devices(tmp_path):
    lines = _joined_fingers(tmp_path, MAGIC, 1)
    assert len(lines) == 2 and all(" w=2.5u " in line and "ng=" not in line for line in lines)


def test_odd_finger_count_fails(tmp_path):
    magic = MAGIC.replace(_line(MAGIC, "X5"), "")
    with pytest.raises(ExtractionError, match="don't group"):
        join_extraction("probe", PORTS, magic, coil_devices(DECK, "probe"), _coils(), 1, tmp_path / "x.spice",
                        fingers=2)


def test_deck_coil_found_by_its_la_net():
    from micqo.extract import _on_net

    device = coil_devices(DECK, "probe")[2]
    assert _on_net(device, "ei") and _on_net(device, "EI")
    assert not _on_net(device, "EQ") and not _on_net(device, "TAIL")


# SPLIT TRANSISTORS
def test_split_mirror_fingers_join_under_the_schematic_name(tmp_path):
    from micqo.extract import Transistor

    magic = MAGIC.replace(_line(MAGIC, "X6"), "X6 tail VCTRL GND GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u "
                          "w=1u l=0.13u pre_layout=0\nX60 GND VCTRL tail GND sg13_lv_nmos ad=0.2p pd=1u as=0.1p "
                          "ps=1u w=1u l=0.13u pre_layout=0")
    mirror = Transistor("XMTAIL0", ("tail", "vctrl", "gnd", "gnd"), 2.0, 0.13, 2)
    path = join_extraction("probe", PORTS, magic, coil_devices(DECK, "probe"), _coils(), 2, tmp_path / "p.spice",
                           transistors=[mirror])
    (line,) = [line for line in path.read_text().splitlines() if line.startswith("XMTAIL0")]
    assert line.startswith("XMTAIL0 tail VCTRL GND GND sg13_lv_nmos w=2u l=0.13u ng=2 ")
    assert " ad=5.4e-13 " in line and " as=4.4e-13 " in line
    assert not any(line.startswith(("X6 ", "X60 ")) for line in path.read_text().splitlines())


def test_too_few_fingers_for_a_schematic_transistor_fail(tmp_path):
    from micqo.extract import Transistor

    mirror = Transistor("XMTAIL0", ("tail", "vctrl", "gnd", "gnd"), 2.0, 0.13, 2)
    with pytest.raises(ExtractionError, match="1 fingers for XMTAIL0"):
        join_extraction("probe", PORTS, MAGIC, coil_devices(DECK, "probe"), _coils(), 2, tmp_path / "p.spice",
                        transistors=[mirror])
