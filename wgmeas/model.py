# ------------------------------------------------------------------
#  model.py   command bench that fits and checks the Verilog-A model
# ------------------------------------------------------------------
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

from wgmeas import gm, model_fit, script, table
from wgmeas.script import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP_BODY = os.path.join(ROOT, "benches", "model", "gm_sweep.sp")
OUTPUT_BODY = os.path.join(ROOT, "benches", "model", "output.sp")
WRAPPER = os.path.join(ROOT, "benches", "model", "woodgrain_va.spice")
TOP_LEVELS = os.path.join(ROOT, "spice", "woodgrain.spice")
SOURCE = os.path.join(ROOT, "va", "woodgrain.va")

FIT_CODES = (16, 31)
COMPARE_CODES = (0, 16, 31)
DV = 0.01
CARD = "woodgrain_card"
OSDI = "woodgrain.osdi"
SUFFIX = {0: "lo", 1: "hi"}

OUTPUT_VALUES = ("i_vs_pos", "i_vs_neg", "i_id_pos", "i_id_neg", "ocm_idle",
                 "ocm_push", "i_cm", "v_iref", "i_pin")
VALUE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")


def number_from(name, text):
    try:
        value = float(text)
    except ValueError:
        raise table.DataError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise table.DataError(f"{name} = {text} is not finite")
    return value


