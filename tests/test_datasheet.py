import decimal
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meadow import characterise, cli
from meadow.datasheet import plots, sources, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the small run, written from the project's root as make datasheet is."""
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path


def write(case, *extra, report=None, values=None):
    if report is not None:
        shutil.copyfile(CASES / "reports" / report, case / "run" / "report.json")
    if values is not None:
        shutil.copyfile(CASES / "values" / values, case / "run" / "spec" / "values.csv")
    output = case / "doc" / "datasheet_csa.md"
    arguments = ["datasheet", "--report", str(case / "run" / "report.json"), "--config", str(CASES / "csa.toml"),
                 "--pending", str(CASES / "pending"), "--characterised", str(case / "characterise"), "--no-plots",
                 "--output", str(output)] + list(extra)
    status = cli.main(arguments)
    return status, output


def spec_row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| `{name}` |") and "|---" not in line]
    assert found, f"no row {name}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# WRITTEN
def test_datasheet_of_the_small_run(case):
    status, output = write(case)
    assert status == 0
    text = output.read_text()
    first = text.splitlines()[0]
    assert first.startswith("Written by `python3 -m meadow datasheet --report ")
    assert "(SIGNOFF OPEN)" in first and "tree at commit " in first
    assert "the 1 inputs that the report records match the tree" in first

    cells = spec_row(text, "sensitivity")
    assert cells[3:6] == ["13.5", "11.7", "15.4"]
    assert cells[6] == "11.7 (ss)" and cells[7] == "0.45" and cells[9] == "met" and cells[10] == "pass"
    # gain prints twice at tt, and the lower one is the worse against a min
    assert spec_row(text, "gain")[3] == "131.5"
    assert spec_row(text, "enc")[9:] == ["not measured", "pending"]
    assert "| in | inout |" in text
    assert "`csa:spec:enc`" in text and "`meadow:view:lef`" in text and "mux4" not in text
    assert "No characterisation is shown" in text
    assert "left out of this edition (--no-plots)" in text


