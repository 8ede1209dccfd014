import math

import pytest

from laiquad import datasheet, samples
from laiquad.runs import RunError, read_figures, read_pending, read_values, split_where, supply_points

VALUES = """row,where,value,unit,netlist
swing,tt,0.816,V,schematic
swing,ss_cold,0.728,V,schematic
power,tt,5.54,mW,schematic
power,ff_hot,7.85,mW,schematic
residual,tt sample 1,0.005,mV,schematic
residual,tt sample 2,0.1,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing at 2.7 GHz (transistors) | at least 0.4 | 0.728 | V | ss_cold | 0.728 | 0.816 | met on the schematic |
| Power, typical (transistors) | at most 7.2 | 7.85 | mW | ff_hot | 5.54 | 7.85 | missed on the schematic |
| Residual after trim (transistors) | at most 1 | 0.1 | mV | tt sample 2 | 0.005 | 0.1 | met on the schematic |
"""

CONFIG = {
    "name": "driver",
    "path": "signoff/driver.toml",
    "corners": ["tt", "ss_cold", "ff_hot"],
    "rows": [
        {"name": "swing", "figure": "lo.swing_v", "min": 0.4, "unit": "V", "about": "Swing at 2.7 GHz (transistors)"},
        {"name": "power", "figure": "lo.power_mw", "max": 7.2, "unit": "mW", "corners": ["tt"],
         "about": "Power, typical (transistors)"},
        {"name": "residual", "figure": "trim.residual_mv", "max": 1.0, "unit": "mV", "samples": 8,
         "corners": ["tt", "ss_cold"], "about": "Residual after trim (transistors)"},
        {"name": "gain", "figure": "model.gain_db", "min": 20, "unit": "dB", "stretch": True, "about": "Gain (model)"},
    ],
}


def run_folder(tmp_path, values=VALUES, table=TABLE, name="run"):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    if table is not None:
        (spec / "table.md").write_text(table)
    netlists = tmp_path / name / "netlists"
    netlists.mkdir()
    (netlists / "block.schematic.spice").write_text("")
    (netlists / "array.spice").write_text("")
    return tmp_path / name


# values.csv

def test_values_are_read_with_corner_and_sample(tmp_path):
    values = read_values(run_folder(tmp_path) / "spec" / "values.csv")
    assert len(values) == 6
    assert values[0] == {"row": "swing", "corner": "tt", "sample": None, "value": 0.816, "unit": "V", "netlist": "schematic"}
    assert values[5]["corner"] == "tt" and values[5]["sample"] == 2


def test_where_splits_into_corner_and_sample():
    assert split_where("ss_cold") == ("ss_cold", None)
    assert split_where("tt sample 12") == ("tt", 12)
    with pytest.raises(RunError):
        split_where("tt, sample 2")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nswing,tt,0.8,V\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nswing,tt,0.8x,V,schematic\n",
    "row,where,value,unit,netlist\nswing,tt,nan,V,schematic\n",
    "row,where,value,unit,netlist\nswing,tt,0.8,V\n",
    "row,where,value,unit,netlist\nswing,tt at 1.2 V,0.8,V,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RunError, match="not found"):
        read_values(tmp_path / "values.csv")


# printed figures

