from __future__ import annotations

import math
import os
import shutil
import re
import stat
import time
from pathlib import Path

import pytest

from ulvane import spice

# each NAME.out is ngspice 45's output (ngspice -b) on NAME.sp beside it; stepping_*.out and title.out were
# recorded through spice.run, so under the kit's ngbehavior=hsa
CASES = Path(__file__).parent / "cases" / "spice"
RC = (CASES / "rc.sp").read_text()
GOOD = (CASES / "rc.out").read_text()
MEASURES = ("t_d", "t_out", "v_end", "rc_end")
STEPPING = ("v_end", "stepping_end")


def replace_value(text: str, name: str, value: str) -> str:
    new, count = re.subn(rf"^{name} .*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return new


def without(text: str, name: str) -> str:
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


def fake_ngspice(tmp_path: Path, body: str) -> str:
    path = tmp_path / "bin" / "ngspice"
    path.parent.mkdir(exist_ok=True)
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def ended(pid: int) -> bool:
    """The process is gone or a zombie, within 100 looks 10 ms apart."""
    for _ in range(100):
        try:
            if Path(f"/proc/{pid}/stat").read_text().split(") ")[1].startswith("Z"):
                return True
        except FileNotFoundError:
            return True
        time.sleep(0.01)
    return False


def test_good_output_parses():
    values = spice.parse(GOOD, 0, MEASURES, "rc")
    assert values == {"t_d": 6.932514e-10, "t_out": 1.718251e-09, "v_end": 1.787563, "rc_end": 1.0}
    assert list(values) == list(MEASURES)


def test_only_the_measure_is_read_from_a_trig_targ_line():
    # "t_d = 6.932514e-10 targ= 1.718251e-09 trig= 1.025000e-09": the figure, not the targ time
    assert spice.parse(GOOD, 0, ["t_d"], "rc") == {"t_d": 6.932514e-10}


def test_names_are_matched_whatever_their_case():
    text = GOOD.replace("rc_end = 1", "RC_End = 1")
    assert spice.parse(text, 0, MEASURES, "rc")["rc_end"] == 1.0


@pytest.mark.parametrize("line", [
    "Error: measure  t_d  find(AT) : out of interval",
    "could not find a valid modelname",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.0e-09, timestep = 1.25e-22: trouble with node \"out\"",
    "tran simulation(s) aborted",
    " meas tran t_out when v(out)=0.9 rise=1 failed!",
    "Warning: singular matrix:  check node out",
    "Error: no such vector v(nosuch)",
    "Fatal error in tran",
    "Error: unknown subckt: x1 out 0 nosuch_cell",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Circuit: failed receiver probe",
])
def test_failure_line_fails(line):
    lines = GOOD.splitlines()
    text = "\n".join(lines[:20] + [line] + lines[20:])
    with pytest.raises(spice.SpiceError, match="rc: ngspice: "):
        spice.parse(text, 0, MEASURES, "rc")


@pytest.mark.parametrize("case, returncode, reason", [
    ("never", 0, r"out of interval .*; measure t_low is missing$"),
    ("unknown_subckt", 1, r"exited with 1; ngspice: Error: unknown subckt: x1 out 0 nosuch_cell"),
    ("bad_model", 1, r"exited with 1; .*could not find a valid modelname"),
    ("stepping_none", 1, r"exited with 1; ngspice: Warning: Dynamic gmin stepping failed \| "
                         r"Warning: True gmin stepping failed \| Warning: source stepping failed \| \.\.\.; "
                         r"measure v_end is missing$"),
])
def test_stored_failures_fail(case, returncode, reason):
    output = (CASES / f"{case}.out").read_text()
    measures = {"never": ("v_end", "t_low", "never_end"), "stepping_none": STEPPING}.get(case, ("t_d",))
    with pytest.raises(spice.SpiceError, match=reason):
        spice.parse(output, returncode, measures, case)


@pytest.mark.parametrize("case", ["unknown_subckt", "bad_model"])
def test_error_lines_fail_even_with_exit_zero(case):
    with pytest.raises(spice.SpiceError, match=f"^{case}: ngspice: Error"):
        spice.parse((CASES / f"{case}.out").read_text(), 0, ["t_d"], case)


@pytest.mark.parametrize("case, v_end", [("stepping_source", 0.9934344), ("stepping_optran", -1.769292)])
def test_a_way_to_the_operating_point_that_gave_up_before_another_got_there_passes(case, v_end):
    """Real output: gmin stepping fails, then source stepping (or, after it fails too, the transient op) gets there."""
    output = (CASES / f"{case}.out").read_text()
    assert "Warning: Dynamic gmin stepping failed" in output and "Warning: True gmin stepping failed" in output
    assert spice.parse(output, 0, STEPPING, case) == {"v_end": v_end, "stepping_end": 1.0}


@pytest.mark.parametrize("failed", ["Warning: spice3 gmin stepping failed", "Warning: Last gmin step failed",
                                    "Warning: gmin step failed"])
@pytest.mark.parametrize("converged", ["Note: Source stepping completed", "Note: True gmin stepping completed",
                                       "Note: spice3 gmin stepping completed", "Note: Dynamic gmin stepping completed"])
def test_other_stepping_lines_are_excused_too(failed, converged):
    """Lines set into a recorded output: "spice3 gmin stepping failed" is what a real run printed under
    .options gminsteps=10; the rest are texts from `strings` on the ngspice 45 binary, with the Warning: and Note:
    that ngspice puts before them."""
    lines = (CASES / "stepping_source.out").read_text().splitlines()
    at = lines.index("Note: Source stepping completed")
    text = "\n".join(lines[:at] + [failed, converged] + lines[at + 1:])
    assert spice.parse(text, 0, STEPPING, "stepping_source")["v_end"] == 0.9934344


def test_no_way_to_the_operating_point_fails_even_with_exit_zero():
    """Real output: every way gives up and the transient fails; the stepping lines are named with the rest."""
    output = (CASES / "stepping_none.out").read_text()
    stepping = r"Warning: Dynamic gmin stepping failed \| Warning: True gmin stepping failed \| Warning: source"
    with pytest.raises(spice.SpiceError, match=rf"^stepping_none: ngspice: {stepping} stepping failed \|"):
        spice.parse(output + "v_end = -1.0\n", 0, STEPPING, "stepping_none")
    assert spice.error_lines(output)[3:8] == ["Error: Transient op failed, timestep too small",
                                              "Error: The operating point could not be simulated successfully.",
                                              "Transient solution failed -",
                                              'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with '
                                              'node "b"',
                                              "tran simulation(s) aborted"]


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 1.0e-10, timestep = 1.25e-22: trouble with node "b"',
    "tran simulation(s) aborted",
    "Error: iteration limit reached",
    "Warning: source stepping failed",
])
def test_a_failure_after_the_operating_point_was_found_fails(line):
    # printed after "Source stepping completed": the stepping lines before it stay excused
    text = (CASES / "stepping_source.out").read_text() + line + "\n"
    with pytest.raises(spice.SpiceError, match=f"^stepping_source: ngspice: {re.escape(line)}$"):
        spice.parse(text, 0, STEPPING, "stepping_source")


