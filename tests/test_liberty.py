import copy
import re
import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ulvane import liberty, sequential

CASES = Path(__file__).parent / "cases" / "liberty"
LEFS = {"ul_case_1": CASES / "ul_case_1.lef"}


def case() -> dict:
    return json.loads((CASES / "case.json").read_text())


def text(results: dict) -> str:
    return liberty.library_text("ulvane", results, ["ul_case_1"], LEFS, ["case.json"])


def test_the_case_is_written_and_reads_back():
    parsed = parse_liberty(text(case()))
    cell = parsed.get_group("cell", "ul_case_1")
    assert float(cell["area"]) == pytest.approx(1.38 * 2.72, abs=1e-4)
    pin = cell.get_group("pin", "Y")
    assert float(pin["max_capacitance"]) == pytest.approx(0.03)
    timing = pin.get_groups("timing")[0]
    assert str(timing["timing_sense"]) == "negative_unate"
    assert timing.get_group("cell_rise").get_array("values")[1][1] == pytest.approx(0.5)
    assert float(parsed["slew_lower_threshold_pct_rise"]) == 20
    assert float(cell.get_group("pin", "A")["capacitance"]) == pytest.approx(0.0021)


def test_a_nan_is_refused():
    results = case()
    results["cells"]["ul_case_1"]["arcs"][0]["cell_fall"][0][1] = math.nan
    with pytest.raises(liberty.LibertyError, match="not a number"):
        text(results)


def test_a_missing_arc_is_refused():
    results = case()
    results["cells"]["ul_case_1"]["arcs"] = []
    with pytest.raises(liberty.LibertyError, match="no arc from"):
        text(results)


@pytest.mark.parametrize("index", [[0.01, 0.01], [1.5, 0.01], [0.0, 1.5]])
def test_an_index_that_does_not_increase_is_refused(index):
    results = case()
    results["cells"]["ul_case_1"]["slews_ns"] = index
    with pytest.raises(liberty.LibertyError, match="index"):
        text(results)


def test_a_table_of_the_wrong_shape_is_refused():
    results = case()
    results["cells"]["ul_case_1"]["arcs"][0]["rise_transition"] = [[0.03, 0.9]]
    with pytest.raises(liberty.LibertyError, match="table expected"):
        text(results)


def test_a_max_capacitance_past_the_load_index_is_refused():
    results = case()
    results["cells"]["ul_case_1"]["max_capacitance_pf"]["Y"] = 0.051
    with pytest.raises(liberty.LibertyError, match="outside the load index"):
        text(results)


def test_a_negative_leakage_or_capacitance_is_refused():
    results = case()
    results["cells"]["ul_case_1"]["leakage"][0]["nw"] = -0.001
    with pytest.raises(liberty.LibertyError, match="leakage"):
        text(results)
    results = case()
    results["cells"]["ul_case_1"]["capacitance"]["A"]["fall_pf"] = 0.0
    with pytest.raises(liberty.LibertyError, match="capacitance"):
        text(results)


def test_area_needs_exactly_one_size(tmp_path):
    lef = tmp_path / "two.lef"
    lef.write_text("SIZE 1.0 BY 2.72 ;\nSIZE 2.0 BY 2.72 ;\n")
    with pytest.raises(liberty.LibertyError, match="2 SIZE"):
        liberty.area_um2(lef)


def test_internal_power_takes_the_greater_of_two_senses():
    results = case()
    cell = results["cells"]["ul_case_1"]
    second = copy.deepcopy(cell["arcs"][0])
    second["sense"] = "positive_unate"
    second["rise_energy"] = [[0.001, 0.009], [0.001, 0.001]]
    cell["arcs"].append(second)
    power = parse_liberty(text(results)).get_group("cell", "ul_case_1").get_group("pin", "Y") \
        .get_groups("internal_power")[0].get_group("rise_power").get_array("values")
    assert power[0][0] == pytest.approx(0.004) and power[0][1] == pytest.approx(0.009)


def test_every_output_slew_of_the_case_lies_inside_its_index():
    assert liberty.slew_misses(text(case())) == []


def test_an_output_slew_just_past_the_index_at_max_capacitance_is_found():
    results = case()
    cell = results["cells"]["ul_case_1"]
    # at 1.5 ns input and 0.03 pF the straight line from 0.2 ns at 0.0005 pF reads 1.4992 ns, then 1.5052 ns
    cell["arcs"][0]["rise_transition"] = [[0.03, 0.9], [0.2, 2.38]]
    cell["max_capacitance_pf"]["Y"] = 0.03
    assert liberty.slew_misses(text(results)) == []
    cell["arcs"][0]["rise_transition"] = [[0.03, 0.9], [0.2, 2.39]]
    assert liberty.slew_misses(text(results)) == [
        "ul_case_1: A to Y rise_transition reaches 1.505 ns, past the index's 1.5 ns"]


