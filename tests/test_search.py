"""Scoring of the comparator search"""

import math
import shutil
from pathlib import Path

import pytest

from iguardmatch import comparator
from iguardmatch.layout.floorplan import Refusal
from iguardmatch.sizing import kit, search
from iguardmatch.sizing.search import BUDGETS, Figures, SearchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "comparator.toml"


def at_limits():
    figures = Figures()
    for budget in BUDGETS:
        figures.put(budget.name, budget.limit)
    return figures


def just_past(budget):
    return budget.limit + 1 if budget.limit == 0 else budget.limit * 1.001


# Budgets

def test_figures_at_every_limit_are_kept():
    verdict = search.judge(at_limits())
    assert verdict.kept and verdict.missed == () and verdict.excess == 0


@pytest.mark.parametrize("budget", BUDGETS, ids=lambda b: b.name)
def test_just_past_a_budget_is_rejected(budget):
    figures = at_limits()
    figures.put(budget.name, just_past(budget))
    verdict = search.judge(figures)
    print(f"{budget.name}: {figures.values[budget.name]:g} against {budget.limit:g}")
    assert verdict.missed == (budget.name,) and not verdict.kept


@pytest.mark.parametrize("budget", [b for b in BUDGETS if b.limit > 0], ids=lambda b: b.name)
def test_just_inside_a_budget_is_kept(budget):
    figures = at_limits()
    figures.put(budget.name, budget.limit * 0.999)
    assert search.judge(figures).kept


def test_area_past_the_budget_is_rejected():
    figures = at_limits()
    figures.put("area", 480.01)
    assert search.judge(figures).missed == ("area",)
    figures.put("area", 479.99)
    assert search.judge(figures).kept


def test_missing_figure_is_a_miss():
    figures = at_limits()
    figures.put("delay", None, "wrong decision")
    verdict = search.judge(figures)
    assert verdict.missed == ("delay",) and figures.notes["delay"] == "wrong decision"
    assert verdict.excess == pytest.approx(search.MISSING_EXCESS)


def test_ranking_counts_misses_then_excess():
    one, two = at_limits(), at_limits()
    one.put("energy", 240.0)          # twice over
    two.put("energy", 121.0)
    two.put("kickback", 6.1)
    first, second = search.judge(one), search.judge(two)
    assert first.excess == pytest.approx(math.log(2))
    assert sorted([second, first], key=lambda v: v.rank()) == [first, second]
    assert sorted([first, second], key=lambda v: v.rank()) == [first, second]


def test_refused_group_is_infeasible():
    figures = at_limits()
    figures.refusals = (Refusal("reset", "not a whole number of the row's fingers"),)
    verdict = search.judge(figures)
    assert verdict.infeasible and not verdict.kept
    assert verdict.rank() > search.judge(at_limits()).rank()


def test_refused_candidate_runs_no_simulation(tmp_path):
    design = comparator.load(DESIGN).resized(reset=(1.25, 0.2))
    lines = []
    figures = search.predict_candidate(design, tmp_path / "none", tmp_path, 1, log=lines.append)
    assert figures.refusals and "infeasible" in lines[0]
    assert figures.values == {}
    assert search.judge(figures).infeasible


# Worst point

@pytest.mark.parametrize("values, expected", [
    ({"tt": 1.0, "ss_cold": 2.0}, ("ss_cold", 2.0)),
    ({"ss_cold": 2.0, "tt": 1.0}, ("ss_cold", 2.0)),
    ({"a": -3.0, "b": -1.0}, ("b", -1.0)),
    ({"b": -1.0, "a": -3.0}, ("b", -1.0)),
    ({"tt": 5.0, "ss_cold": None}, ("ss_cold", None)),
    ({"ss_cold": None, "tt": 5.0}, ("ss_cold", None)),
])
def test_worst_point_in_both_orders(values, expected):
    assert search.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": "12"}])
def test_garbled_figures_stop(values):
    with pytest.raises(SearchError):
        search.worst(values)


def test_figures_keep_the_worst_point():
    figures = Figures()
    figures.put("kickback", {"ff_hot_300mV": 8.0, "ff_hot_900mV": 14.9, "ff_hot_600mV": 10.3})
    assert figures.values["kickback"] == 14.9 and figures.where["kickback"] == "ff_hot_900mV"


# Inputs

def test_missing_table_stops(tables, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables, folder)
    (folder / "sg13_lv_pmos_ss_cold.csv").unlink()
    with pytest.raises(SearchError, match="operating-point table: .*sg13_lv_pmos_ss_cold"):
        search.check_inputs(folder)


def test_garbled_table_stops(tables, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables, folder)
    shutil.copyfile(CASES / "dynamics" / "garbled" / "sg13_lv_pmos_tt.csv",
                    folder / "sg13_lv_pmos_tt.csv")
    with pytest.raises(SearchError, match="operating-point table"):
        search.check_inputs(folder)


