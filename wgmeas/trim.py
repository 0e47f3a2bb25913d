# ------------------------------------------------------------------
#  trim.py   trim command bench, one measurement and one sweep
# ------------------------------------------------------------------
import os
import re
import sys

from wgmeas import gm, script, table, trim_code
from wgmeas.script import SimulationError

DV = 0.01
VALUE = re.compile(r"\s*(i_pos_mid|i_neg_mid)\s*=\s*(\S+)\s*")


def range_setting():
    text = script.environment("SIGNOFF_RNG")
    try:
        return trim_code.range_from_text(text)
    except trim_code.TrimError:
        raise SimulationError(f"SIGNOFF_RNG = {text} is neither 0 nor "
                              "1") from None


def printed_values(log, run):
    values = {}
    for line in log.splitlines():
        match = VALUE.fullmatch(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{run}: {name} = {text} is not a "
                                  "number") from None
        if name in values and values[name] != value:
            raise SimulationError(f"{run}: {name} is printed twice with "
                                  "different values")
        values[name] = value
    for name in ("i_pos_mid", "i_neg_mid"):
        if name not in values:
            raise SimulationError(f"{run}: no value for {name} in {run}.log")
    return values["i_pos_mid"], values["i_neg_mid"]


# ------------------------------------------------------------------
#  one simulation per code
# ------------------------------------------------------------------
class Bench:

    def __init__(self, folder, header, netlist, body):
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.body = body

    def deck(self, code, sweep):
        # The runs sit in the bench's own folder, so the body's includes
        # are resolved against the project root, where the command starts.
        return script.assemble_deck(
            f"woodgrain trim {'sweep' if sweep else 'measurement'}, code {code}",
            self.body, os.getcwd(),
            [f'.include "{self.header}"',
             f'.include "{self.netlist}"',
             f".param code={code}",
             f".param sweep={int(sweep)}"],
            ["set num_threads=1"])

    def simulate(self, code, sweep=False):
        run = f"trim_c{code}_sweep" if sweep else f"trim_c{code}"
        table_path = os.path.join(self.folder, "gm_sweep.dat")
        if os.path.exists(table_path):
            os.remove(table_path)
        with open(os.path.join(self.folder, f"{run}.sp"), "w") as handle:
            handle.write(self.deck(code, sweep))

        text = script.run_ngspice(self.folder, run)
        i_pos, i_neg = printed_values(text, run)

        if sweep:
            if not os.path.exists(table_path):
                raise SimulationError(f"{run}: no gm_sweep.dat written")
            os.replace(table_path, self.sweep_path(code))
        return float(gm.gm_pair(i_pos, i_neg, DV))

    def sweep_path(self, code):
        return os.path.join(self.folder, f"gm_sweep_c{code}.dat")

    def measure(self, code):
        value = self.simulate(code)
        print(f"trim: code {code:2d}  gm {value * 1e6:.4g} uS", file=sys.stderr)
        if value <= 0:
            raise table.DataError(f"trim_c{code}: gm at mid-supply is "
                                  f"{value * 1e6:g} uS, not positive")
        return value

    def sweep(self, code):
        """gm at mid-supply and over the CM sweep at one code."""
        value = self.simulate(code, sweep=True)
        print(f"trim: code {code:2d}  gm {value * 1e6:.4g} uS, CM sweep",
              file=sys.stderr)
        path = self.sweep_path(code)
        data = table.read_table(path, ("vcm", "i_pos", "i_neg"))
        try:
            values = gm.gm_sweep(data["vcm"], data["i_pos"], data["i_neg"], DV)
        except table.DataError as error:
            raise table.DataError(f"{path}: {error}") from None
        if value <= 0:
            raise table.DataError(f"trim_c{code}_sweep: gm at mid-supply is "
                                  f"{value * 1e6:g} uS, not positive")
        return value, values


# ------------------------------------------------------------------
#  command bench
# ------------------------------------------------------------------
def run():
    if len(sys.argv) != 2:
        raise SimulationError("usage: python3 -m wgmeas.trim BODY.sp")
    with open(sys.argv[1]) as handle:
        body = handle.read()
    folder = script.run_folder()
    rng = range_setting()
    bench = Bench(folder, script.environment("SIGNOFF_HEADER"),
                  script.environment("SIGNOFF_NETLIST"), body)

    # The procedure sees the range and the code-16 gm, nothing of the corner.
    centre = bench.measure(trim_code.CENTRE)
    code = trim_code.pick_code(rng, centre)
    trimmed, sweep = bench.sweep(code)
    script.emit([
        ("code",    code),
        ("gm16_us", centre * 1e6),
        ("gm_us",   trimmed * 1e6),
        ("err_pct", gm.error_pct(trimmed, gm.target(rng))),
        ("var_pct", gm.variation_pct(sweep)),
    ])


if __name__ == "__main__":
    script.main("trim", run)
