"""Side-by-side script: set-up, kit run and DRC report"""

import importlib.util
import json
import os
import time
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("side_by_side", ROOT / "scripts" / "side_by_side.py")
sbs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sbs)

OURS, THEIRS = sbs.OURS, sbs.THEIRS


def report(tmp_path, items, **extra):
    path = tmp_path / "report.json"
    data = {"verdict": "FAIL", "checks": {"drc": {"status": "fail", "items": items}}}
    data.update(extra)
    path.write_text(json.dumps(data))
    return path


def results(path, started=0.0):
    return sbs.drc_results(path, [OURS, THEIRS], started)


def kit_log(**changes):
    params = dict(sbs.KIT_PARAMS)
    params.update(changes)
    lines = ["Sourcing design .magicrc for technology ihp-sg13g2 ...",
             f"IGM-KIT-CELL {sbs.MODEL}_C4W3CV"]
    lines += [f"IGM-KIT-PARAM {key} {value:g}" for key, value in params.items()]
    lines += [sbs.DONE]
    return "\n".join(lines) + "\n"


# DRC report

def test_report_clean_and_failed(tmp_path):
    print("one clean cell, one with two rules")
    path = report(tmp_path, [
        {"name": OURS, "status": "pass", "text": "no violation"},
        {"name": f"{THEIRS}/pSD.j", "status": "fail", "text": "KLayout: 2 of 'Min. pSD space'"},
        {"name": f"{THEIRS}/M2.b", "status": "fail", "text": "KLayout: 3 of 'M2.b'"},
    ])
    found = results(path)
    assert found[OURS].clean
    assert not found[THEIRS].clean
    assert found[THEIRS].rules == {"pSD.j": 2, "M2.b": 3}


def test_report_missing(tmp_path):
    with pytest.raises(sbs.SideBySideError, match="wrote no report"):
        results(tmp_path / "report.json")


def test_report_garbled(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"drc": ')
    with pytest.raises(sbs.SideBySideError, match="not JSON"):
        results(path)


def test_report_without_drc(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"lvs": {"items": []}}}))
    with pytest.raises(sbs.SideBySideError, match="no drc check"):
        results(path)


def test_report_older_than_run(tmp_path):
    path = report(tmp_path, [{"name": OURS, "status": "pass"}, {"name": THEIRS, "status": "pass"}])
    with pytest.raises(sbs.SideBySideError, match="older than this run"):
        results(path, started=time.time() + 60)


def test_report_lacks_a_cell(tmp_path):
    path = report(tmp_path, [{"name": OURS, "status": "pass", "text": "no violation"}])
    with pytest.raises(sbs.SideBySideError, match=f"no drc item for {THEIRS}"):
        results(path)


@pytest.mark.parametrize("status", ["error", "na", None])
def test_drc_that_did_not_run_fails(tmp_path, status):
    print(f"kit cell item with status {status}")
    path = report(tmp_path, [
        {"name": OURS, "status": "pass", "text": "no violation"},
        {"name": THEIRS, "status": status, "text": "layout of igm_sbs_kit: there is no file"},
    ])
    with pytest.raises(sbs.SideBySideError, match="did not run"):
        results(path)


def test_failure_without_rule_name(tmp_path):
    path = report(tmp_path, [
        {"name": OURS, "status": "pass"},
        {"name": THEIRS, "status": "fail", "text": "KLayout crashed"},
    ])
    with pytest.raises(sbs.SideBySideError, match="without a rule name"):
        results(path)


# The kit's Magic run

def test_kit_log_whole():
    assert sbs.check_kit_output(kit_log(), 0, sbs.KIT_PARAMS) == []


@pytest.mark.parametrize("drawn", [1.995, 2.005])
def test_kit_changed_a_parameter(drawn):
    print(f"kit records w {drawn} against 2")
    problems = sbs.check_kit_output(kit_log(w=drawn), 0, sbs.KIT_PARAMS)
    assert any("drew w" in problem for problem in problems)


@pytest.mark.parametrize("log, says", [
    (kit_log().replace(sbs.DONE, ""), "stopped before"),
    (kit_log().replace("IGM-KIT-PARAM nf 2\n", ""), "does not record nf"),
    (kit_log().replace("IGM-KIT-PARAM nf 2", "IGM-KIT-PARAM nf two"), "records nf"),
    (kit_log().replace(f"IGM-KIT-CELL {sbs.MODEL}_C4W3CV", ""), "made no"),
    (kit_log() + "IGM-KIT-NOLABEL D0\n", "NOLABEL D0"),
    (kit_log() + "IGM-KIT-FAILED invalid command name\n", "FAILED"),
    ("", "stopped before"),
])
def test_kit_log_faults(log, says):
    problems = sbs.check_kit_output(log, 0, sbs.KIT_PARAMS)
    assert any(says in problem for problem in problems), problems