@pytest.mark.parametrize("line", [
    "Error: no convergence in gmin stepping",
    "Warning: source stepping failed: trouble with node b",
    "Warning: gmin stepping failed twice",
    "Warning: singular matrix:  check node b",
])
def test_an_unknown_stepping_line_fails_though_the_operating_point_was_found(line):
    """Lines made up for the test: none of these is one of ngspice 45's stepping texts."""
    lines = (CASES / "stepping_source.out").read_text().splitlines()
    at = lines.index("Note: Source stepping completed")
    text = "\n".join(lines[:at] + [line] + lines[at:])
    with pytest.raises(spice.SpiceError, match=f"^stepping_source: ngspice: {re.escape(line)}$"):
        spice.parse(text, 0, STEPPING, "stepping_source")


def test_the_operating_point_found_without_a_measure_fails():
    text = without((CASES / "stepping_source.out").read_text(), "v_end")
    with pytest.raises(spice.SpiceError, match="^stepping_source: measure v_end is missing$"):
        spice.parse(text, 0, STEPPING, "stepping_source")


TITLE_LINE = "Circuit: failed receiver probe: an error in the title of an rc that runs well"


def test_words_in_the_echoed_title_do_not_fail():
    """Real output of a deck titled "Failed receiver probe: an error in the title ..."."""
    output = (CASES / "title.out").read_text()
    assert TITLE_LINE in output.splitlines()
    assert spice.parse(output, 0, ("t_d", "title_end"), "title") == {"t_d": 6.932514e-10, "title_end": 1.0}


