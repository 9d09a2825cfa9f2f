import math
import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "coil.sp"

# Stand-in cells with hand-known figures: series R and L across LA-LB, C in parallel.
STAND_INS = {
    "tank_coil": {"r": 3.0, "l": 1.5e-9, "c": 50e-15, "frequency": 4.17e9, "ports": "LA LB VDD GND"},
    "couple_coil": {"r": 5.0, "l": 0.8e-9, "c": 20e-15, "frequency": 8.34e9, "ports": "LA LB TAIL GND"},
}


TARGETS = {"tank_coil": 1.55, "couple_coil": 0.75}  # nH, the design targets the library would carry


def _cells(values, targets=TARGETS):
    lines = [f".param {name}_target_nh = {value}" for name, value in targets.items()]
    for name, value in values.items():
        tap = value["ports"].split()[2]
        lines += [
            f".subckt {name} {value['ports']}",
            f"R1 LA n1 {value['r']}",
            f"L1 n1 {tap} {value['l'] / 2}",
            f"L2 {tap} LB {value['l'] / 2}",
            f"C1 LA LB {value['c']}",
            ".ends",
        ]
    return "\n".join(lines)


def _hand(value):
    """L, Q and self-resonance of (R + jwL) || 1/(jwC)."""
    omega = 2 * math.pi * value["frequency"]
    z = 1 / (1 / complex(value["r"], omega * value["l"]) + 1j * omega * value["c"])
    srf = math.sqrt(1 / (value["l"] * value["c"]) - (value["r"] / value["l"]) ** 2) / (2 * math.pi)
    return {"l_nh": z.imag / omega * 1e9, "q": z.imag / z.real, "srf_ghz": srf / 1e9}


def _run(tmp_path, values, targets=TARGETS):
    text = DECK.read_text().replace("{vdd}", "1.2")
    lines = text.splitlines()
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join([lines[0], _cells(values, targets)] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return result, figures


def test_bench_reads_hand_values(tmp_path):
    result, figures = _run(tmp_path, STAND_INS)
    assert result.returncode == 0, result.stdout + result.stderr
    for prefix, name in (("tank", "tank_coil"), ("couple", "couple_coil")):
        hand = _hand(STAND_INS[name])
        print(prefix, {key: figures[f"{prefix}_{key}"] for key in hand}, hand)
        assert figures[f"{prefix}_l_nh"] == pytest.approx(hand["l_nh"], rel=1e-3)
        assert figures[f"{prefix}_q"] == pytest.approx(hand["q"], rel=1e-3)
        assert figures[f"{prefix}_srf_ghz"] == pytest.approx(hand["srf_ghz"], rel=5e-3)
        deviation = (hand["l_nh"] / TARGETS[name] - 1) * 100
        assert figures[f"{prefix}_l_dev_pct"] == pytest.approx(deviation, abs=0.05)


def test_deviation_sense_and_cells_apart(tmp_path):
    # the tank target above its coil and the coupling target below it read with opposite signs
    hand = {name: _hand(STAND_INS[name])["l_nh"] for name in STAND_INS}
    targets = {"tank_coil": hand["tank_coil"] * 1.05, "couple_coil": hand["couple_coil"] * 0.95}
    result, figures = _run(tmp_path, STAND_INS, targets)
    assert result.returncode == 0
    assert figures["tank_l_dev_pct"] == pytest.approx((1 / 1.05 - 1) * 100, abs=0.01)
    assert figures["couple_l_dev_pct"] == pytest.approx((1 / 0.95 - 1) * 100, abs=0.01)


def test_bench_without_target_fails(tmp_path):
    result, figures = _run(tmp_path, STAND_INS, {"tank_coil": 1.55})
    assert result.returncode != 0 or "couple_l_dev_pct" not in figures


def test_bench_keeps_cells_apart(tmp_path):
    swapped = {"tank_coil": dict(STAND_INS["couple_coil"], ports="LA LB VDD GND", frequency=4.17e9),
               "couple_coil": dict(STAND_INS["tank_coil"], ports="LA LB TAIL GND", frequency=8.34e9)}
    result, figures = _run(tmp_path, swapped)
    assert result.returncode == 0
    assert figures["tank_l_nh"] == pytest.approx(_hand(swapped["tank_coil"])["l_nh"], rel=1e-3)
    assert figures["couple_l_nh"] == pytest.approx(_hand(swapped["couple_coil"])["l_nh"], rel=1e-3)


def test_bench_without_cell_fails(tmp_path):
    result, figures = _run(tmp_path, {"tank_coil": STAND_INS["tank_coil"]})
    assert result.returncode != 0 or "couple_l_nh" not in figures


def test_bench_without_resonance_fails(tmp_path):
    values = dict(STAND_INS)
    values["tank_coil"] = dict(STAND_INS["tank_coil"], c=1e-19)
    result, figures = _run(tmp_path, values)
    assert "tank_srf_ghz" not in figures or result.returncode != 0