def test_kit_exit_status():
    assert any("exited with 1" in p for p in sbs.check_kit_output(kit_log(), 1, sbs.KIT_PARAMS))


def test_kit_draws_labelled_cell(tmp_path):
    print("draw the kit's cell with Magic")
    magicrc = sbs.kit_magic_dir(sbs.KIT) / f"{sbs.KIT}.magicrc"
    drawing = sbs.draw_theirs(tmp_path / "build", magicrc, sbs.KIT_PARAMS)
    assert drawing.gds.is_file()
    assert drawing.magic_s > 0
    width, height = sbs.check_port_labels(drawing.gds, THEIRS)
    assert width > 2 * sbs.LENGTH / 1000 and height > sbs.WIDTH / 1000


# Port labels

def test_labels_missing_port(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell(THEIRS)
    text = layout.layer(8, 25)
    for port in ("G", "D", "S"):
        top.shapes(text).insert(kdb.Text(port, 0, 0))
    top.shapes(layout.layer(14, 25)).insert(kdb.Text("VSS", 0, 0))
    gds = tmp_path / "labels.gds"
    layout.write(str(gds))
    with pytest.raises(sbs.SideBySideError, match="for VSS"):
        sbs.check_port_labels(gds, THEIRS)


def test_labels_garbled_gds():
    with pytest.raises(sbs.SideBySideError, match="cannot read"):
        sbs.check_port_labels(CASES / "garbled_gds.txt", THEIRS)


# Set-up

def test_wrong_kit(capsys):
    print("kit nokit")
    assert sbs.main(["--kit", "nokit"]) == 1
    assert "kit nokit has no Magic technology" in capsys.readouterr().out


def test_magic_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sbs.SideBySideError, match="magic is not on PATH"):
        sbs.check_setup(sbs.KIT)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sbs.SideBySideError, match="PDK_ROOT is not set"):
        sbs.kit_magic_dir(sbs.KIT)


def test_generator_missing(tmp_path):
    (tmp_path / "other-fet.tcl").write_text("proc sg13g2::sg13_lv_pmos_draw {parameters} {}\n")
    with pytest.raises(sbs.SideBySideError, match=f"{sbs.MODEL}_draw"):
        sbs.find_generator(tmp_path)


def test_generator_found():
    folder = sbs.kit_magic_dir(sbs.KIT)
    assert sbs.find_generator(folder).name.endswith(".tcl")


@pytest.mark.parametrize("pair", ["topc", "topc=", "topc=one", "=1", "top c=1"])
def test_garbled_kit_param(pair):
    with pytest.raises(sbs.SideBySideError, match="KEY=NUMBER"):
        sbs.parse_kit_params([pair])


def test_kit_param_override():
    assert sbs.parse_kit_params(["topc=1"])["topc"] == 1
    assert sbs.KIT_PARAMS["topc"] == 0


# Figures and files

def test_ratio_both_orders():
    assert sbs.ratio(2.0, 1.0) == 2.0
    assert sbs.ratio(1.0, 2.0) == 0.5


@pytest.mark.parametrize("numerator, denominator", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_ratio_of_no_time(numerator, denominator):
    with pytest.raises(sbs.SideBySideError, match="ratio"):
        sbs.ratio(numerator, denominator)


def test_config_is_relative_toml():
    config = tomllib.loads(sbs.config_text(sbs.OUT, sbs.KIT))
    assert config["name"] != "primitives"
    assert config["library"]["cells"] == [OURS, THEIRS]
    assert not any(os.path.isabs(config["library"][key]) for key in ("layout", "schematic"))
    assert sorted(corner["process"] for corner in config["corner"]) == ["ff", "ss", "tt"]


def test_config_validates(tmp_path):
    print("signoff validate on the written configuration")
    config = tmp_path / "sidebyside.toml"
    config.write_text(sbs.config_text(sbs.OUT, sbs.KIT))
    sbs.validate(config)


def test_config_refused(tmp_path):
    config = tmp_path / "sidebyside.toml"
    config.write_text(sbs.config_text(sbs.OUT, sbs.KIT).replace('process = "ss"', 'process = "tt"'))
    with pytest.raises(sbs.SideBySideError, match="signoff refuses"):
        sbs.validate(config)
