# ------------------------------------------------------------------
#  test_schematics.py   cell sources against their xschem netlists
# ------------------------------------------------------------------
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "cir2sch.py"
RCFILE = ROOT / "xschem" / "xschemrc"
CASES = ROOT / "tests" / "cases" / "cir2sch"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
PDK = os.environ.get("PDK") or "sky130A"
KIT_SYMBOLS = Path(PDK_ROOT) / PDK / "libs.tech" / "xschem" / "sky130_fd_pr"

# ------------------------------------------------------------------
#  device pins in .cir order
# ------------------------------------------------------------------

CIR_PINS = {
    "nfet_g5v0d10v5": ("D", "G", "S", "B"),
    "pfet_g5v0d10v5": ("D", "G", "S", "B"),
    "res_high_po":    ("P", "M", "B"),
    "cap_mim_m3_1":   ("c0", "c1"),
}
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SOURCES = sorted(CASES.glob("*.cir")) + sorted((ROOT / "cells").glob("*.cir"))

# ------------------------------------------------------------------
#  helpers
# ------------------------------------------------------------------


def family(model):
    return "res_high_po" if model.startswith("res_high_po") else model


def netlist_pin_order(model):
    """Pin names in the order xschem writes them, which is the order of the symbol's pin boxes."""
    text = (KIT_SYMBOLS / f"{model}.sym").read_text()
    return tuple(re.findall(r"^B 5 [^{]*\{name=(\S+)", text, re.M))


def joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(value):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", value.lower())
    assert match, f"not a number: {value}"
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_source(path):
    """Subcircuit name, ports and devices of a .cir, parsed here without the generator."""
    name, ports, devices = None, [], {}
    for line in joined(path.read_text()):
        line = re.split(r"(?:^|\s)\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "Cc":
            devices[words[0].upper()] = {"model": "capa", "pins": {"p": words[1], "m": words[2]},
                                         "values": {"value": number(words[3])}}
        else:
            position = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            model = words[position][len("sky130_fd_pr__"):]
            values = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words[position + 1:])}
            if family(model) in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
                values.setdefault("nf", 1.0)
            values.pop("m", None)
            values.pop("mult", None)
            devices[words[0].upper()] = {"model": model, "pins": dict(zip(CIR_PINS[family(model)], words[1:position])),
                                         "values": values}
    return name, ports, devices


def read_netlist(path):
    name, ports, devices, raw = None, [], {}, {}
    for line in joined(path.read_text()):
        if not line or line.startswith("*"):
            continue
        words = shlex.split(line)
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() in (".ends", ".end"):
            continue
        elif words[0][0] in "Cc":
            devices[words[0].upper()] = {"model": "capa", "pins": {"p": words[1], "m": words[2]},
                                         "values": {"value": words[3]}}
            raw[words[0].upper()] = dict(word.split("=", 1) for word in words[4:])
        else:
            position = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            model = words[position][len("sky130_fd_pr__"):]
            parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[position + 1:])}
            devices[words[0].upper()] = {"model": model,
                                         "pins": dict(zip(netlist_pin_order(model), words[1:position])),
                                         "values": parameters}
            raw[words[0].upper()] = parameters
    return name, ports, devices, raw


def generate(source, folder):
    return subprocess.run([sys.executable, str(TOOL), str(source), "-o", str(folder)],
                          capture_output=True, text=True, timeout=60)


def netlist(schematic, folder, spice_name, top_is_subckt=1, library=None):
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if library:
        environment["XSCHEM_USER_LIBRARY_PATH"] = str(library)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
                           "--tcl", f"set top_is_subckt {top_is_subckt}; set undo_type memory",
                           "-o", str(folder), "-N", spice_name, str(schematic)],
                          capture_output=True, text=True, timeout=120, env=environment)
    output = Path(folder) / spice_name
    assert done.returncode == 0, (f"xschem returned {done.returncode} on {schematic} (10 marks an ERC error such as"
                                  f" an undriven gate net):\n{done.stdout}\n{done.stderr}")
    assert output.is_file(), f"xschem wrote no netlist for {schematic}:\n{done.stderr}"
    text = output.read_text()
    assert "IS MISSING" not in text, f"a symbol was not found:\n{text}"
    return output

# ------------------------------------------------------------------
#  generated views against the source
# ------------------------------------------------------------------