def test_figures_are_read_in_order(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code1 = 56\nvoff_before_mv = -7.6331\n\nresidual_mv = 5.0372e-03\n")
    figures = read_figures(path)
    assert list(figures) == ["code1", "voff_before_mv", "residual_mv"]
    assert figures["voff_before_mv"] == -7.6331
    assert figures["residual_mv"] == pytest.approx(0.0050372)


@pytest.mark.parametrize("text", [
    "",
    "trim failed: ngspice run characterise failed\n",
    "residual_mv = 0.1\nresidual_mv = 0.2\n",
    "residual_mv = 0.1 mV\n",
    "residual_mv = inf\n",
])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(RunError):
        read_figures(path)


def test_supply_points_keep_what_was_printed():
    figures = {"supply_1mhz_a_mv": 0.01, "supply_10mhz_b_mv": 0.3, "supply_7mhz_a_mv": 9.0, "bias_error_mv": 0.03}
    assert supply_points(figures) == [(1, "a", 0.01), (10, "b", 0.3)]
    assert supply_points({}) == []


def test_supply_points_read_the_model_benchs_labels(tmp_path):
    # the model bench prints its sweep's frequencies with .3g, so two of five carry a decimal point
    path = tmp_path / "command.log"
    path.write_text("supply_3.16mhz_a_mv = 0.05\nsupply_31.6mhz_b_mv = 0.08\nsupply_10mhz_mv = 0.01\n")
    assert supply_points(read_figures(path)) == [(3.16, "a", 0.05), (31.6, "b", 0.08)]


def test_supply_labels_follow_the_model_benchs_sweep():
    # runs.py keeps the labels as a list of its own, so it is held to the sweep that prints them
    from laiquad.model_bench import SUPPLY_SWEEP
    from laiquad.runs import SUPPLY_FREQUENCIES_MHZ
    kind, per_decade, start, stop = SUPPLY_SWEEP.split()
    assert kind == "dec"
    count = round(math.log10(float(stop) / float(start)) * int(per_decade)) + 1
    frequencies = [float(start) * 10 ** (k / int(per_decade)) for k in range(count)]
    assert tuple(f"{f / 1e6:.3g}" for f in frequencies) == SUPPLY_FREQUENCIES_MHZ


def test_pending_keys_and_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\ndriver:spec:power   over at ff\nmodel   comes later\n")
    assert read_pending(path) == {"driver:spec:power": "over at ff", "model": "comes later"}
    with pytest.raises(RunError):
        read_pending(tmp_path / "none")


# datasheet tables

@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_in_both_orders(order):
    assert datasheet.worst(list(order), {"max": 2.0}) == 3.0
    assert datasheet.worst(list(order), {"min": 2.0}) == 1.0
    assert datasheet.worst(list(order), {}) == 3.0


def test_limits_and_numbers():
    assert datasheet.limit_text({"max": 7.2, "unit": "mW"}) == "≤ 7.20 mW"
    assert datasheet.limit_text({"min": 20, "unit": "mV"}) == "≥ 20.0 mV"
    assert datasheet.limit_text({"stretch": True}) == "none"
    assert datasheet.number(0.099978) == "0.100"
    assert datasheet.number(21.939) == "21.9"
    assert datasheet.number(1234.5) == "1234"
    assert datasheet.number(2e-6) == "2.00e-06"


def test_known_run_gives_known_table(tmp_path):
    results, sources = datasheet.collect([run_folder(tmp_path)], [CONFIG])
    lines = datasheet.row_table(CONFIG, results["driver"], {"driver:spec:power": "over at ff"})
    view = "array extracted, rest schematic"
    assert lines[0] == "| Row | Description | Limit | tt | ss_cold | ff_hot | Status | View |"
    assert lines[2] == f"| `swing` | Swing at 2.7 GHz | ≥ 0.400 V | 0.816 | 0.728 | not run | met | {view} |"
    assert lines[3] == f"| `power` | Power, typical | ≤ 7.20 mW | 5.54 |  | (7.85) | missed, open item | {view} |"
    assert lines[4] == (
        f"| `residual` | Residual after trim, worst of 2 samples | ≤ 1.00 mV | 0.100 | not run |  | met | {view} |"
    )
    assert lines[5] == "| `gain` | Gain | ≥ 20.0 dB | not run | not run | not run | not run, stretch |  |"
    assert sources["driver"] == [tmp_path / "run"]


def test_row_in_no_configuration_fails(tmp_path):
    folder = run_folder(tmp_path, values=VALUES + "stray,tt,1,V,schematic\n")
    with pytest.raises(RunError, match="stray"):
        datasheet.collect([folder], [CONFIG])


def test_value_in_two_runs_fails(tmp_path):
    first = run_folder(tmp_path, name="first")
    second = run_folder(tmp_path, name="second")
    with pytest.raises(RunError, match="two runs"):
        datasheet.collect([first, second], [CONFIG])


def test_missing_status_table_fails(tmp_path):
    with pytest.raises(RunError, match="table.md"):
        datasheet.collect([run_folder(tmp_path, table=None)], [CONFIG])


def test_folder_without_values_fails(tmp_path):
    with pytest.raises(RunError, match="values.csv"):
        datasheet.values_files(tmp_path)


def test_section_replaces_the_marked_part_only(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(f"# Driver\n\nbefore\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    datasheet.write(doc, f"{datasheet.BEGIN}\nnew\n{datasheet.END}\n")
    assert doc.read_text() == f"# Driver\n\nbefore\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nafter\n"


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("# Driver\n")
    with pytest.raises(RunError, match="needs one"):
        datasheet.write(doc, "x")


def test_commit_must_be_a_hash():
    with pytest.raises(RunError, match="commit"):
        datasheet.main(["--commit", "HEAD", "build/signoff"])


# mismatch samples

def sample_run(tmp_path, logs):
    for number, text in logs.items():
        folder = tmp_path / "spec" / "trim" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return tmp_path


def test_summary_of_known_samples(tmp_path):
    run = sample_run(tmp_path, {
        1: "voff_before_mv = -5\nresidual_mv = 0.1\n",
        2: "voff_before_mv = 3\nresidual_mv = 0.3\n",
        3: "voff_before_mv = 1\nresidual_mv = 0.2\n",
    })
    figures, failed = samples.collect(run, 3)
    assert failed == {}
    rows = {row["name"]: row for row in samples.summary(figures)}
    assert rows["voff_before_mv"]["worst"] == -5 and rows["voff_before_mv"]["where"] == 1
    assert rows["voff_before_mv"]["mean"] == pytest.approx(-1 / 3)
    assert rows["residual_mv"]["worst"] == 0.3 and rows["residual_mv"]["where"] == 2
    assert rows["residual_mv"]["sigma"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(-5.0, 4.0), (4.0, -5.0)])
def test_sample_worst_is_the_largest_magnitude_in_both_orders(order):
    figures = {1: {"voff_before_mv": order[0], "residual_mv": 0.1}, 2: {"voff_before_mv": order[1], "residual_mv": 0.1}}
    row = samples.summary(figures)[0]
    assert row["worst"] == -5.0
    assert row["where"] == 1 + order.index(-5.0)


def test_samples_without_figures_are_listed(tmp_path):
    run = sample_run(tmp_path, {
        1: "voff_before_mv = 2\nresidual_mv = 0.1\n",
        2: "trim failed: ngspice run characterise failed\n",
        3: None,
        5: "voff_before_mv = 2\n",
    })
    figures, failed = samples.collect(run, 5)
    assert list(figures) == [1]
    assert sorted(failed) == [2, 3, 4, 5]
    assert failed[4] == "no run folder"
    assert "residual_mv" in failed[5]


def test_samples_beyond_the_count_fail(tmp_path):
    run = sample_run(tmp_path, {1: "voff_before_mv = 2\nresidual_mv = 0.1\n", 2: "voff_before_mv = 2\nresidual_mv = 0.1\n"})
    with pytest.raises(RunError, match="beyond"):
        samples.collect(run, 1)


def test_figure_printed_by_some_samples_only_fails():
    figures = {1: {"voff_before_mv": 2, "residual_mv": 0.1, "residual_static_mv": 0.2}, 2: {"voff_before_mv": 2, "residual_mv": 0.1}}
    with pytest.raises(RunError, match="residual_static_mv"):
        samples.summary(figures)


def test_samples_document_says_what_failed(tmp_path):
    run = sample_run(tmp_path, {1: "voff_before_mv = 2\nresidual_mv = 0.1\n", 2: "bad line\n"})
    doc = tmp_path / "samples.md"
    code = samples.main([str(run), "--count", "2", "--commit", "abc1234", "--command", "signoff sim x", "--doc", str(doc)])
    text = doc.read_text()
    assert code == 1
    assert "1 of 2 samples printed their figures" in text
    assert "- sample 2: " in text
    assert math.isclose(float(text.split("| voff_before_mv | ")[1].split(" |")[0]), 2)


def test_verdicts_drop_the_netlist_and_stretch():
    assert datasheet.verdict("met on the schematic") == "met"
    assert datasheet.verdict("missed on the schematic") == "missed"
    assert datasheet.verdict("measured on the schematic (stretch)") == "measured"
    assert datasheet.verdict("not measured (stretch)") == "not measured"
    assert datasheet.verdict("met") == "met"


def trim_log(folder, text):
    log = folder / "spec" / "trim" / "tt_sample_1" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_trim_kind_follows_what_the_trim_printed(tmp_path):
    static = run_folder(tmp_path, name="static")
    trim_log(static, "voff_before_mv = 2\nresidual_mv = 0.1\n")
    running = run_folder(tmp_path, name="running")
    trim_log(running, "voff_before_mv = 2\nresidual_mv = 0.1\nresidual_static_mv = 0.3\n")
    assert "static offsets" in datasheet.trim_kind([static])
    assert "in operation" in datasheet.trim_kind([running])
    assert datasheet.trim_kind([run_folder(tmp_path, name="none")]) == ""


def test_garbled_trim_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    trim_log(folder, "trim failed: ngspice run characterise failed\n")
    with pytest.raises(RunError):
        datasheet.trim_kind([folder])
