from __future__ import annotations

import collections
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from collections.abc import Callable, Mapping, Sequence
from pathlib import Path

OUTPUT = "ngspice.out"
# the kit's spinit sets this, and signoff runs under it: model bins at their edges are chosen alike
BEHAVIOUR = "hsa"
FIELD = re.compile(r"@[A-Z][A-Z0-9_]*@")
MEASURE_NAME = re.compile(r"[a-z_][a-z0-9_]*")
ERRORS = re.compile(r"\berror\b|could not find a valid modelname|simulation interrupted|doanalyses|\baborted\b|"
                    r"\bfailed\b|timestep too small|singular matrix|no such vector|\bfatal\b|unknown subckt", re.I)
ERROR_WORDS = tuple(part.replace(r"\b", "") for part in ERRORS.pattern.split("|"))
# the deck's title line as ngspice echoes it: its words are the deck's, not ngspice's
TITLE = re.compile(r"Circuit: .*")
# one way to the operating point giving up (ngspice 45 then tries the next), and one that got there
STEP_FAILED = re.compile(r"(?:Warning: )?(?:(?:dynamic|true|spice3|last) )?(?:gmin|source) step(?:ping)? failed", re.I)
CONVERGED = re.compile(r"(?:Note: )?(?:(?:(?:dynamic|true|spice3) )?gmin|source) stepping completed|"
                       r"(?:Note: )?transient op finished successfully", re.I)
