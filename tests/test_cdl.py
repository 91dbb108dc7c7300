from __future__ import annotations

import re
from pathlib import Path

import pytest

from ulvane import cdl, cells

ROOT = Path(__file__).resolve().parents[1]
DATA = Path(__file__).resolve().parent / "cases" / "cdl"
TABLE = cells.load()
BUILT = cells.built(TABLE)
PREFIX = "sky130_fd_pr__"
PFETS = {"pfet_01v8", "pfet_01v8_hvt"}


def parse(text: str) -> tuple[str, list[str], dict[str, dict]]:
    """(cell, ports, devices) of a one-cell CDL; devices by instance name: nets d g s b, model, w, l, nf, m."""
    subckt, devices, ends = None, {}, 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert subckt is None, f"line {number}: a second .subckt"
            subckt = (words[1], words[2:])
        elif words[0].lower() == ".ends":
            ends += 1
        else:
            match = re.fullmatch(r"(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) L=(\S+) W=(\S+) nf=(\S+) m=(\S+)", line.strip())
            assert match, f"line {number}: not a device line in the kit's lvs_format: {line!r}"
            name, d, g, s, b, model, l, w, nf, m = match.groups()
            assert subckt is not None and not ends, f"line {number}: device outside the .subckt"
            assert name not in devices, f"line {number}: device {name} twice"
            assert model.startswith(PREFIX), f"line {number}: model {model} is not a sky130_fd_pr device"
            devices[name] = {"nets": (d, g, s, b), "model": model[len(PREFIX):], "w": float(w), "l": float(l),
                             "nf": nf, "m": m}
    assert subckt is not None, "no .subckt line"
    assert ends == 1, f"{ends} .ends lines; one expected"
    return subckt[0], subckt[1], devices


def table_name(cdl_name: str, names: set[str]) -> str | None:
    """cells.toml's name for a CDL instance: the same name, or the name behind xschem's X prefix."""
    if cdl_name in names:
        return cdl_name
    if cdl_name[:1] in "Xx" and cdl_name[1:] in names:
        return cdl_name[1:]
    return None


def mismatches(text: str, cell: str, entry: dict) -> list[str]:
    """Every difference between a CDL text and the cell's cells.toml entry (ports, devices); empty if none."""
    name, ports, devices = parse(text)
    found = []
    if name != cell:
        found.append(f".subckt {name}, expected {cell}")
    if ports != entry["ports"]:
        found.append(f"ports {ports}, cells.toml {entry['ports']}")
    expected = {d["name"]: d for d in entry["devices"]}
    seen = {}
    for inst, device in devices.items():
        key = table_name(inst, set(expected))
        if key is None:
            found.append(f"{inst}: not in cells.toml")
            continue
        if key in seen:
            found.append(f"{inst} and {seen[key]} both stand for {key}")
            continue
        seen[key] = inst
        want = expected[key]
        if device["model"] != want["model"]:
            found.append(f"{inst}: model {device['model']}, cells.toml {want['model']}")
        for size in ("w", "l"):
            if round(device[size] * 1000) != round(want[size] * 1000):
                found.append(f"{inst}: {size.upper()} {device[size]} um, cells.toml {want[size]} um")
        if (device["nf"], device["m"]) != ("1", "1"):
            found.append(f"{inst}: nf={device['nf']} m={device['m']}, expected nf=1 m=1")
    for key in expected:
        if key not in seen:
            found.append(f"{key}: in cells.toml, not in the CDL")
    return found


def committed(cell: str) -> str:
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    return path.read_text()


# ---- the committed CDL of every built cell ----

def test_built_cells_listed():
    assert {"ul_axs3_1", "ul_tgmux2_1"} <= set(BUILT)


@pytest.mark.parametrize("cell", BUILT)
def test_sources_present(cell):
    for suffix in (".sch", ".sym", ".cdl"):
        assert (ROOT / "cells" / cell / f"{cell}{suffix}").is_file(), f"cells/{cell}/{cell}{suffix} is missing"


@pytest.mark.parametrize("cell", BUILT)
def test_header(cell):
    assert committed(cell).splitlines()[0] == cdl.header(cell)


@pytest.mark.parametrize("cell", BUILT)
def test_ports_follow_cells_toml(cell):
    name, ports, _ = parse(committed(cell))
    assert name == cell
    assert ports == TABLE[cell]["ports"]


@pytest.mark.parametrize("cell", BUILT)
def test_devices_follow_cells_toml(cell):
    assert mismatches(committed(cell), cell, TABLE[cell]) == []


@pytest.mark.parametrize("cell", BUILT)
def test_bodies_on_their_rails(cell):
    _, _, devices = parse(committed(cell))
    for inst, device in devices.items():
        body = device["nets"][3]
        assert body == ("VPB" if device["model"] in PFETS else "VNB"), f"{cell} {inst}: body on {body}"


def test_axs3_bin_reaches_diffusion_only():
    """Library reference, GDI cells, rule 1: in ul_axs3_1 gates see only X and Y; BIN enters through diffusion."""
    _, _, devices = parse(committed("ul_axs3_1"))
    gates = {device["nets"][1] for device in devices.values()}
    diffusion = {net for device in devices.values() for net in (device["nets"][0], device["nets"][2])}
    assert gates == {"X", "Y"}
    assert "BIN" in diffusion


# ---- the comparison above finds each kind of difference (a planted change of the committed text) ----

