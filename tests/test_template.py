import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "cells" / "template.tcl"


def model_error(model, w, l):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    script = f"source {{{TEMPLATE}}}\nputs -nonewline [ul::model_error {{{model}}} {{{w}}} {{{l}}}]\n"
    run = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("model, w, l", [
    ("special_nfet_01v8", 0.36, 0.15),    # the model's corners
    ("special_nfet_01v8", 0.36, 0.175),   # the longest that runs under the kit's hsa setting
    ("special_nfet_01v8", 0.415, 0.175),
    ("nfet_01v8", 0.42, 0.15),
    ("nfet_01v8", 0.42, 0.25),
    ("pfet_01v8", 0.65, 0.15),
    ("pfet_01v8_hvt", 0.42, 0.15),
    ("pfet_01v8_hvt", 0.42, 0.25),
    ("pfet_01v8_hvt", 0.42, 0.495),       # either side of the refused L 0.5
    ("pfet_01v8_hvt", 0.42, 0.505),
])
def test_modelled_sizes_pass(model, w, l):
    assert model_error(model, w, l) == ""


@pytest.mark.parametrize("model, w, l, words", [
    ("special_nfet_01v8", 0.355, 0.15, "has no model"),     # just under W 0.36
    ("special_nfet_01v8", 0.36, 0.185, "has no model"),     # just over L 0.18
    ("special_nfet_01v8", 0.36, 0.18, "hsa"),               # the bin's edge, no model under hsa
    ("special_nfet_01v8", 0.36, 0.18, "0.175"),
    ("special_nfet_01v8", 0.36, 0.145, "has no model"),     # just under L 0.15
    ("special_nfet_01v8", 0.36, 0.25, "has no model"),      # a storage node drawn long
    ("special_nfet_01v8", 0.42, 0.15, "as nfet_01v8"),
    ("nfet_01v8", 0.415, 0.15, "special_nfet_01v8"),        # just under W 0.42
    ("pfet_01v8_hvt", 0.42, 0.5, "ngspice stops at ss"),
    ("pfet_01v8_hvt", 0.415, 0.15, "special_pfet_01v8_hvt"),
    ("pfet_01v8", 0.42, 0.145, "below 0.15"),
    ("nfet_01v8", 0.42, 0.152, "off the 5 nm grid"),
    ("nfet_01v8", "abc", 0.15, "not a size"),
    ("pfet_nokit", 0.42, 0.15, "not one the template draws"),
])
def test_unmodelled_sizes_are_refused(model, w, l, words):
    assert words in model_error(model, w, l)


def test_check_device_raises():
    tclsh = shutil.which("tclsh")
    script = f"source {{{TEMPLATE}}}\nif {{[catch {{ul::check_device pfet_01v8_hvt 0.42 0.5}} e]}} {{puts $e}}\n"
    run = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60)
    assert run.stdout.startswith("ulvane template: refused: pfet_01v8_hvt L 0.5")


def test_layout_driver_stops_on_an_unmodelled_device(tmp_path):
    """ul_axs3_1's layout with MN1 at W 0.36 / L 0.25: Magic prints the refusal and writes no .mag."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    devices = ("{MP1 pfet_01v8_hvt 0.42 0.15} {MN1 special_nfet_01v8 0.36 0.25} {MP2 pfet_01v8_hvt 0.42 0.15} "
               "{MN2 nfet_01v8 0.42 0.15} {MP3 pfet_01v8 0.65 0.15} {MN3 nfet_01v8 0.42 0.15}")
    (tmp_path / "cell.tcl").write_text(
        "set cell_name ul_axs3_1\nset cell_ports {X Y BIN VGND VNB VPB VPWR BOUT D}\nset cell_sites 8\n"
        f"set cell_devices {{{devices}}}\n")
    env = dict(os.environ, HOME=str(tmp_path), ULVANE_ROOT=str(ROOT), ULVANE_OUT=str(tmp_path))
    with open(ROOT / "cells" / "scripts" / "layout.tcl") as script:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile",
                              f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"],
                             stdin=script, capture_output=True, text=True, cwd=tmp_path, env=env, timeout=300)
    assert "ULVANE ERROR: ulvane template: refused: special_nfet_01v8 W 0.36 / L 0.25 has no model" in run.stdout
    assert "ULVANE LAYOUT DONE" not in run.stdout
    assert not (tmp_path / "ul_axs3_1.mag").exists()


def hvtp_band(width, cuts):
    script = (f"source {{{TEMPLATE}}}\n"
              f"if {{[catch {{ul::hvtp_band {width} {{{cuts}}}}} out]}} {{puts -nonewline \"ERROR $out\"}} "
              f"else {{puts -nonewline $out}}\n")
    run = subprocess.run([shutil.which("tclsh")], input=script, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_hvtp_band_of_ul_axs3_1():
    """The band less MP3's cut: left strip, the piece above the cut, right strip, in 5 nm units."""
    assert hvtp_band(3.68, "{1.88 2.91 2.33}") == "0 250 376 544 376 466 582 544 582 250 736 544"
    assert hvtp_band(2.76, "") == "0 250 552 544"


@pytest.mark.parametrize("width, cuts", [
    (3.68, "{0.375 1.40 2.33}"),   # left strip just under 0.38
    (3.68, "{1.00 1.375 2.33}"),   # gap just under 0.38
    (3.68, "{1.88 3.305 2.33}"),   # right strip just under 0.38
    (3.68, "{1.88 2.91 2.345}"),   # strip above the cut just under 0.38
    (3.68, "{1.88 2.91 1.625}"),   # cut just under 0.38 tall
    (3.68, "{1.00 1.50 2.00} {1.70 2.30 2.00}"),  # two cuts 0.20 apart
])
def test_hvtp_band_refuses_slivers(width, cuts):
    assert hvtp_band(width, cuts).startswith("ERROR ulvane template: HVTP")


