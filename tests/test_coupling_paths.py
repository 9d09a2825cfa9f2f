"""The in-phase block: the coupling coil's end impedances and the tail mirror's drain admittance at 2 f0.

The sizer holds the in-phase path of the second harmonics (both ends of the coupling coil into its centre
tap and the tail mirror) above the anti-phase path. A tail node of too much capacitance let the pass-2
design lock at 0 or 180 degrees at the fast corner (doc/sizing.md), so each part is compared here with a
second simulation or a hand figure.
"""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from conftest import DESIGN, ROOT
from micqo.characterise import mirror
from micqo.characterise.spice import corners, need, run, spiceinit
from micqo.coil import model
from micqo.coil.geometry import CoilGeometry
from micqo.coil.spice import write_library
from micqo.equations.devices import Kit, TableError
from micqo.size import Evaluator, Specification, point_of

NGSPICE = shutil.which("ngspice")
SPEC = ROOT / "specs" / "qvco_c_band.toml"
WORK = ROOT / "build" / "characterise" / "tests" / "admittance"
COUPLE = CoilGeometry(12.0, 2.1, 278.0, 2)
SECOND = 9.0e9  # Hz
CENTRE_R = 190.0  # Ohm, about the mirror's at 2 f0
CENTRE_C = 0.33e-12  # F


def _ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.MULTILINE)}


def _end_deck(library, centre_lines, header=""):
    """Unit AC currents into both ends of the coupling coil, in phase and then opposite."""
    return "\n".join([
        "* coupling coil ends, in-phase and anti-phase",
        header,
        f".include {library}",
        "Xcouple ea tail eb 0 inductor3 w=12u s=2.1u d=278u nr_r=2",
        *centre_lines,
        "Ia 0 ea dc 0 ac 1",
        "Ib 0 eb dc 0 ac 1",
        ".control",
        f"ac lin 1 {SECOND:g} {SECOND:g}",
        "let zin = v(ea)",
        "let in_re = real(zin)",
        "let in_im = imag(zin)",
        'echo "in_re = $&in_re"',
        'echo "in_im = $&in_im"',
        "alter @ib[acmag] = -1",
        f"ac lin 1 {SECOND:g} {SECOND:g}",
        "let zanti = v(ea)",
        "let anti_re = real(zanti)",
        "let anti_im = imag(zanti)",
        'echo "anti_re = $&anti_re"',
        'echo "anti_im = $&anti_im"',
        ".endc",
        ".end",
        "",
    ])


# COIL ENDS
@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_end_impedances_against_ngspice(tmp_path):
    library = write_library(tmp_path / "inductor3.spice", [(COUPLE, 8.34e9)])
    centre = [f"Rcentre tail 0 {CENTRE_R:g}", f"Ccentre tail 0 {CENTRE_C:g}"]
    printed = _ngspice(_end_deck(library, centre), tmp_path / "ends")
    omega = 2 * math.pi * SECOND
    in_phase, anti_phase = model.end_impedances(COUPLE, SECOND, 1 / CENTRE_R + 1j * omega * CENTRE_C)
    simulated_in = complex(printed["in_re"], printed["in_im"])
    simulated_anti = complex(printed["anti_re"], printed["anti_im"])
    print(f"in-phase {in_phase:.2f} against {simulated_in:.2f}, anti-phase {anti_phase:.2f} against {simulated_anti:.2f}")
    assert abs(in_phase - simulated_in) < 0.01 * abs(simulated_in)
    assert abs(anti_phase - simulated_anti) < 0.01 * abs(simulated_anti)
    # the centre tap carries the in-phase current alone: capacitive here, and the anti-phase path inductive
    assert in_phase.imag < 0 < anti_phase.imag


def test_end_impedances_one_frequency_only():
    with pytest.raises(model.ModelError, match="one frequency"):
        model.end_impedances(COUPLE, [8e9, 9e9], 1e-3)


# MIRROR DRAIN ADMITTANCE
@pytest.fixture(scope="module")
def typ():
    return corners()["typ"]


@pytest.fixture(scope="module")
def table(typ):
    return mirror.mirror_table({"typ": typ}, WORK, scales=(1,), filters=("none",), currents=(2.5e-3,),
                               voltages=(0.3,))


def test_mirror_drain_capacitance_against_its_devices(typ, table):
    """The eight outputs' drain capacitance against the sum of each one's overlap, junction and intrinsic parts."""
    control = ["alter iref dc = 312.5u", "alter vtail dc = 0.3", "op"]
    parts = []
    for index in range(mirror.RATIO):
        device = f"@n.xout{index}.nsg13_lv_nmos"
        parts += [f"{device}[cdd]", f"{device}[cgdol]", f"{device}[cjd]"]
    control += [f"let hand = {' + '.join(parts)}", 'echo "hand = $&hand"']
    figures = run("mirror drain capacitance by hand", typ, mirror.mirror_body(1, None), "\n".join(control),
                  WORK / "hand")
    hand = need(figures, ["hand"], "mirror drain capacitance")[0]
    measured = table["dc"]["x1"]["typ"]["c_out_f"][0][0]
    print(f"c_out {measured * 1e15:.1f} fF from the AC admittance, {hand * 1e15:.1f} fF from the devices")
    # The gate is held by the reference diode, not grounded, so the AC figure reads a little under the sum.
    assert 0.75 * hand < measured < 1.05 * hand
    assert table["dc"]["x1"]["typ"]["g_out_s"][0][0] > 0
    assert table["admittance_frequency_hz"] == pytest.approx(8.34e9)


def test_table_without_drain_admittance_fails(tmp_path):
    data = json.loads((ROOT / "models" / "kit_tables.json").read_text())
    for scale in data["mirror"]["noise"].values():
        for entry in scale["none"].values():
            entry.pop("c_out_f")
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(data))
    kit = Kit(path)
    scale = kit.mirror_scales()[0]
    with pytest.raises(TableError, match="c_out_f"):
        kit.mirror("typ", scale, "none", 2.5e-3, 0.3)


# THE SIZER'S FIGURE
@pytest.fixture(scope="module")
def sized():
    spec = Specification(SPEC)
    evaluator = Evaluator(spec, Kit(spec.tables_path))
    record = json.loads(DESIGN.read_text())
    return evaluator, point_of(record), record


def evaluator_lib(section):
    from micqo.kit import kit_root
    return f"{kit_root() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {section}"


def test_larger_tail_capacitance_lowers_the_block(sized):
    """More capacitance on the tail node gives in-phase second harmonics a lower path, in both orders."""
    evaluator, point, _ = sized
    op = evaluator.operate(point, "typ", 1.2)
    second = 2 * op.frequency
    ratios = []
    for extra in (0.0, 0.5e-12):
        heavier = replace(op, mirror={**op.mirror, "c_out": op.mirror["c_out"] + extra})
        z_in, z_anti = evaluator.coupling_paths(point, heavier, "typ", second)
        ratios.append(abs(z_in) / abs(z_anti))
    assert ratios[1] < ratios[0]
    lighter = replace(op, mirror={**op.mirror, "c_out": op.mirror["c_out"] * 0.5})
    z_in, z_anti = evaluator.coupling_paths(point, lighter, "typ", second)
    assert abs(z_in) / abs(z_anti) > ratios[0]
