import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "qvco.json"


@pytest.fixture
def design_data():
    return json.loads(DESIGN.read_text())


@pytest.fixture
def project(tmp_path, design_data, monkeypatch):
    """A scratch project folder holding a copy of the design; the CLI runs inside it."""
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "qvco.json").write_text(json.dumps(design_data))
    monkeypatch.chdir(tmp_path)
    return tmp_path