def read_body(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise SimulationError(f"{path} not found") from None


# ------------------------------------------------------------------
#  decks and runs
# ------------------------------------------------------------------
class Bench:

    def __init__(self, folder, header, netlist, rng, vdd):
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.rng = rng
        self.vdd = vdd
        self.sweep_body = read_body(SWEEP_BODY)
        self.output_body = read_body(OUTPUT_BODY)

    def deck(self, title, body, cells, code, probes, control=()):
        return script.assemble_deck(
            title, body, ROOT,
            [f'.include "{self.header}"',
             *cells,
             f".param code={code}",
             f".param probes={int(probes)}"],
            control)

    def transistor_cells(self):
        return [f'.include "{self.netlist}"', f'.include "{TOP_LEVELS}"']

    def model_cells(self):
        return [f'.include "{os.path.join(self.folder, "woodgrain_model.spice")}"',
                f'.include "{WRAPPER}"']

    def run(self, name, text, outputs=()):
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        text = script.run_ngspice(self.folder, name)
        for output in outputs:
            path = os.path.join(self.folder, output)
            if not os.path.exists(path):
                raise SimulationError(f"{name}: no {output} written")
            os.replace(path, os.path.join(self.folder, f"{name}_{output}"))
        return text

    # --------------------------------------------------------------
    #  CM sweeps
    # --------------------------------------------------------------
    def sweep(self, code, model):
        kind = "model" if model else "transistors"
        name = f"{kind}_c{code}"
        probes = not model
        if model:
            text = self.deck(f"woodgrain model bench, Verilog-A model, code {code}",
                             self.sweep_body, self.model_cells(), code, False,
                             [f"pre_osdi {os.path.join(self.folder, OSDI)}"])
        else:
            text = self.deck(f"woodgrain model bench, transistors, code {code}",
                             self.sweep_body, self.transistor_cells(), code, probes)
        outputs = ["gm_sweep.dat"] + (["pair_n.dat", "pair_p.dat"] if probes else [])
        self.run(name, text, outputs)
        print(f"model: {name} done", file=sys.stderr)
        return self.read_sweep(name, probes)

    def read_sweep(self, name, probes):
        path = os.path.join(self.folder, f"{name}_gm_sweep.dat")
        data = table.read_table(path, ("vcm", "i_pos", "i_neg"))
        try:
            values = gm.gm_sweep(data["vcm"], data["i_pos"], data["i_neg"], DV)
        except table.DataError as error:
            raise table.DataError(f"{path}: {error}") from None
        result = {"vcm": data["vcm"], "gm": values}
        if probes:
            for pair in ("n", "p"):
                path = os.path.join(self.folder, f"{name}_pair_{pair}.dat")
                currents = table.read_table(path, ("vcm", "i_pos", "i_neg"))
                if currents["vcm"].shape != data["vcm"].shape or not np.allclose(
                        currents["vcm"], data["vcm"], atol=1e-6):
                    raise table.DataError(f"{path}: CM points differ from "
                                          "the gm sweep")
                result[f"i_{pair}"] = 0.5 * (currents["i_pos"] + currents["i_neg"])
        return result

    # --------------------------------------------------------------
    #  output conductance, CM hold and current limit
    # --------------------------------------------------------------
    def output(self):
        code = model_fit.MID_CODE
        text = self.deck(f"woodgrain model bench, transistor outputs, code {code}",
                         self.output_body, self.transistor_cells(), code, False)
        log = self.run("transistors_output", text)
        values = {}
        for line in log.splitlines():
            match = VALUE.fullmatch(line)
            if match and match.group(1) in OUTPUT_VALUES:
                values[match.group(1)] = number_from(*match.groups())
        missing = [name for name in OUTPUT_VALUES if name not in values]
        if missing:
            raise SimulationError(f"transistors_output: no value for "
                                  f"{', '.join(missing)}")
        print("model: transistors_output done", file=sys.stderr)
        return values


# ------------------------------------------------------------------
#  parameters and card
# ------------------------------------------------------------------
def parameter_rows(fitted, output, shared, rng):
    suffix = SUFFIX[rng]
    rows = []
    for name, unit, _ in model_fit.SHARED_PARAMETERS:
        rows.append((name, shared[name], unit))
    units = {row[0]: row[1] for row in
             model_fit.LAW_PARAMETERS + model_fit.CURRENT_PARAMETERS
             + model_fit.OUTPUT_PARAMETERS}
    for name in model_fit.LAW_NAMES + model_fit.CURRENT_NAMES:
        rows.append((f"{name}_{suffix}", fitted[name], units[name]))
    for name, unit, _ in model_fit.OUTPUT_PARAMETERS:
        rows.append((f"{name}_{suffix}", output[name], unit))
    for name, value, _ in rows:
        if not math.isfinite(value):
            raise model_fit.FitError(f"parameter {name} is not finite")
    return rows


def write_parameters(folder, rows, corner, rng):
    with open(os.path.join(folder, "model_params.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value", "unit"])
        for name, value, unit in rows:
            writer.writerow([name, f"{value:.9g}", unit])
    lines = [
        "* ------------------------------------------------------------------",
        f"*  woodgrain_model.spice   fitted card, {corner}, range {rng}",
        "* ------------------------------------------------------------------",
        "* Written by wgmeas.model from the transistor runs of this folder.",
        f".model {CARD} woodgrain",
    ]
    lines += [f"+ {name:<7s} = {value:.9g}" for name, value, _ in rows]
    with open(os.path.join(folder, "woodgrain_model.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compile_model(folder):
    target = os.path.join(folder, OSDI)
    if os.path.exists(target):
        os.remove(target)
    log_path = os.path.join(folder, "openvaf.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["openvaf", SOURCE, "-o", target],
                                    stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SimulationError("openvaf not found") from None
    if result.returncode != 0 or not os.path.exists(target):
        raise SimulationError(f"openvaf failed on {SOURCE} (see openvaf.log)")


def write_compare(folder, rows):
    with open(os.path.join(folder, "compare.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vcm", "gm_transistor_us", "gm_model_us"])
        for code, vcm, transistor, model in rows:
            writer.writerow([code, f"{vcm:.4f}", f"{transistor * 1e6:.6f}",
                             f"{model * 1e6:.6f}"])


# ------------------------------------------------------------------
#  command bench
# ------------------------------------------------------------------
def run():
    if len(sys.argv) != 1:
        raise SimulationError("usage: python3 -m wgmeas.model")
    folder = script.run_folder()
    text = script.environment("SIGNOFF_RNG")
    if text not in ("0", "1"):
        raise SimulationError(f"SIGNOFF_RNG = {text} is neither 0 nor 1")
    rng = int(text)
    vdd = number_from("SIGNOFF_VDD", script.environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    bench = Bench(folder, script.environment("SIGNOFF_HEADER"),
                  script.environment("SIGNOFF_NETLIST"), rng, vdd)

    # transistors at the fit codes, their outputs, then the check code
    transistors = {code: bench.sweep(code, model=False) for code in FIT_CODES}
    outputs = bench.output()
    for code in COMPARE_CODES:
        if code not in transistors:
            transistors[code] = bench.sweep(code, model=False)

    # fit
    sweeps = {code: (transistors[code]["vcm"], transistors[code]["gm"],
                     transistors[code]["i_n"], transistors[code]["i_p"])
              for code in FIT_CODES}
    fitted, _ = model_fit.fit(sweeps, vdd)
    output = model_fit.output_parameters(
        fitted, vdd,
        limit=0.5 * (outputs["i_id_pos"] - outputs["i_id_neg"]),
        i_open=(outputs["i_vs_pos"] - outputs["i_vs_neg"]) / 0.1,
        cm_push=outputs["ocm_push"] - outputs["ocm_idle"],
        cm_current=outputs["i_cm"])
    if not (outputs["i_pin"] > 0 and outputs["v_iref"] > 0):
        raise model_fit.FitError(f"IREF pin at {outputs['v_iref']:g} V and "
                                 f"{outputs['i_pin']:g} A")
    shared = {"n0": model_fit.N0, "iref0": outputs["i_pin"],
              "rin": outputs["v_iref"] / outputs["i_pin"]}
    rows = parameter_rows(fitted, output, shared, rng)
    write_parameters(folder, rows, corner, rng)
    for name, value, _ in rows:
        print(f"param_{name} = {value:.6g}", flush=True)

    # the model with the same stimulus
    compile_model(folder)
    compared = []
    worst = {}
    for code in COMPARE_CODES:
        model = bench.sweep(code, model=True)
        reference = transistors[code]
        if model["vcm"].shape != reference["vcm"].shape or not np.allclose(
                model["vcm"], reference["vcm"], atol=1e-3):
            raise table.DataError(f"code {code}: the model's CM points differ "
                                  "from the transistors'")
        worst[code] = model_fit.worst_error_pct(model["gm"], reference["gm"])
        compared += [(code, vcm, transistor, value) for vcm, transistor, value
                     in zip(reference["vcm"], reference["gm"], model["gm"])]
    write_compare(folder, compared)
    script.emit([(f"gm_err_pct_c{code}", worst[code]) for code in COMPARE_CODES]
                + [("gm_err_pct", max(worst.values()))])


if __name__ == "__main__":
    script.main("model", run)