PLANTED = [
    ("ports X and Y swapped", lambda t: t.replace(".subckt ul_axs3_1 X Y ", ".subckt ul_axs3_1 Y X "), "ports"),
    ("W 5 nm over", lambda t: t.replace("W=0.65", "W=0.655"), "W 0.655"),
    ("W 5 nm under", lambda t: t.replace("W=0.65", "W=0.645"), "W 0.645"),
    ("L 5 nm over", lambda t: t.replace("XMN3 VPWR Y BOUT VNB sky130_fd_pr__nfet_01v8 L=0.15",
                                         "XMN3 VPWR Y BOUT VNB sky130_fd_pr__nfet_01v8 L=0.155"), "L 0.155"),
    ("MP3 hvt", lambda t: t.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt "), "model"),
    ("a device missing", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("XMN2")), "MN2"),
    ("a device renamed", lambda t: t.replace("XMN2 ", "XMN9 "), "XMN9"),
    ("nf 2", lambda t: t.replace("W=0.42 nf=1 m=1\nXMN1", "W=0.42 nf=2 m=1\nXMN1"), "nf=2"),
]


@pytest.mark.parametrize("label,change,word", PLANTED, ids=[p[0] for p in PLANTED])
def test_comparison_finds(label, change, word):
    text = committed("ul_axs3_1")
    changed = change(text)
    assert changed != text, f"planted change '{label}' did not apply"
    found = mismatches(changed, "ul_axs3_1", TABLE["ul_axs3_1"])
    assert any(word in item for item in found), found


def test_parse_refuses_a_garbled_device_line():
    text = committed("ul_tgmux2_1").replace(" nf=1 m=1\nXMN0", "\nXMN0")
    with pytest.raises(AssertionError, match="lvs_format"):
        parse(text)


def test_table_name():
    assert table_name("XMP1", {"MP1"}) == "MP1"
    assert table_name("MP1", {"MP1"}) == "MP1"
    assert table_name("XMP1", {"MP2"}) is None
    assert table_name("YMP1", {"MP1"}) is None


# ---- ulvane.cdl ----

def raw(name: str) -> str:
    return (DATA / f"{name}.spice").read_text()


def test_clean_drops_sch_path():
    out = cdl.clean(raw("ok"), "fixture_inv")
    lines = out.splitlines()
    assert lines[0] == ("* fixture_inv: generated by xschem from cells/fixture_inv/fixture_inv.sch, "
                        "cleaned by ulvane.cdl")
    assert "sch_path" not in out and "/srv" not in out
    assert lines[1:] == raw("ok").splitlines()[1:]
    assert out.endswith(".ends\n")


def test_clean_same_from_another_folder():
    moved = raw("ok").replace("/srv/clone_a", "/home/build/other_clone")
    assert moved != raw("ok")
    assert cdl.clean(moved, "fixture_inv") == cdl.clean(raw("ok"), "fixture_inv")


def test_clean_drops_a_dated_comment():
    dated = raw("ok").replace("\n.subckt", "\n** netlisted 2024-11-05 14:02:17\n.subckt", 1)
    assert cdl.clean(dated, "fixture_inv") == cdl.clean(raw("ok"), "fixture_inv")


@pytest.mark.parametrize("name,reason", [
    ("commented_subckt", "commented '\\*\\*.subckt'"),
    ("empty", "empty netlist"),
    ("two_subckt", "a second .subckt"),
    ("no_ends", "no .ends"),
    ("include", "ngspice-only"),
    ("missing_symbol", "no symbol"),
])
def test_clean_refuses(name, reason):
    with pytest.raises(cdl.CdlError, match=reason):
        cdl.clean(raw(name), "fixture_inv")


@pytest.mark.parametrize("label,change,reason", [
    ("another cell", None, "expected '.subckt fixture_nand"),
    ("whitespace only", lambda t: " \n\n", "empty netlist"),
    ("no .subckt, devices", lambda t: "\n".join(l for l in t.splitlines() if l.startswith("X")), "outside the .subckt"),
    ("no .subckt, comment only", lambda t: t.splitlines()[0] + "\n", "no uncommented '.subckt fixture_inv"),
    ("a second .ends", lambda t: t + ".ends\n", "a second .ends"),
    ("a device after .ends", lambda t: t + "XMQ Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1\n",
     "outside the .subckt"),
    ("a continuation line", lambda t: t.replace("nf=1 m=1\nXMN", "nf=1\n+ m=1\nXMN"), "continuation"),
    ("an .include", lambda t: t.replace(".ends", ".include /opt/models/nokit.spice\n.ends"), "ngspice-only"),
    ("a voltage source", lambda t: t.replace(".ends", "V1 VPWR VGND 1.8\n.ends"), "unexpected line"),
    ("an unknown comment", lambda t: t.replace(".ends", "* a note\n.ends"), "unexpected comment"),
    ("PININFO out of order", lambda t: t.replace("*.PININFO A:I VGND:B", "*.PININFO VGND:B A:I"), "PININFO"),
])
def test_clean_refuses_changed(label, change, reason):
    text = raw("ok") if change is None else change(raw("ok"))
    cell = "fixture_nand" if change is None else "fixture_inv"
    with pytest.raises(cdl.CdlError, match=re.escape(reason)):
        cdl.clean(text, cell)


def test_main_writes_the_cdl(capsys):
    assert cdl.main([str(DATA / "ok.spice"), "fixture_inv"]) == 0
    assert capsys.readouterr().out == cdl.clean(raw("ok"), "fixture_inv")


@pytest.mark.parametrize("path", [DATA / "commented_subckt.spice", DATA / "empty.spice", DATA / "no_such.spice"])
def test_main_fails_without_output(capsys, path):
    assert cdl.main([str(path), "fixture_inv"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "ulvane.cdl: error:" in err