def test_a_slew_past_the_index_by_less_than_the_tables_sixth_digit_is_inside():
    results = case()
    cell = results["cells"]["ul_case_1"]
    cell["max_capacitance_pf"]["Y"] = 0.05
    cell["arcs"][0]["rise_transition"] = [[0.03, 0.9], [0.2, 1.500005]]
    assert liberty.slew_misses(text(results)) == []
    cell["arcs"][0]["rise_transition"] = [[0.03, 0.9], [0.2, 1.50002]]
    assert len(liberty.slew_misses(text(results))) == 1


def test_rows_past_the_inputs_max_transition_are_not_held_to_the_index():
    results = case()
    cell = results["cells"]["ul_case_1"]
    cell["slews_ns"] = [0.01, 1.5, 3.0]
    cell["max_capacitance_pf"]["Y"] = 0.05
    for arc in cell["arcs"]:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            arc[key] = arc[key] + [[v * 2 for v in arc[key][-1]]]
    arc = cell["arcs"][0]
    arc["rise_transition"] = [[0.03, 0.9], [1.0, 2.9], [3.1, 3.2]]
    assert liberty.slew_misses(text(results)) == []
    arc["rise_transition"] = [[0.03, 0.9], [1.0, 3.01], [3.1, 3.2]]
    assert len(liberty.slew_misses(text(results))) == 1


def test_each_committed_liberty_keeps_its_output_slews_inside_its_index():
    libraries = sorted((Path(__file__).resolve().parents[1] / "lib").glob("*.lib"))
    assert len(libraries) == 6
    problems = []
    for path in libraries:
        problems += [f"{path.name}: {p}" for p in liberty.slew_misses(path.read_text())]
    assert problems == []


def results_of(text: str) -> tuple[dict, list[str], str]:
    """The results, input names and source that a committed Liberty was written from, as far as its text holds
    them: each arc's energy is the internal_power of its pin, which the writer takes as the greater of the arcs."""
    parsed = parse_liberty(text)
    header = text.splitlines()[:2]
    source = re.match(r"/\* \S+: written by python -m ulvane.liberty from (.+),$", header[0]).group(1)
    inputs = re.match(r"\s+which python -m ulvane.characterise measured with ngspice on (.+) \*/$",
                      header[1]).group(1).split(", ")
    conditions = parsed.get_groups("operating_conditions")[0]
    corner = {"name": liberty.text_of(conditions.args[0]), "temp": float(conditions["temperature"]),
              "vdd": float(conditions["voltage"])}
    thresholds = {"delay_pct": float(parsed["input_threshold_pct_rise"]),
                  "lower_pct": float(parsed["slew_lower_threshold_pct_rise"]),
                  "upper_pct": float(parsed["slew_upper_threshold_pct_rise"])}

    def values(group) -> list:
        return group.get_array("values").tolist()

    cells = {}
    for cell in parsed.get_groups("cell"):
        name = liberty.text_of(cell.args[0])
        if cell.get_groups("ff"):
            cells[name] = flop_of(parsed, cell, thresholds)
            continue
        pins = cell.get_groups("pin")
        inputs_of = [p for p in pins if liberty.text_of(p["direction"]) == "input"]
        outputs_of = [p for p in pins if liberty.text_of(p["direction"]) == "output"]
        template = parsed.get_group("lu_table_template", f"{name}_7x7")
        found = {"slews_ns": template.get_array("index_1").flatten().tolist(),
                 "loads_pf": template.get_array("index_2").flatten().tolist(), "thresholds": thresholds,
                 "function": {liberty.text_of(p.args[0]): liberty.text_of(p["function"]) for p in outputs_of},
                 "inputs": [liberty.text_of(p.args[0]) for p in inputs_of],
                 "outputs": [liberty.text_of(p.args[0]) for p in outputs_of],
                 "max_capacitance_pf": {liberty.text_of(p.args[0]): float(p["max_capacitance"]) for p in outputs_of},
                 "max_transition_ns": float(inputs_of[0]["max_transition"]),
                 "capacitance": {liberty.text_of(p.args[0]): {"rise_pf": float(p["rise_capacitance"]),
                                                              "fall_pf": float(p["fall_capacitance"])}
                                 for p in inputs_of},
                 "leakage": [{"when": liberty.text_of(s["when"]), "nw": float(s["value"])}
                             for s in cell.get_groups("leakage_power")],
                 "arcs": []}
        driver = liberty.driven(text, name)
        if driver is not None:
            found["driver"] = driver
        for pin in outputs_of:
            output = liberty.text_of(pin.args[0])
            power = {liberty.text_of(g["related_pin"]): g for g in pin.get_groups("internal_power")}
            for timing in pin.get_groups("timing"):
                related = liberty.text_of(timing["related_pin"])
                arc = {"pin": related, "output": output, "sense": liberty.text_of(timing["timing_sense"])}
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    arc[kind] = values(timing.get_group(kind))
                for edge in ("rise", "fall"):
                    arc[f"{edge}_energy"] = values(power[related].get_group(f"{edge}_power"))
                found["arcs"].append(arc)
        cells[name] = found
    return {"corner": corner, "cells": cells}, inputs, source