@pytest.mark.parametrize("line", [
    "Error: measure  t_d  trig(TRIG) : out of interval",
    TITLE_LINE,
    TITLE_LINE.removeprefix("Circuit: "),
    " " + TITLE_LINE,
])
def test_the_titles_words_anywhere_else_fail(line):
    lines = (CASES / "title.out").read_text().splitlines()
    at = lines.index(TITLE_LINE) + 1
    text = "\n".join(lines[:at] + [line] + lines[at:])
    with pytest.raises(spice.SpiceError, match=f"^title: ngspice: {re.escape(line.strip())}$"):
        spice.parse(text, 0, ("t_d", "title_end"), "title")


@pytest.mark.parametrize("code", [1, 2, -9])
def test_nonzero_exit_fails(code):
    with pytest.raises(spice.SpiceError, match=f"^rc: ngspice exited with {code}$"):
        spice.parse(GOOD, code, MEASURES, "rc")


@pytest.mark.parametrize("garbled", ["1.8e+0x", "nan", "-nan", "inf", "1.8.0", "1,8", "--1.0", "e+00", "failed"])
def test_garbled_number_fails(garbled):
    with pytest.raises(spice.SpiceError, match=re.escape(f"v_end = {garbled!r} is not a number")):
        spice.parse(replace_value(GOOD, "v_end", garbled), 0, MEASURES, "rc")


def test_garbled_trig_time_fails():
    text = GOOD.replace("trig=  1.025000e-09", "trig=  nan")
    with pytest.raises(spice.SpiceError, match="t_d's trig = 'nan' is not a number"):
        spice.parse(text, 0, MEASURES, "rc")


@pytest.mark.parametrize("line", ["v_end = 1.787563 e+00", "v_end = 1.787563e+00 V", "v_end ="])
def test_a_measure_line_not_understood_fails(line):
    with pytest.raises(spice.SpiceError, match="not understood"):
        spice.parse(replace_value(GOOD, "v_end", "x").replace("v_end = x", line), 0, MEASURES, "rc")


def test_measure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="t_out is printed twice"):
        spice.parse(GOOD + "t_out = 1.718251e-09\n", 0, MEASURES, "rc")
    with pytest.raises(spice.SpiceError, match="t_out is printed 3 times"):
        spice.parse(GOOD + "t_out = 1.7e-09\nt_out = 1.7e-09\n", 0, MEASURES, "rc")


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="^rc: measure t_out is missing$"):
        spice.parse(without(GOOD, "t_out"), 0, MEASURES, "rc")
    with pytest.raises(spice.SpiceError, match="measures t_d, t_out, v_end, rc_end and 1 more are missing"):
        spice.parse("Note: nothing measured\n", 0, MEASURES + ("t_rise",), "rc")


def test_a_failed_or_doubled_figure_fails():
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.parse("check_bout_at_11ns = failed\n", 0, ["check_bout_at_11ns"], "check")
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse("check_bout_at_11ns = 0.7\ncheck_bout_at_11ns = 0.7\n", 0, ["check_bout_at_11ns"], "check")
    assert spice.parse("check_bout_at_11ns =  7.04e-01\n", 0, ["check_bout_at_11ns"], "check") == {
        "check_bout_at_11ns": 0.704}


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="ngspice printed nothing"):
        spice.parse("\n", 0, MEASURES, "rc")


@pytest.mark.parametrize("measures, reason", [
    ((), "no measures named"),
    (("t_d", "T_out"), "'T_out' is not a lower-case SPICE name"),
    (("t_d", "v(out)"), "'v\\(out\\)' is not a lower-case SPICE name"),
    (("t_d", "t_d"), "measure t_d named twice"),
])
def test_measure_names_are_checked(measures, reason):
    with pytest.raises(spice.SpiceError, match=reason):
        spice.Deck(RC, measures)
    with pytest.raises(spice.SpiceError, match=reason):
        spice.parse(GOOD, 0, measures, "rc")


@pytest.mark.parametrize("name", ["runs/rc.sp", "ngspice.out", ""])
def test_deck_file_name_is_checked(name):
    with pytest.raises(spice.SpiceError, match="can't be a deck's file name"):
        spice.Deck(RC, MEASURES, name)


def test_fill_replaces_every_field():
    assert spice.fill("R1 in out @R@\nC1 out 0 @C@\n", {"R": "10k", "C": "100f"}, "rc.sp") == \
        "R1 in out 10k\nC1 out 0 100f\n"


