from pathlib import Path

import pytest

from micqo.bench.run import BenchError, Run, corner_deck, deck_text, log_error, mismatch_header, spice_options

HEADER = """* corner typ
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.temp 27
.include /project/netlists/qvco.spice"""

RECOVERED = """Warning: singular matrix:  check node n.xdut.xcore_q.xvarp0.nsg13_lv_nmos#SI

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


# LOG
def test_clean_log():
    assert log_error("Circuit: * iq bench\nDoing analysis at TEMP = 27\n") is None


def test_singular_matrix_recovered_by_gmin_stepping():
    assert log_error("Circuit: * iq\n" + RECOVERED + "Doing analysis\n") is None


def test_second_warning_inside_the_stepping_recovered():
    # the slow corner's vce run at VCTRL 0 V: stdout first, then stderr in its own order
    log = ("No. of Data Rows : 12038\n"
           "Warning: singular matrix:  check node n.xdut.xcore_q.xvarn10.nsg13_lv_nmos#SI\n\n"
           "Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.xdut.xcore_i.xvarp0.nsg13_lv_nmos#SI\n\n"
           "Note: Dynamic gmin stepping completed\n")
    assert log_error(log) is None


def test_warning_after_the_last_stepping_counts():
    log = RECOVERED + "Warning: singular matrix:  check node xdut.xcore_q.bp\n"
    assert log_error(log) == "Warning: singular matrix:  check node xdut.xcore_q.bp"


@pytest.mark.parametrize("tail, unrecovered", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", "check node x"),
    ("", "check node x"),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nWarning: singular matrix: y\n",
     "singular matrix: y"),
])
def test_singular_matrix_not_recovered(tail, unrecovered):
    log = "Warning: singular matrix:  check node x\n\n" + tail
    assert unrecovered in log_error(log)


def test_error_after_a_recovery_still_counts():
    log = RECOVERED + "Warning from checkvalid: vector qn is not available or has zero length.\n"
    assert "vector qn" in log_error(log)


@pytest.mark.parametrize("line", ["Error: no such vector vq", "Timestep too small; time = 1e-9",
                                  "Error: coupling to non-existent inductor l.x"])
def test_error_lines(line):
    assert log_error(f"Circuit\n{line}\n") == line


# OPTIONS
def test_spice_options_read(tmp_path):
    config = tmp_path / "qvco.toml"
    config.write_text('[spice]\ninclude = ["models/coils.spice"]\noptions = "klu"\n')
    assert spice_options(config) == "klu"


def test_spice_options_absent(tmp_path):
    config = tmp_path / "qvco.toml"
    config.write_text('[spice]\ninclude = ["models/coils.spice"]\n')
    assert spice_options(config) == ""


@pytest.mark.parametrize("text, message", [
    (None, "no signoff configuration"),
    ("[spice\noptions = 'klu'\n", "not readable TOML"),
    ("[spice]\noptions = 3\n", "not a string"),
])
def test_spice_options_bad(tmp_path, text, message):
    config = tmp_path / "qvco.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(BenchError, match=message):
        spice_options(config)


def test_deck_carries_the_options(tmp_path):
    header = tmp_path / "typ.spice"
    header.write_text(HEADER)
    text = deck_text(Run("iq", "typ", (("vctrl", 0.6),)), header, options="klu")
    lines = text.splitlines()
    assert lines.index(".option klu") > lines.index(".temp 27")
    assert lines[-2] == ".param vctrl=0.6"


# MISMATCH SAMPLES
def test_mismatch_header_draws_from_every_section():
    text = mismatch_header(HEADER, 23)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in text
    assert text.splitlines()[-1] == ".option seed=23"
    assert ".include /project/netlists/qvco.spice" in text


@pytest.mark.parametrize("seed", [0, -1, 2.5, True, None])
def test_mismatch_header_bad_seed(seed):
    with pytest.raises(BenchError, match="whole seed"):
        mismatch_header(HEADER, seed)


def test_mismatch_header_without_sections():
    with pytest.raises(BenchError, match="no model section"):
        mismatch_header("* corner\n.temp 27", 1)


def test_mismatch_header_one_device_class():
    text = mismatch_header(HEADER, 5, ("mos",))
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text + "\n"
    assert "res_typ_mismatch" not in text


def test_mismatch_header_unknown_or_absent_class():
    with pytest.raises(BenchError, match="no device class 'bjt'"):
        mismatch_header(HEADER, 5, ("bjt",))
    with pytest.raises(BenchError, match="no section of hbt"):
        mismatch_header(HEADER, 5, ("mos", "hbt"))


def test_device_classes_need_a_sample(tmp_path):
    header = tmp_path / "typ.spice"
    header.write_text(HEADER)
    with pytest.raises(BenchError, match="has no sample"):
        deck_text(Run("iq", "typ", devices=("mos",)), header, options="")


def test_sample_label():
    assert Run("iq", "typ", (("vctrl", 0.9),), seed=23).label == "typ_vctrl_0.9_sample_23"


# NETLIST VIEWS
def test_corner_deck_by_view():
    build = Path("build") / "bench"
    assert corner_deck(Run("iq", "typ"), build) == Path("build/netlist/typ.spice")
    assert corner_deck(Run("iq", "typ", view="merged"), build) == Path("build/netlist/merged/typ.spice")
    assert Run("iq", "typ", view="merged").label == "typ_merged"


def test_corner_deck_unknown_view():
    with pytest.raises(BenchError, match="no netlist view"):
        corner_deck(Run("iq", "typ", view="extracted"), Path("build/bench"))