def flop_of(parsed, cell, thresholds: dict) -> dict:
    """A flop's entry as far as its Liberty holds it: an arc's energy, a constraint and a pin's own energy are the
    tables themselves."""
    text = liberty.text_of
    name = text(cell.args[0])
    pins = cell.get_groups("pin")
    inputs_of = [p for p in pins if text(p["direction"]) == "input"]
    outputs_of = [p for p in pins if text(p["direction"]) == "output"]
    template = parsed.get_group("lu_table_template", f"{name}_7x7")
    ff = cell.get_groups("ff")[0]
    found = {"kind": "flop", "slews_ns": template.get_array("index_1").flatten().tolist(),
             "loads_pf": template.get_array("index_2").flatten().tolist(), "thresholds": thresholds,
             "function": {text(p.args[0]): text(p["function"]) for p in outputs_of},
             "inputs": [text(p.args[0]) for p in inputs_of], "outputs": [text(p.args[0]) for p in outputs_of],
             "ff": {"state": [text(a) for a in ff.args], **{key: text(ff[key]) for key in (
                 "clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")}},
             "max_capacitance_pf": {text(p.args[0]): float(p["max_capacitance"]) for p in outputs_of},
             "max_transition_ns": float(inputs_of[0]["max_transition"]),
             "capacitance": {text(p.args[0]): {"rise_pf": float(p["rise_capacitance"]),
                                                "fall_pf": float(p["fall_capacitance"])} for p in inputs_of},
             "leakage": [{"when": text(s["when"]), "nw": float(s["value"])} for s in cell.get_groups("leakage_power")],
             "arcs": [], "constraints": [], "pin_energy": {}}
    for pin in inputs_of:
        power = pin.get_groups("internal_power")[0]
        rise = power.get_group("rise_power")
        found["pin_energy"][text(pin.args[0])] = {
            "slews_ns": rise.get_array("index_1").flatten().tolist(),
            "rise_pj": rise.get_array("values").flatten().tolist(),
            "fall_pj": power.get_group("fall_power").get_array("values").flatten().tolist()}
        for timing in pin.get_groups("timing"):
            entry = {"pin": text(pin.args[0]), "related": text(timing["related_pin"]),
                     "type": text(timing["timing_type"])}
            for key in ("rise_constraint", "fall_constraint"):
                if not timing.get_groups(key):
                    continue
                table = timing.get_group(key)
                entry["related_slews_ns"] = table.get_array("index_1").flatten().tolist()
                if entry["type"] == "min_pulse_width":
                    entry[key] = table.get_array("values").flatten().tolist()
                else:
                    entry["constrained_slews_ns"] = table.get_array("index_2").flatten().tolist()
                    entry[key] = table.get_array("values").tolist()
            found["constraints"].append(entry)
    # the characteriser lists the constraints in the order of its searches
    order = list(dict.fromkeys(entry[:3] for kind in sequential.KINDS for entry in kind.entries))
    found["constraints"].sort(key=lambda c: order.index((c["pin"], c["related"], c["type"])))
    for pin in outputs_of:
        output = text(pin.args[0])
        power = {text(g["related_pin"]): g for g in pin.get_groups("internal_power")}
        for timing in pin.get_groups("timing"):
            related = text(timing["related_pin"])
            arc = {"pin": related, "output": output, "type": text(timing["timing_type"]),
                   "sense": text(timing["timing_sense"])}
            for edge in ("rise", "fall"):
                if not timing.get_groups(f"cell_{edge}"):
                    continue
                arc[f"cell_{edge}"] = timing.get_group(f"cell_{edge}").get_array("values").tolist()
                arc[f"{edge}_transition"] = timing.get_group(f"{edge}_transition").get_array("values").tolist()
                arc[f"{edge}_energy"] = power[related].get_group(f"{edge}_power").get_array("values").tolist()
            found["arcs"].append(arc)
    return found


def test_each_committed_liberty_is_written_again_from_its_own_figures():
    root = Path(__file__).resolve().parents[1]
    libraries = sorted((root / "lib").glob("*.lib"))
    assert len(libraries) == 6
    for path in libraries:
        text = path.read_text()
        results, inputs, source = results_of(text)
        names = list(results["cells"])
        lefs = {n: root / "cells" / n / f"{n}.lef" for n in names}
        again = liberty.library_text(path.stem.split("__")[0], results, names, lefs, inputs, source)
        assert len(again.splitlines()) == len(text.splitlines()), path.name
        for number, (written, committed) in enumerate(zip(again.splitlines(), text.splitlines()), 1):
            # the states are printed to six digits, each within half a unit of the sixth, and so is their mean: the
            # mean of the printed states lies within one unit of the sixth digit of the printed mean
            if committed.startswith("    cell_leakage_power : "):
                mean = float(committed.split(":")[1].rstrip(";"))
                unit = 10 ** (math.floor(math.log10(mean)) - 5)
                assert abs(float(written.split(":")[1].rstrip(";")) - mean) <= unit * (1 + 1e-9), \
                    f"{path.name}:{number}"
            else:
                assert written == committed, f"{path.name}:{number}"
        assert again.endswith("}\n") and text.endswith("}\n")