def test_fill_with_an_unknown_field_fails():
    with pytest.raises(spice.SpiceError, match="^rc.sp has no field @L@$"):
        spice.fill("R1 in out @R@\nC1 out 0 @C@\n", {"R": "10k", "C": "100f", "L": "1n"}, "rc.sp")


def test_fill_with_a_field_left_over_fails():
    with pytest.raises(spice.SpiceError, match="^rc.sp: fields left unfilled: @C@ @VDD2@$"):
        spice.fill("R1 in out @R@\nC1 out 0 @C@\nV1 vdd 0 @VDD2@\n", {"R": "10k"}, "rc.sp")


def test_fill_with_a_value_over_two_lines_fails():
    with pytest.raises(spice.SpiceError, match="@R@ runs over more than one line"):
        spice.fill("R1 in out @R@\n", {"R": "10k\n.include other.sp"}, "rc.sp")


def test_one_thread_deck_is_accepted():
    spice.check_threads(RC, "rc.sp")
    spaced = RC.replace(".control\n", ".control\n* one thread\n").replace("num_threads=1", "num_threads = 1")
    spice.check_threads(spaced, "rc.sp")


@pytest.mark.parametrize("change, reason", [
    (("set num_threads=1\n", ""), "does not begin with 'set num_threads=1'"),
    (("set num_threads=1\n", "* set num_threads=1\n"), "does not begin with 'set num_threads=1'"),
    (("set num_threads=1\n", "set num_threads=2\n"), "'set num_threads=2'; a run takes one thread"),
    (("set num_threads=1\n", "tran 1p 6n 0 1p\nset num_threads=1\n"), "does not begin with 'set num_threads=1'"),
    (("set num_threads=1\n", "set num_threads=1\nset num_threads=4\n"), "'set num_threads=4'"),
    (("set num_threads=1\n", "set num_threads=1\nset noaskquit num_threads=4\n"), "'set noaskquit num_threads=4'"),
    (("set num_threads=1\n", "set num_threads=1 noaskquit\n"), "does not begin with 'set num_threads=1'"),
    (("set num_threads=1\n", "set num_threads=\n"), "'set num_threads='; a run takes one thread"),
    ((".control", "* no control block"), "no .control block"),
])
def test_deck_without_one_thread_is_refused(tmp_path, change, reason):
    deck = spice.Deck(RC.replace(*change, 1), MEASURES, "rc.sp")
    with pytest.raises(spice.SpiceError, match=reason):
        spice.run(tmp_path / "run", deck, 10, ngspice=fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\n'))
    assert not (tmp_path / "run").exists()


def test_run_in_its_folder_with_a_fake_ngspice(tmp_path):
    ngspice = fake_ngspice(tmp_path, f'echo "$@" > args\npwd > cwd\ncat - > stdin\ncat "{CASES / "rc.out"}"\n')
    result = spice.run(tmp_path / "run", spice.Deck(RC, MEASURES, "rc.sp"), 10, ngspice=ngspice)
    assert result.values["t_d"] == 6.932514e-10
    assert result.output == tmp_path / "run" / "ngspice.out" and result.output.read_text() == GOOD
    assert (tmp_path / "run" / "rc.sp").read_text() == RC
    assert (tmp_path / "run" / "args").read_text() == "-b rc.sp\n"
    assert (tmp_path / "run" / "cwd").read_text() == f"{tmp_path / 'run'}\n"
    assert (tmp_path / "run" / "stdin").read_text() == ""


def test_a_stderr_line_does_not_split_a_measure_line(tmp_path):
    # 4096 bytes of stdout buffer end after "t_d = 6"; a model warning on stderr then lands inside the line
    body = ("awk 'BEGIN { printf \"%*s\\n\", 7, \"x\"; for (i = 0; i < 371; i++) print \"filler....\"; "
            "printf \"t_d = 6.1\"; printf \"\\nWarning: model\\n\" > \"/dev/stderr\"; print \"932514e-09\" }'\n")
    ngspice = fake_ngspice(tmp_path, body)
    result = spice.run(tmp_path / "run", spice.Deck(RC, ["t_d"], "rc.sp"), 10, ngspice=ngspice)
    assert result.values["t_d"] == 6.1932514e-09


def test_run_without_stdbuf_fails(tmp_path, monkeypatch):
    ngspice = fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\n')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(spice.SpiceError, match="stdbuf is not on PATH"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10, ngspice=ngspice)


def test_run_with_a_nonzero_exit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\nexit 3\n')
    with pytest.raises(spice.SpiceError, match=r"^rc run: ngspice exited with 3$"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10, ngspice=ngspice, where="rc run")


def test_run_sets_the_kits_ngspice_behaviour_in_its_folder(tmp_path):
    ngspice = fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\n')
    spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10, ngspice=ngspice)
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    spice.run(tmp_path / "plain", spice.Deck(RC, MEASURES), 10, ngspice=ngspice, behaviour=None)
    assert not (tmp_path / "plain" / ".spiceinit").exists()