def test_no_plots_is_a_documented_option():
    result = subprocess.run([sys.executable, "-m", "meadow", "datasheet", "--help"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert "--no-plots" in result.stdout and "ngspice reruns" in result.stdout


# LIMITS
def test_exactly_at_each_limit_is_met_with_zero_margin(case):
    status, output = write(case, values="at_limits.csv")
    assert status == 0
    text = output.read_text()
    for name, worst in (("sensitivity", "18.75 (tt)"), ("current", "5 (ff)"), ("gain", "60 (ff)")):
        cells = spec_row(text, name)
        assert cells[6] == worst
        assert cells[7:10] == ["0", "0", "met"], name


def test_just_past_a_max_is_missed(case):
    status, output = write(case, values="past_max.csv")
    assert status == 0
    text = output.read_text()
    assert spec_row(text, "sensitivity")[6:10] == ["18.7501 (tt)", "-0.0001", "-0.000533", "missed"]
    assert spec_row(text, "current")[6:10] == ["5.0001 (ff)", "-0.0001", "-0.002", "missed"]
    assert "sensitivity and current are missed" in text


def test_just_past_a_min_is_missed(case):
    status, output = write(case, values="past_min.csv")
    assert status == 0
    text = output.read_text()
    assert spec_row(text, "sensitivity")[6:10] == ["11.2499 (ss)", "-0.0001", "-0.000889", "missed"]
    assert spec_row(text, "gain")[6:10] == ["59.9999 (ff)", "-0.0001", "-0.000167", "missed"]


def test_margin_at_and_past_each_limit():
    row = sources.Row("r", "b.f", "", "", decimal.Decimal("1"), decimal.Decimal("2"), False, None, None, None, "")
    for text, met in (("2", True), ("2.000001", False), ("1", True), ("0.999999", False)):
        margin = spec.margin(row, value(text))
        assert margin.met is met, text
        assert (margin.amount == 0) is met


def value(text, where="tt"):
    return sources.Value("r", where, text, "", "layout", 0)


def test_least_and_greatest_in_both_orders():
    low, high = value("13.1"), value("14.2")
    for values in ([low, high], [high, low]):
        assert spec.least(values) is low
        assert spec.greatest(values) is high


def test_worst_in_both_orders():
    ceiling = sources.Row("r", "b.f", "", "", None, decimal.Decimal("5"), False, None, None, None, "")
    floor = sources.Row("r", "b.f", "", "", decimal.Decimal("1"), None, False, None, None, None, "")
    low, high = value("2", "tt"), value("3", "ss")
    for values in ([low, high], [high, low]):
        assert spec.worst(ceiling, values).value is high
        assert spec.worst(floor, values).value is low


def test_samples_in_both_orders(case):
    for values in (None, "samples_reversed.csv"):
        status, output = write(case, values=values)
        assert status == 0
        cells = spec_row(output.read_text(), "sensitivity_mc")
        assert cells[3] == "least 13.1, greatest 14.2 of 3 samples"
        assert cells[6] == ("13.1 (tt sample 1)" if values is None else "13.1 (tt sample 3)")


# STALE INPUTS
def test_stale_inputs_are_named_on_the_first_line(case):
    status, output = write(case, report="stale.json")
    assert status == 0
    text = output.read_text()
    first = text.splitlines()[0]
    assert "STALE: 2 of the 2 inputs" in first
    assert "tests/cases/datasheet/deck.sp (changed)" in first and "tests/cases/datasheet/gone.sp (missing)" in first
    assert "## Stale inputs" in text


# REFUSED
@pytest.mark.parametrize("report, message", [
    ("not_json.json", "not JSON"),
    ("no_inputs.json", "no inputs"),
    ("no_spec.json", "no spec check"),
    ("other_cell.json", "the report of mux4, not of csa"),
])
def test_a_garbled_report_fails(case, capsys, report, message):
    status, output = write(case, report=report)
    assert status == 2
    error = capsys.readouterr().err
    assert "report.json" in error and message in error
    assert not output.exists()


def test_a_missing_report_fails(case, capsys):
    (case / "run" / "report.json").unlink()
    status, output = write(case)
    assert status == 2
    assert "report.json: no such file" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("values, message", [
    ("short_line.csv", "values.csv:9: unparsed line"),
    ("not_a_number.csv", "values.csv:9: '4.45x' is not a number"),
    ("bad_header.csv", "values.csv:1: the header"),
    ("missing_sample.csv", "row sensitivity_mc holds 2 samples"),
])
def test_a_garbled_values_file_fails(case, capsys, values, message):
    status, output = write(case, values=values)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_a_missing_values_file_fails(case, capsys):
    (case / "run" / "spec" / "values.csv").unlink()
    status, _ = write(case)
    assert status == 2
    assert "values.csv: no such file" in capsys.readouterr().err


def test_a_missing_run_log_fails(case, capsys):
    (case / "run" / "spec" / "noise" / "ss" / "run.log").unlink()
    status, _ = write(case)
    assert status == 2
    assert "noise/ss/run.log: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("ports, message", [("no_ports.md", "no Ports section"),
                                            ("wrong_ports.md", "the port table lists in out")])
def test_a_missing_port_table_fails(case, capsys, ports, message):
    status, _ = write(case, "--ports", str(CASES / ports))
    assert status == 2
    assert message in capsys.readouterr().err


def test_a_garbled_pending_line_fails(case, capsys):
    status, _ = write(case, "--pending", str(CASES / "pending_garbled"))
    assert status == 2
    assert "pending_garbled:2: unparsed line" in capsys.readouterr().err


def test_a_characterisation_without_its_record_fails(case, capsys):
    (case / "characterise").mkdir()
    status, _ = write(case)
    assert status == 2
    assert "characterise/run.json: no such file" in capsys.readouterr().err


# RERUNS
def rerun_copy(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "rerun", run)
    return run


def rerun(run, work, inserts=((".endc", ["wrdata b.txt v(b)"]),)):
    return plots.rerun(run, run / "spiceinit", list(inserts), ["b.txt"], work)


