from __future__ import annotations

import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from ulvane import leakage, leakreport

# the value lines of signoff's six runs of the bench leak (run.out) and each run's post.log (post.out), from
# `signoff run signoff/ulvane.toml` on files equal to commit eaab1ef's (its report.json hashes); stored as .out, since
# git ignores .log
CASES = Path(__file__).parent / "cases" / "leakreport"


def copy(tmp_path: Path) -> Path:
    """The cases laid out as signoff leaves them: POINT/run.log and POINT/post.log."""
    target = tmp_path / "leak"
    for case in sorted(CASES.iterdir()):
        (target / case.name).mkdir(parents=True)
        shutil.copy(case / "run.out", target / case.name / "run.log")
        shutil.copy(case / "post.out", target / case.name / "post.log")
    return target


def test_report_has_every_point_and_state(tmp_path):
    text = leakreport.render(leakreport.collect(copy(tmp_path)), "abcdef0", "spec/leak")
    assert "commit abcdef0" in text
    worst_rows = [line for line in text.splitlines() if re.match(r"^\| (tt|ss|ff)_", line)]
    assert len(worst_rows) == 6
    state_rows = [line for line in text.splitlines() if re.match(r"^\| (ul_|df)", line)]
    assert len(state_rows) == len(leakage.CELLS) * len(leakage.STATES)
    assert all(len(row.split("|")) == 12 for row in state_rows)


@pytest.mark.parametrize("name", leakreport.POINTS)
def test_report_ratio_is_what_signoffs_post_script_printed(name, tmp_path):
    printed = dict(line.split(" = ") for line in (CASES / name / "post.out").read_text().splitlines())
    values = leakreport.collect(copy(tmp_path))[name]
    figures = leakage.worst(values, leakreport.point(name)[2])
    assert leakage.significant(figures[leakage.RATIO]) == printed[leakage.RATIO]
    for cell in leakage.CELLS:
        assert leakage.significant(figures[f"{cell}_worst_pa"]) == printed[f"{cell}_worst_pa"]


@pytest.mark.parametrize("name, corner, temp, vdd", [
    ("tt_025C_1v80_temp_25", "tt_025C_1v80", 25.0, 1.80),
    ("ss_100C_1v60_temp_125", "ss_100C_1v60", 125.0, 1.60),
    ("ff_n40C_1v95_temp_-40", "ff_n40C_1v95", -40.0, 1.95),
])
def test_point_reads_corner_temperature_and_vdd(name, corner, temp, vdd):
    assert leakreport.point(name) == (corner, temp, pytest.approx(vdd))


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_025C_1v80_temp_", "nokit_025C_1v80_temp_25", "leak"])
def test_point_refuses_other_names(name):
    with pytest.raises(leakage.LeakageError, match="not a run folder"):
        leakreport.point(name)


def test_missing_point_fails(tmp_path):
    folder = copy(tmp_path)
    shutil.rmtree(folder / "ss_100C_1v60_temp_25")
    with pytest.raises(leakage.LeakageError, match=r"missing \['ss_100C_1v60_temp_25'\]"):
        leakreport.collect(folder)


def test_extra_point_fails(tmp_path):
    folder = copy(tmp_path)
    shutil.copytree(folder / "tt_025C_1v80_temp_25", folder / "tt_025C_1v80_temp_85")
    with pytest.raises(leakage.LeakageError, match=r"not expected \['tt_025C_1v80_temp_85'\]"):
        leakreport.collect(folder)


def test_missing_run_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "ff_n40C_1v95_temp_125" / "run.log").unlink()
    with pytest.raises(leakage.LeakageError, match="run.log"):
        leakreport.collect(folder)


def test_garbled_value_fails(tmp_path):
    folder = copy(tmp_path)
    log = folder / "tt_025C_1v80_temp_125" / "run.log"
    text = log.read_text()
    garbled = re.sub(r"^(ul_dfrsbq_1_q1_clk0_d0_pa\s*=\s*)\S+", r"\g<1>1.2.3", text, flags=re.M)
    assert garbled != text
    log.write_text(garbled)
    with pytest.raises(leakage.LeakageError):
        leakreport.collect(folder)


def test_lost_bit_fails(tmp_path):
    folder = copy(tmp_path)
    log = folder / "ss_100C_1v60_temp_125" / "run.log"
    text = log.read_text()
    lost = re.sub(r"^(dfbbp_1_q1_clk1_d1_q_v\s*=\s*)\S+", r"\g<1>0.0", text, flags=re.M)
    assert lost != text
    log.write_text(lost)
    with pytest.raises(leakage.LeakageError, match="stored bit is lost"):
        leakreport.collect(folder)


@pytest.mark.parametrize("argv", [[], ["x"], ["x", "not-a-commit"], ["x", "abcdef0", "y"]])
def test_usage(argv, capsys):
    assert leakreport.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_main_fails_with_one_line_and_no_report(tmp_path, capsys):
    assert leakreport.main([str(tmp_path / "absent"), "abcdef0"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("leakreport: error:") and captured.err.count("\n") == 1


def fake_run(tmp_path: Path, digest_of: dict[str, bytes], listed: dict[str, bytes]) -> tuple[Path, Path]:
    root = tmp_path / "root"
    for name, content in digest_of.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_bytes(content)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"inputs": {name: hashlib.sha256(content).hexdigest()
                                             for name, content in listed.items()}}))
    return report, root


def test_inputs_that_agree_pass(tmp_path):
    files = {"benches/leak.sp": b"deck\n", "cells/x/x.mag": b"mag\n"}
    report, root = fake_run(tmp_path, files, {**files, "build/views/x.mag": b"rebuilt, not checked\n"})
    leakreport.check_inputs(report, root)


def test_input_changed_since_the_run_fails(tmp_path):
    report, root = fake_run(tmp_path, {"benches/leak.sp": b"deck, edited\n"}, {"benches/leak.sp": b"deck\n"})
    with pytest.raises(leakage.LeakageError, match="another benches/leak.sp"):
        leakreport.check_inputs(report, root)


def test_input_gone_since_the_run_fails(tmp_path):
    report, root = fake_run(tmp_path, {}, {"benches/leak.sp": b"deck\n"})
    with pytest.raises(leakage.LeakageError, match="not in"):
        leakreport.check_inputs(report, root)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"inputs": {}}', '{"verdict": "OPEN"}'])
def test_garbled_report_json_fails(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(leakage.LeakageError):
        leakreport.check_inputs(report, tmp_path)


def test_missing_report_json_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="report.json"):
        leakreport.check_inputs(tmp_path / "report.json", tmp_path)