def test_run_in_a_folder_with_a_spiceinit_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / ".spiceinit").write_text("set ngbehavior=ps\n")
    ngspice = fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\n')
    with pytest.raises(spice.SpiceError, match="spiceinit is there already"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10, ngspice=ngspice)


def test_run_in_a_used_folder_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\n')
    spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10, ngspice=ngspice)
    with pytest.raises(spice.SpiceError, match="is there already; each run needs a folder of its own"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10, ngspice=ngspice)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 10)
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "stdbuf").symlink_to(shutil.which("stdbuf", path=os.defpath) or "/usr/bin/stdbuf")
    with pytest.raises(spice.SpiceError, match="ngspice did not start"):
        spice.run(tmp_path / "run2", spice.Deck(RC, MEASURES), 10, ngspice=str(tmp_path / "bin" / "ngspice"))


def test_run_over_the_time_limit_fails_and_ends_ngspice(tmp_path):
    # the fake leaves a child, as ngspice's own helpers would: it must end too
    ngspice = fake_ngspice(tmp_path, f'sleep 30 &\necho $! > child\ncat "{CASES / "rc.out"}"\nwait\n')
    with pytest.raises(spice.SpiceError, match=r"^run: ngspice ran over 1 s$"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), 1, ngspice=ngspice, where="run")
    assert ended(int((tmp_path / "run" / "child").read_text()))
    output = (tmp_path / "run" / "ngspice.out").read_text()
    assert output.endswith("\nError: ulvane.spice ended ngspice after 1 s, its time limit\n")
    with pytest.raises(spice.SpiceError, match="ended ngspice after 1 s"):
        spice.parse(output, 0, MEASURES, "run")


@pytest.mark.parametrize("timeout", [0, -1, math.nan, math.inf])
def test_a_time_limit_that_is_no_limit_fails(tmp_path, timeout):
    ngspice = fake_ngspice(tmp_path, f'cat "{CASES / "rc.out"}"\n')
    with pytest.raises(spice.SpiceError, match="a run needs a finite one"):
        spice.run(tmp_path / "run", spice.Deck(RC, MEASURES), timeout, ngspice=ngspice)


@pytest.mark.slow
def test_slow_a_crossing_that_never_comes_fails_naming_the_measure(tmp_path):
    # ngspice exits 0 here, with a note in place of t_low's line: a 0 stalled at 0.72 V
    deck = spice.Deck((CASES / "never.sp").read_text(), ("v_end", "t_low", "never_end"), "never.sp")
    with pytest.raises(spice.SpiceError, match="measure t_low is missing") as error:
        spice.run(tmp_path, deck, 10)
    assert "exited" not in str(error.value) and "out of interval" in str(error.value)
    assert "v_end               =  7.2027" in (tmp_path / "ngspice.out").read_text()


@pytest.mark.slow
def test_slow_delay_is_counted_from_the_edge_not_from_zero(tmp_path):
    values = spice.run(tmp_path, spice.Deck(RC, MEASURES, "rc.sp"), 10).values
    # 1.8 V ramp over 50 ps from 1.00 ns into 10 kohm and 100 fF; both crossings at 0.9 V
    rc, ramp, start = 10e3 * 100e-15, 50e-12, 1e-9
    trig = start + ramp / 2
    targ = start + rc * math.log(2 * rc / ramp * math.expm1(ramp / rc))
    assert values["t_d"] == pytest.approx(targ - trig, rel=1e-4)
    assert values["t_d"] == pytest.approx(rc * math.log(2), rel=1e-3)
    assert values["t_out"] == pytest.approx(targ, rel=1e-4)
    assert values["t_out"] - values["t_d"] == pytest.approx(trig, rel=1e-4)