def test_a_rerun_gives_the_waveform(tmp_path):
    run = rerun_copy(tmp_path)
    time, volts = rerun(run, tmp_path / "work")["b.txt"]
    assert len(time) > 10 and abs(volts[-1] - 0.981676) < 1e-5


def test_a_rerun_that_prints_other_figures_fails(tmp_path):
    run = rerun_copy(tmp_path)
    (run / "run.log").write_text("settled_mv = 990\n")
    with pytest.raises(sources.DatasheetError, match="printed settled_mv = 981.676 against 990"):
        rerun(run, tmp_path / "work")


def test_a_rerun_with_an_ngspice_error_fails(tmp_path):
    run = rerun_copy(tmp_path)
    deck = run / "run.sp"
    deck.write_text(deck.read_text().replace("tran 10n 5u", "tran 10n 5u\nlet broken = nosuchvector * 2"))
    with pytest.raises(sources.DatasheetError, match="failed"):
        rerun(run, tmp_path / "work")


def test_a_rerun_without_its_marker_fails(tmp_path):
    run = rerun_copy(tmp_path)
    with pytest.raises(sources.DatasheetError, match="0 lines 'setplot noise2'"):
        rerun(run, tmp_path / "work", [("setplot noise2", ["wrdata b.txt v(b)"])])


def test_a_rerun_without_its_waveform_fails(tmp_path):
    run = rerun_copy(tmp_path)
    with pytest.raises(sources.DatasheetError, match="b.txt: no such file"):
        rerun(run, tmp_path / "work", [(".endc", ["echo nothing written"])])


# CHARACTERISATION
def test_a_characterisation_is_shown_where_present(case):
    shutil.copytree(CASES / "characterise", case / "characterise")
    status, output = write(case)
    assert status == 0
    text = output.read_text()
    assert "No characterisation is shown" not in text
    assert f"({case / 'characterise' / 'run.json'}), run at commit {'0' * 40}" in text
    assert "| mismatch | `signoff sim tests/cases/datasheet/csa.toml mismatch` | 1 | 1.0 |" in text
    cells = spec_row(text.split("### Mismatch")[1], "sensitivity_mc")
    assert cells[3] == "least 11.2, greatest 14.0 of 4 samples"
    assert cells[6:10] == ["11.2 (tt sample 2)", "-0.05", "-0.444", "missed"]
    assert "| 100 | 7.9 | 12.7 | 5.5 |" in text
    assert "| `peak_30ke_mv` | mV | 421 | 357 | 497 |" in text
    assert "| `leak_sweep.shift_10na_mv` | `leak.shift_10na_mv` | ss | 1.7 | 1.7 |" in text


def test_a_characterisation_with_a_missing_log_fails(case, capsys):
    shutil.copytree(CASES / "characterise", case / "characterise")
    (case / "characterise" / "pulses" / "spec" / "pulses" / "ff" / "run.log").unlink()
    status, _ = write(case)
    assert status == 2
    assert "pulses/ff/run.log: no such file" in capsys.readouterr().err


def test_a_characterisation_with_fewer_samples_than_its_record_fails(case, capsys):
    shutil.copytree(CASES / "characterise", case / "characterise")
    record = case / "characterise" / "run.json"
    record.write_text(record.read_text().replace('"samples": 4', '"samples": 300'))
    status, _ = write(case)
    assert status == 2
    assert "row sensitivity_mc holds 4 samples, not samples 1 to 300" in capsys.readouterr().err


# TREE STATE
def test_uncommitted_changes_leave_out_the_datasheet_itself(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    git("add", "deck.sp")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "deck")
    own = [tmp_path / "doc" / "sheet.md", tmp_path / "doc" / "sheet"]
    (tmp_path / "doc" / "sheet").mkdir(parents=True)
    (tmp_path / "doc" / "sheet.md").write_text("written\n")
    (tmp_path / "doc" / "sheet" / "plot.png").write_bytes(b"png")
    assert characterise.tree_state(tmp_path, own)[1] is False
    (tmp_path / "deck.sp").write_text("title\n* changed\n.end\n")
    assert characterise.tree_state(tmp_path, own)[1] is True
