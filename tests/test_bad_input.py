import json
import math

import pytest

from micqo.cli import main
from micqo.coil.geometry import CoilGeometry, GeometryError


# BAD INPUT
def _edit(project, name, **values):
    path = project / "designs" / "qvco.json"
    data = json.loads(path.read_text())
    data["cells"][name].update(values)
    path.write_text(json.dumps(data))


def _nothing_written(project):
    return not (project / "build" / "gds").exists() and not (project / "netlists").exists()


@pytest.mark.parametrize("values, words", [
    ({"w": -10.0}, "positive"),
    ({"w": 0.0}, "positive"),
    ({"s": -2.1}, "positive"),
    ({"s": 0.0}, "positive"),
    ({"nr_r": 0}, "whole number"),
    ({"d": 40.0}, "too small"),
])
@pytest.mark.parametrize("command", ["layout", "netlist"])
def test_bad_geometry_stops_with_one_error(project, capsys, values, words, command):
    _edit(project, "tank_coil", **values)
    assert main([command, "qvco"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and words in error[0] and "tank_coil" in error[0]
    assert _nothing_written(project)


def test_unknown_kit_stops(project, capsys):
    path = project / "designs" / "qvco.json"
    data = json.loads(path.read_text())
    data["kit"] = "nokit"
    path.write_text(json.dumps(data))
    assert main(["layout", "qvco"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert _nothing_written(project)


def test_missing_pdk_root_stops(project, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["layout", "qvco"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert _nothing_written(project)


def test_missing_and_garbled_design_stop(project, capsys):
    path = project / "designs" / "qvco.json"
    path.write_text("{ not json")
    assert main(["layout", "qvco"]) == 2
    assert "not JSON" in capsys.readouterr().err
    path.unlink()
    assert main(["netlist", "qvco"]) == 2
    assert "no design" in capsys.readouterr().err
    assert _nothing_written(project)


def test_geometry_limits():
    CoilGeometry(10.0, 2.1, 150.0, 2)
    with pytest.raises(GeometryError, match="only two-turn"):
        CoilGeometry(10.0, 2.1, 150.0, 3)
    with pytest.raises(GeometryError, match="minimum width"):
        CoilGeometry(1.99, 2.1, 150.0, 2)
    with pytest.raises(GeometryError, match="turn spacing"):
        CoilGeometry(10.0, 2.09, 150.0, 2)
    with pytest.raises(GeometryError, match="grid"):
        CoilGeometry(10.0, 2.1, 150.005, 2)


def test_opening_just_past_the_crossing_limit():
    probe = CoilGeometry(12.0, 2.1, 200.0, 2)
    from micqo.coil.geometry import TAN
    need = 2 * (probe.cross_outer - probe.w / 2) / TAN
    smallest = math.ceil(need * 100) / 100
    CoilGeometry(12.0, 2.1, smallest, 2)
    with pytest.raises(GeometryError, match="too small"):
        CoilGeometry(12.0, 2.1, smallest - 0.01, 2)


def test_port_names_must_differ(project, capsys):
    path = project / "designs" / "qvco.json"
    data = json.loads(path.read_text())
    data["cells"]["couple_coil"]["ports"]["LC"] = "LA"
    path.write_text(json.dumps(data))
    assert main(["netlist", "qvco"]) == 2
    assert "four different names" in capsys.readouterr().err
    assert _nothing_written(project)