@pytest.mark.slow
@pytest.mark.parametrize("case, reason", [
    ("unknown_subckt", "exited with 1; ngspice: Error: unknown subckt"),
    ("bad_model", "exited with 1; .*could not find a valid modelname"),
])
def test_slow_ngspice_errors_fail(tmp_path, case, reason):
    with pytest.raises(spice.SpiceError, match=reason):
        spice.run(tmp_path, spice.Deck((CASES / f"{case}.sp").read_text(), ["t_d"], f"{case}.sp"), 10)


@pytest.mark.slow
@pytest.mark.parametrize("case, measures", [
    ("stepping_source", STEPPING), ("stepping_optran", STEPPING), ("title", ("t_d", "title_end")),
])
def test_slow_runs_that_only_look_failed_pass(tmp_path, case, measures):
    result = spice.run(tmp_path, spice.Deck((CASES / f"{case}.sp").read_text(), measures, f"{case}.sp"), 10)
    assert result.output.read_text() == (CASES / f"{case}.out").read_text()


@pytest.mark.slow
def test_slow_no_way_to_the_operating_point_fails(tmp_path):
    deck = spice.Deck((CASES / "stepping_none.sp").read_text(), STEPPING, "stepping_none.sp")
    with pytest.raises(spice.SpiceError, match="exited with 1; ngspice: Warning: Dynamic gmin stepping failed"):
        spice.run(tmp_path, deck, 10)


@pytest.mark.slow
def test_slow_garbled_number_fails(tmp_path):
    deck = spice.Deck((CASES / "garbled.sp").read_text(), ("t_d", "v_half"), "garbled.sp")
    with pytest.raises(spice.SpiceError, match=r"^\S+: v_half = '1.8e\+0x' is not a number$"):
        spice.run(tmp_path, deck, 10)


@pytest.mark.slow
def test_slow_run_over_the_time_limit_fails(tmp_path):
    deck = spice.Deck((CASES / "slow.sp").read_text(), ["t_d"], "slow.sp")
    with pytest.raises(spice.SpiceError, match="ngspice ran over 1 s"):
        spice.run(tmp_path, deck, 1)
    assert "t_d " not in (tmp_path / "ngspice.out").read_text()


def test_run_each_lists_the_failures_in_order():
    def fails(name):
        def call():
            raise spice.SpiceError(f"{name} failed")
        return call

    calls = [fails("first"), lambda: None, fails("third")]
    assert spice.run_each(calls, 2) == ["first failed", "third failed"]
    assert spice.run_each(list(reversed(calls)), 1) == ["third failed", "first failed"]
    assert spice.run_each([lambda: None], 1) == []
    with pytest.raises(spice.SpiceError, match="-j must be at least 1"):
        spice.run_each(calls, 0)


def test_run_each_lets_other_errors_through():
    def broken():
        raise ValueError("not a simulation failure")

    with pytest.raises(ValueError):
        spice.run_each([broken], 1)


def test_mark_lines_are_timed_in_order_with_ngspice_processor_time(tmp_path):
    body = (f'echo "ulvane_mark first"\ni=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\necho "ulvane_mark second"\n'
            f'cat "{CASES / "rc.out"}"\n')
    ngspice = fake_ngspice(tmp_path, body)
    result = spice.run(tmp_path / "run", spice.Deck(RC, MEASURES, "rc.sp"), 30, ngspice=ngspice)
    assert [mark.name for mark in result.marks] == ["first", "second"]
    first, second = result.marks
    assert 0 <= first.wall_s <= second.wall_s <= result.seconds
    assert second.cpu_s - first.cpu_s > 0.05
    assert "ulvane_mark second\n" in result.output.read_text()


def test_a_line_that_only_contains_a_mark_is_not_one(tmp_path):
    body = f'echo "note: ulvane_mark first"\necho "ulvane_mark two words"\ncat "{CASES / "rc.out"}"\n'
    ngspice = fake_ngspice(tmp_path, body)
    result = spice.run(tmp_path / "run", spice.Deck(RC, MEASURES, "rc.sp"), 10, ngspice=ngspice)
    assert result.marks == ()


def test_the_error_words_are_the_patterns_own_and_each_is_caught_in_a_long_output():
    assert all(word and word.isascii() and "\\" not in word and word == word.lower() for word in spice.ERROR_WORDS)
    filler = "p0s1r2k3de1_d = 1.0e-10\n" * 20000
    for word in spice.ERROR_WORDS:
        output = filler + f"Note: {word.upper()} here\n" + filler
        assert spice.error_lines(output) == [f"Note: {word.upper()} here"], word
    assert spice.error_lines(filler) == []