@pytest.mark.parametrize("source", SOURCES, ids=lambda path: path.relative_to(ROOT).as_posix())
def test_netlist_matches_source(source, tmp_path):
    done = generate(source, tmp_path)
    assert done.returncode == 0, done.stderr
    cell = source.stem
    schematic = tmp_path / f"{cell}.sch"
    symbol = tmp_path / f"{cell}.sym"
    assert schematic.is_file() and symbol.is_file()
    head = schematic.read_text()[:600]
    assert head.startswith("v {xschem version=")
    assert "Typed out by tools/cir2sch.py from" in head and "by hand" in head

    expected_name, expected_ports, expected = read_source(source)
    name, ports, devices, raw = read_netlist(netlist(schematic, tmp_path, f"{cell}.spice"))

    assert name == expected_name == cell
    assert ports == expected_ports, "port order differs from the .subckt line"
    assert sorted(devices) == sorted(expected), "instances differ"
    for instance, want in expected.items():
        got = devices[instance]
        assert got["model"] == want["model"], instance
        assert got["pins"] == want["pins"], f"{instance}: nets on its pins differ"
        for key, value in want["values"].items():
            assert number(got["values"][key]) == pytest.approx(value, rel=1e-12), f"{instance}: {key}"
        if family(want["model"]) in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
            for key in JUNCTION_KEYS:
                assert key in raw[instance], f"{instance}: no {key}"
                assert "W" in raw[instance][key] and "nf" in raw[instance][key], \
                    f"{instance}: {key}={raw[instance][key]} is not the kit expression"
            assert raw[instance]["mult"] == "1" and raw[instance]["m"] == "1", instance
        elif want["model"] != "capa":
            assert raw[instance].get("m") == "1", instance


@pytest.mark.parametrize("source", sorted(CASES.glob("*.cir")), ids=lambda path: path.name)
def test_output_is_repeatable(source, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder in (first, second):
        done = generate(source, folder)
        assert done.returncode == 0, done.stderr
    for suffix in (".sch", ".sym"):
        name = source.stem + suffix
        assert (first / name).read_bytes() == (second / name).read_bytes(), f"{name} differs between runs"

    one = netlist(first / f"{source.stem}.sch", first, "one.spice").read_bytes()
    two = netlist(first / f"{source.stem}.sch", first, "two.spice").read_bytes()
    assert one == two


@pytest.mark.parametrize("source", sorted(CASES.glob("*.cir")), ids=lambda path: path.name)
def test_labels_and_reasons_are_shown(source, tmp_path):
    assert generate(source, tmp_path).returncode == 0
    texts = re.findall(r"^T \{((?:[^{}\\]|\\.)*)\}", (tmp_path / f"{source.stem}.sch").read_text(), re.M | re.S)
    for line in joined(source.read_text()):
        if "$" in line and not line.startswith("*"):
            reason = re.split(r"(?:^|\s)\$", line, maxsplit=1)[1].strip()
            if reason != "estimated wire load":
                assert reason in texts, f"reason '{reason}' is not on the schematic"
    body = source.read_text().split(".subckt", 1)[1]
    for label in re.findall(r"^\*\s*(\S.*)$", body, re.M):
        assert any(label.strip() in text for text in texts), f"group label '{label}' is not on the schematic"


def test_symbol_serves_a_parent(tmp_path):
    source = CASES / "ex_sensor.cir"
    assert generate(source, tmp_path).returncode == 0
    _, ports, _ = read_source(source)
    (tmp_path / "parent.sch").write_text(
        "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {ex_sensor.sym} 0 0 0 0 {name=x1}\n")
    text = netlist(tmp_path / "parent.sch", tmp_path, "parent.spice", top_is_subckt=0, library=tmp_path).read_text()
    call = next(line for line in joined(text) if line.lower().startswith("x1 "))
    assert call.split()[-1] == "ex_sensor"
    assert len(call.split()) == len(ports) + 2
    assert f".subckt ex_sensor {' '.join(ports)}" in text

# ------------------------------------------------------------------
#  malformed sources
# ------------------------------------------------------------------


MALFORMED = [
    ("bad_device.cir",  6, "unknown device model sky130_fd_pr__nfet_01v8"),
    ("bad_element.cir", 7, "unknown device 'R1'"),
    ("bad_pins.cir",    6, "nfet_g5v0d10v5 takes 4 pins (D G S B), found 3"),
    ("bad_mult.cir",    8, "m=2 is not allowed"),
    ("bad_load.cir",    6, "capacitor C1 lacks the comment '$ estimated wire load'"),
]


@pytest.mark.parametrize("file_name, line, message", MALFORMED, ids=[case[0] for case in MALFORMED])
def test_malformed_source_is_refused(file_name, line, message, tmp_path):
    done = generate(CASES / "malformed" / file_name, tmp_path)
    assert done.returncode == 1
    assert f"{file_name}:{line}: {message}" in done.stderr, done.stderr
    assert not list(tmp_path.iterdir()), "views were written for a malformed source"


def test_missing_source_is_refused(tmp_path):
    done = generate(tmp_path / "absent.cir", tmp_path)
    assert done.returncode == 1
    assert "absent.cir: no such file" in done.stderr