@pytest.mark.parametrize("width, cuts", [
    (3.68, "{0.38 1.40 2.33}"),
    (3.68, "{1.00 1.38 2.33}"),
    (3.68, "{1.88 3.30 2.34}"),
    (3.68, "{1.88 2.91 1.63}"),
])
def test_hvtp_band_takes_strips_at_the_limit(width, cuts):
    assert not hvtp_band(width, cuts).startswith("ERROR")


def tcl(script):
    run = subprocess.run([shutil.which("tclsh")], input=f"source {{{TEMPLATE}}}\n{script}\n",
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def pin_sites(x1, y1, x2, y2):
    return tcl(f"if {{[catch {{ul::pin_sites {x1} {y1} {x2} {y2}}} out]}} {{puts -nonewline \"ERROR $out\"}} "
               f"else {{puts -nonewline $out}}")


@pytest.mark.parametrize("rect, sites", [
    ((0.145, 1.105, 0.315, 1.275), "{0.23 1.19}"),     # the contact exactly
    ((0.145, 0.425, 0.315, 0.595), "{0.23 0.51}"),     # lowest row
    ((0.145, 2.125, 0.315, 2.295), "{0.23 2.21}"),     # highest row
    ((1.985, 0.765, 2.155, 1.095), "{2.07 0.85}"),
    ((0.145, 0.255, 0.775, 1.275), "{0.23 0.51} {0.23 0.85} {0.23 1.19} {0.69 0.51} {0.69 0.85} {0.69 1.19}"),
])
def test_pin_holds_the_contacts_just_inside(rect, sites):
    assert pin_sites(*rect) == sites


@pytest.mark.parametrize("rect", [
    (0.15, 1.105, 0.315, 1.275),    # left edge 5 nm short
    (0.145, 1.105, 0.31, 1.275),    # right edge 5 nm short
    (0.145, 1.11, 0.315, 1.275),    # bottom edge 5 nm short
    (0.145, 1.105, 0.315, 1.27),    # top edge 5 nm short
    (0.175, 0.28, 0.345, 2.44),     # a 0.17 um strip centred off the x track
    (1.37, 1.14, 1.70, 1.31),       # a pad centred off the y track
    (0.145, 0.085, 0.315, 0.255),   # row y 0.17: its met1 pad would touch VGND
    (0.145, 2.465, 0.315, 2.635),   # row y 2.55: its met1 pad would touch VPWR
])
def test_pin_short_of_a_contact_holds_none(rect):
    assert pin_sites(*rect) == ""


def test_pin_sites_refuses_a_garbled_coordinate():
    assert pin_sites("0.145", "abc", "0.315", "1.275").startswith("ERROR ulvane template: 'abc' is not a coordinate")
    assert pin_sites("0.145", "1.107", "0.315", "1.275").startswith("ERROR ulvane template: 1.107 um is off the")


def test_pin_with_no_contact_is_refused_before_anything_is_drawn():
    out = tcl("set cell_ports {A VGND VNB VPB VPWR Y}\n"
              "if {[catch {ul::pin A 0.15 1.105 0.315 1.275} e]} {puts -nonewline $e}")
    assert out.startswith("ulvane template: pin A: li1 0.15 1.105 0.315 1.275 holds no 0.17 um mcon")


def test_pin_that_is_no_port_is_refused():
    out = tcl("set cell_ports {A VGND VNB VPB VPWR Y}\n"
              "if {[catch {ul::pin B 0.145 1.105 0.315 1.275} e]} {puts -nonewline $e}")
    assert out.startswith("ulvane template: pin B is not a port of this cell")


def run_case_layout(tmp_path, extra=""):
    """cells/scripts/layout.tcl on tests/cases/layout/ul_case_1, 3 sites and no devices, with lines added."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = tmp_path / "root"
    (root / "cells" / "ul_case_1").mkdir(parents=True)
    shutil.copy(TEMPLATE, root / "cells" / "template.tcl")
    case = (ROOT / "tests" / "cases" / "layout" / "ul_case_1" / "layout.tcl").read_text()
    (root / "cells" / "ul_case_1" / "layout.tcl").write_text(case + extra)
    (tmp_path / "cell.tcl").write_text("set cell_name ul_case_1\nset cell_ports {A VGND VNB VPB VPWR Y}\n"
                                      "set cell_sites 3\nset cell_devices {}\n")
    env = dict(os.environ, HOME=str(tmp_path), ULVANE_ROOT=str(root), ULVANE_OUT=str(tmp_path))
    with open(ROOT / "cells" / "scripts" / "layout.tcl") as script:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile",
                              f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"],
                             stdin=script, capture_output=True, text=True, cwd=tmp_path, env=env, timeout=300)
    return run.stdout


def test_layout_driver_passes_a_clean_case(tmp_path):
    out = run_case_layout(tmp_path)
    assert "magic drc count: 0" in out
    assert "ULVANE LAYOUT DONE" in out


def test_layout_driver_stops_on_a_magic_drc_error(tmp_path):
    """li1 0.10 um from Y's pad, under the 0.17 um spacing (li.3): the run counts the boxes and stops."""
    out = run_case_layout(tmp_path, "ul::rect locali 1.335 1.0 1.505 1.5\n")
    count = [line for line in out.splitlines() if line.startswith("magic drc count:")]
    assert count and int(count[0].split(":")[1]) > 0, out
    assert "(li.3)" in out
    assert "ULVANE ERROR: magic drc:" in out
    assert "ULVANE LAYOUT DONE" not in out