@pytest.mark.parametrize("parameters, message", [
    (None, "missing kit file"),
    ("parameters_garbled.lib", "cannot parse line 7"),
])
def test_missing_or_garbled_mismatch_file_stops(tables, tmp_path, parameters, message):
    models = tmp_path / "kit" / kit.KIT / kit.MODELS
    models.mkdir(parents=True)
    if parameters:
        shutil.copyfile(CASES / "kit" / parameters, models / kit.PARAMETER_FILE)
    shutil.copyfile(CASES / "kit" / "form.lib", models / kit.FORM_FILE)
    with pytest.raises(SearchError, match=f"mismatch coefficients: {message}"):
        search.check_inputs(tables, tmp_path / "kit")


def test_the_tables_of_every_scored_corner_are_read(tables):
    search.check_inputs(tables)


# Candidates and the design file

def test_candidates_are_a_fixed_list():
    start = comparator.load(DESIGN)
    names = [c.name for c in search.candidates(start)]
    assert names == [c.name for c in search.candidates(start)]
    assert names[0] == "split_tail" and "plain" in names
    assert "plain+short_tails" not in names
    assert len(names) == len(set(names))


def test_rewrite_keeps_the_file_and_changes_the_sizes(tmp_path):
    start = comparator.load(DESIGN)
    chosen = next(c for c in search.candidates(start) if c.name == "plain+all").design(start)
    text = search.rewrite(DESIGN.read_text(), chosen, "candidate plain+all")
    path = tmp_path / "comparator.toml"
    path.write_text(text)
    read = comparator.load(path)
    assert read.input_stage == "plain" and read.sizes == chosen.sizes
    assert "# Sizes chosen by make size" in text
    assert "bias = {w = 5.0, l = 2.0, fingers = 5}" in text
    assert "reset = {w = 1.8, l = 0.2}" in text
    again = search.rewrite(text, chosen, "candidate plain+all")
    assert again == text


def test_rewrite_refuses_a_file_without_a_size():
    start = comparator.load(DESIGN)
    text = "\n".join(line for line in DESIGN.read_text().splitlines()
                     if not line.startswith("reset ="))
    with pytest.raises(SearchError, match="no line for reset"):
        search.rewrite(text, start, "test")


def test_table_names_its_generator():
    lines = search.table_lines([("plain", "predicted", at_limits(), search.judge(at_limits()))])
    assert lines[0].startswith("# Generated by python3 -m iguardmatch.sizing.search")
    assert lines[2].startswith("plain,predicted,2.4,5,0,6,240,120,480,,")


# The search's choices, with the runs replaced by set figures

def fake_runs(monkeypatch, predicted, simulated):
    """Predicted figures by candidate name, simulated ones by name; records the calls."""
    calls = {"range": [], "confirm": []}
    names = {}

    def predict_candidate(design, tables_folder, folder, jobs, log=print):
        name = Path(folder).name
        names[id(design)] = name
        figures = at_limits()
        for key, value in predicted[name].items():
            figures.put(key, value)
        return figures

    def predict_range(design, figures, folder, jobs):
        calls["range"].append(Path(folder).name)

    def confirm(design, folder, jobs, samples=search.SAMPLES, log=print):
        name = Path(folder).parent.name
        calls["confirm"].append(name)
        figures = at_limits()
        figures.put(search.NOMINAL_OFFSET.name, 0.0)
        for key, value in simulated[name].items():
            figures.put(key, value)
        return figures

    monkeypatch.setattr(search, "check_inputs", lambda folder: None)
    monkeypatch.setattr(search, "predict_candidate", predict_candidate)
    monkeypatch.setattr(search, "predict_range", predict_range)
    monkeypatch.setattr(search, "confirm", confirm)
    return calls


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_short_list_and_choice(monkeypatch, tmp_path, order):
    start = comparator.load(DESIGN)
    names = ["split_tail", "split_tail+pulse", "plain", "plain+clock"]
    excess = {"split_tail": 200.0, "split_tail+pulse": 130.0, "plain": 125.0,
              "plain+clock": 150.0}
    predicted = {name: {"energy": excess[name]} for name in names}
    simulated = {"plain": {"energy": 140.0}, "split_tail+pulse": {"energy": 119.0},
                 "plain+clock": {"energy": 100.0}}
    listed = names if order == "as listed" else names[::-1]
    monkeypatch.setattr(search, "candidates", lambda start: [
        search.Candidate(name, name.split("+")[0], ()) for name in listed])
    calls = fake_runs(monkeypatch, predicted, simulated)
    rows, best, design = search.search(start, tmp_path, tmp_path, 1, log=lambda line: None)
    print(f"short list {calls['range']}, confirmed {calls['confirm']}, chosen {best.name}")

    # The three least over the budget are short-listed, the best two confirmed, and the
    # confirmed one that meets the budget chosen
    assert sorted(calls["range"]) == ["plain", "plain+clock", "split_tail+pulse"]
    assert sorted(calls["confirm"]) == ["plain", "split_tail+pulse"]
    assert best.name == "split_tail+pulse"
    assert [kind for _, kind, _, _ in rows].count("simulated") == 2


def test_unknown_candidate_stops(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {}, {})
    with pytest.raises(SearchError, match="no candidate nothing"):
        search.search(comparator.load(DESIGN), tmp_path, tmp_path, 1, chosen=["nothing"])