# a measure's line: "name = value", then for some kinds "targ= t trig= t", "at= t" or "from= t to= t"
NAMED_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=")
VALUE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)((?:\s+[a-z]+=\s*\S+)*)\s*")
PAIR = re.compile(r"([a-z]+)=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NUM_THREADS = re.compile(r"\bnum_threads\s*=\s*([^\s;]*)", re.I)
ONE_THREAD = re.compile(r"set\s+num_threads\s*=\s*1", re.I)
# a line that a deck echoes to have the runner note the time there
MARK = re.compile(r"ulvane_mark (\S+)\s*")


class SpiceError(RuntimeError):
    """A deck or an ngspice run gave no figures; the message names the deck or the run, and the reason."""


@dataclasses.dataclass(frozen=True)
class Deck:
    """A filled deck, the measures it must print (lower case, as ngspice prints them) and its file name."""
    text: str
    measures: tuple[str, ...]
    name: str = "deck.sp"

    def __post_init__(self) -> None:
        object.__setattr__(self, "measures", tuple(self.measures))
        check_names(self.measures, self.name)
        if "/" in self.name or self.name in ("", ".", "..", OUTPUT):
            raise SpiceError(f"{self.name!r} can't be a deck's file name in its run folder")


@dataclasses.dataclass(frozen=True)
class Mark:
    """A `ulvane_mark NAME` line: when ngspice printed it, in seconds of wall time and of its own processor time."""
    name: str
    wall_s: float
    cpu_s: float


@dataclasses.dataclass(frozen=True)
class Result:
    values: dict[str, float]
    seconds: float
    output: Path
    marks: tuple[Mark, ...] = ()


def check_names(measures: Sequence[str], where: str) -> None:
    if not measures:
        raise SpiceError(f"{where}: no measures named; a run that reads nothing states nothing")
    for name in measures:
        if not isinstance(name, str) or not MEASURE_NAME.fullmatch(name):
            raise SpiceError(f"{where}: measure name {name!r} is not a lower-case SPICE name")
    doubled = sorted(name for name, count in collections.Counter(measures).items() if count > 1)
    if doubled:
        raise SpiceError(f"{where}: measure {' '.join(doubled)} named twice")


def fill(template: str, fields: Mapping[str, str], where: str) -> str:
    """TEMPLATE with each @KEY@ replaced; every key must be in the template and no @FIELD@ may be left."""
    text = template
    for key, value in fields.items():
        if f"@{key}@" not in template:
            raise SpiceError(f"{where} has no field @{key}@")
        if "\n" in value or "\r" in value:
            raise SpiceError(f"{where}: the value for @{key}@ runs over more than one line")
        text = text.replace(f"@{key}@", value)
    left = sorted(set(FIELD.findall(text)))
    if left:
        raise SpiceError(f"{where}: fields left unfilled: {' '.join(left)}")
    return text


def model_section(library: Path, name: str) -> str:
    """The lines of section NAME of a model library, each .include made absolute, for a deck to include in place of
    `.lib LIBRARY NAME`. ngspice reads a whole library for each .lib, every section with it, and keeps what it read:
    in one session a circuit loaded with .lib took 10 s, the next 33 s and the fourth 73 s, where the same
    section's files took 0.4 s each, with delays and currents equal to the last printed digit (tt_025C_1v80,
    ul_fs_1)."""
    try:
        text = library.read_text()
    except OSError as error:
        raise SpiceError(f"{library}: {error.strerror}") from None
    lines, inside, found = [], False, False
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        words = line.split()
        if not inside:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == name:
                inside = found = True
            continue
        if len(words) == 2 and words[0].lower() == ".endl" and words[1] == name:
            inside = False
            continue
        if not line or line.startswith("*"):
            continue
        if words[0].lower() == ".param":
            lines.append(line)
        elif words[0].lower() == ".include" and len(words) == 2:
            lines.append(f".include {(library.parent / words[1].strip(chr(34) + chr(39))).resolve()}")
        else:
            raise SpiceError(f"{library}, line {number_}: {words[0]} in section {name}; only .param and "
                                    f".include are read")
    if not found:
        raise SpiceError(f"{library}: no section {name}")
    if inside:
        raise SpiceError(f"{library}: section {name} has no .endl")
    if not any(line.startswith(".include") for line in lines):
        raise SpiceError(f"{library}: section {name} includes no model file")
    return "\n".join(lines) + "\n"


def check_threads(text: str, where: str) -> None:
    """The first command of the deck's .control block is `set num_threads=1`, and no line sets another count."""
    statements = [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*")]
    for statement in statements:
        if any(match.group(1) != "1" for match in NUM_THREADS.finditer(statement)):
            raise SpiceError(f"{where}: '{statement}'; a run takes one thread (set num_threads=1)")
    starts = [i for i, statement in enumerate(statements) if statement.lower() == ".control"]
    if not starts:
        raise SpiceError(f"{where}: no .control block, so no 'set num_threads=1' before the analyses")
    first = statements[starts[0] + 1] if starts[0] + 1 < len(statements) else ""
    if not ONE_THREAD.fullmatch(first):
        raise SpiceError(f"{where}: the .control block does not begin with 'set num_threads=1'")


def find_stdbuf() -> str:
    found = shutil.which("stdbuf")
    if not found:
        raise SpiceError("stdbuf is not on PATH")
    return found


def find_ngspice() -> str:
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return found


def run(folder: Path, deck: Deck, timeout: float, *, ngspice: str | None = None, where: str | None = None,
        behaviour: str | None = BEHAVIOUR) -> Result:
    """`ngspice -b` on DECK in FOLDER (its own run folder), output in FOLDER/ngspice.out; the measures or SpiceError.
    BEHAVIOUR goes to ngspice's ngbehavior in FOLDER/.spiceinit; None leaves ngspice's own."""
    folder = Path(folder)
    where = where or str(folder)
    check_threads(deck.text, where)
    if not (timeout > 0 and math.isfinite(timeout)):
        raise SpiceError(f"{where}: time limit {timeout!r} s; a run needs a finite one")
    program = ngspice or find_ngspice()
    if not os.access(program, os.X_OK):
        raise SpiceError(f"{where}: ngspice did not start: {program} is not a program")
    # stdout line by line: block-buffered, it held part of a measure line while a model warning went out on stderr,
    # and at ss and ff such a split line read as another number
    line_buffered = [find_stdbuf(), "-oL"]
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / OUTPUT
    for path in (folder / deck.name, output, folder / ".spiceinit"):
        if path.exists():
            raise SpiceError(f"{where}: {path} is there already; each run needs a folder of its own")
    try:
        if behaviour is not None:
            with open(folder / ".spiceinit", "x") as file:
                file.write(f"set ngbehavior={behaviour}\n")
        with open(folder / deck.name, "x") as file:
            file.write(deck.text)
        out = open(output, "x")
    except OSError as error:
        raise SpiceError(f"{where}: {error}") from None

    start = time.monotonic()
    marks: list[Mark] = []
    with out:
        try:
            process = subprocess.Popen(line_buffered + [program, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True,
                                       env={**os.environ, "OMP_NUM_THREADS": "1"})
        except OSError as error:
            raise SpiceError(f"{where}: ngspice did not start: {error}") from None
        copier = threading.Thread(target=copy_output, args=(process, out, start, marks), daemon=True)
        copier.start()
        try:
            # the output's end first: until it is reaped, an ended ngspice still shows its processor time
            copier.join(timeout)
            if copier.is_alive():
                raise subprocess.TimeoutExpired(program, timeout)
            returncode = process.wait(timeout=max(start + timeout - time.monotonic(), 0.001))
        except BaseException as error:
            # ngspice runs in a session of its own: end it and anything it started
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            copier.join()
            if not isinstance(error, subprocess.TimeoutExpired):
                raise
            timed_out = True
        else:
            timed_out = False
    seconds = time.monotonic() - start

    if timed_out:
        # a line the parser refuses, should the output be read again
        with open(output, "a") as file:
            file.write(f"\nError: ulvane.spice ended ngspice after {timeout:g} s, its time limit\n")
        raise SpiceError(f"{where}: ngspice ran over {timeout:g} s")
    values = parse(output.read_text(errors="replace"), returncode, deck.measures, where)
    return Result(values, seconds, output, tuple(marks))


def copy_output(process: subprocess.Popen, out, start: float, marks: list[Mark]) -> None:
    """ngspice's output into OUT line by line, noting the time of each mark line."""
    for raw in process.stdout:
        line = raw.decode(errors="replace")
        out.write(line)
        found = MARK.fullmatch(line.rstrip("\n"))
        if found:
            out.flush()
            marks.append(Mark(found.group(1), time.monotonic() - start, processor_seconds(process.pid)))
    out.flush()


def processor_seconds(pid: int) -> float:
    """User and system time of process PID so far, in s; NaN where the system does not tell."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return math.nan


def parse(output: str, returncode: int, measures: Sequence[str], where: str) -> dict[str, float]:
    """Each of MEASURES printed once as a plain number; SpiceError on any sign of a failed run."""
    check_names(measures, where)
    reasons = []
    if returncode != 0:
        reasons.append(f"ngspice exited with {returncode}")
    errors = error_lines(output)
    if errors:
        reasons.append("ngspice: " + " | ".join(errors[:3]) + (" | ..." if len(errors) > 3 else ""))
    if not output.strip():
        reasons.append("ngspice printed nothing")

    found: dict[str, list[str]] = {name: [] for name in measures}
    for number, line in enumerate(output.splitlines(), start=1):
        named = NAMED_LINE.match(line)
        if not named or named.group(1).lower() not in found:
            continue
        match = VALUE_LINE.fullmatch(line)
        if not match:
            reasons.append(f"line {number} not understood: {line.strip()!r}")
            continue
        found[match.group(1).lower()].append(match.group(2))
        for key, value in PAIR.findall(match.group(3)):
            if not NUMBER.fullmatch(value):
                reasons.append(f"{match.group(1).lower()}'s {key} = {value!r} is not a number")

    missing = [name for name, raw in found.items() if not raw]
    for name, raw in found.items():
        if len(raw) > 1:
            reasons.append(f"{name} is printed " + ("twice" if len(raw) == 2 else f"{len(raw)} times"))
        elif raw and not NUMBER.fullmatch(raw[0]):
            reasons.append(f"{name} = {raw[0]!r} is not a number")
    if len(missing) == 1:
        reasons.append(f"measure {missing[0]} is missing")
    elif missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        reasons.append(f"measures {shown} are missing")
    if reasons:
        raise SpiceError(f"{where}: " + "; ".join(reasons))
    return {name: float(raw[0]) for name, raw in found.items()}


def error_lines(output: str) -> list[str]:
    """The lines that match ERRORS, but for the echoed title (the first "Circuit: " line) and a way to the operating
    point that gave up before a later one got there."""
    # a session prints megabytes, where the regular expression takes seconds: each of its words is looked for
    # first, and an output with none of them has no such line (no word spans a line)
    lowered = output.lower()
    if not any(word in lowered for word in ERROR_WORDS):
        return []
    lines = output.splitlines()
    title = next((i for i, line in enumerate(lines) if TITLE.fullmatch(line)), None)
    converged = max((i for i, line in enumerate(lines) if CONVERGED.fullmatch(line.strip())), default=-1)
    return [line.strip() for i, line in enumerate(lines) if ERRORS.search(line) and i != title
            and not (i < converged and STEP_FAILED.fullmatch(line.strip()))]


def run_each(calls: Sequence[Callable[[], object]], jobs: int) -> list[str]:
    """Each call on up to JOBS threads; the messages of those that raised SpiceError, in the calls' order."""
    if jobs < 1:
        raise SpiceError("-j must be at least 1")
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call) for call in calls]
        for future in futures:
            try:
                future.result()
            except SpiceError as error:
                failures.append(str(error))
    return failures
