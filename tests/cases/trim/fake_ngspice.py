# ------------------------------------------------------------------
#  fake_ngspice.py   stand-in simulator for trim plumbing tests
# ------------------------------------------------------------------
import os
import re
import sys

deck = open(sys.argv[-1]).read()
code = int(re.search(r"^\.param code=(\d+)$", deck, re.MULTILINE).group(1))
sweep = int(re.search(r"^\.param sweep=([01])$", deck, re.MULTILINE).group(1))
mode = os.environ.get("FAKE_NGSPICE_MODE", "")
with open("fake_calls.txt", "a") as calls:
    calls.write(f"{code} {sweep} {' '.join(sys.argv[1:])}\n")

# gm in S, base and step in uS
base, step = map(float, os.environ.get("FAKE_NGSPICE_GM", "50,3").split(","))
gm = (base + step * code) * 1e-6
if mode == "negative":
    gm = -gm
offset = 4e-9
print("Circuit: woodgrain trim")
if mode == "exit" or (mode == "sweep_exit" and sweep):
    print("simulator gave up")
    sys.exit(1)
if mode == "error":
    print("Error: unknown subckt: xdut inp inn outp outn wg_top")
if mode == "sweep_error" and sweep:
    print("Error: timestep too small; trouble with node xdut.cs")
if mode == "fatal":
    print("doAnalyses: OP:  fatal singular matrix")
if mode == "garbled":
    print("i_pos_mid = 2.5e-07uA")
else:
    print(f"i_pos_mid = {gm * 0.0025 + offset:.5e}")
if mode != "missing":
    print(f"i_neg_mid = {-gm * 0.0025 + offset:.5e}")

# stray_table: the code-16 run leaves a table and the sweep run writes none
if mode == "stray_table" and not sweep:
    with open("gm_sweep.dat", "w") as table:
        table.write(" vcm i_pos i_neg\n 1.65 1e-6 -1e-6\n")
if sweep and mode not in ("no_table", "stray_table"):
    # the spread over CM depends on the code, so a sweep at a wrong code shows
    spread = 0.01 + 0.0005 * code
    rows = [(0.1, 1 + spread), (1.65, 1.0), (3.2, 1 - spread)]
    with open("gm_sweep.dat", "w") as table:
        table.write(" vcm             i_pos           i_neg          \n")
        for vcm, scale in rows:
            half = gm * scale * 0.0025
            table.write(f" {vcm:.8e}  {half + offset:.8e}  "
                        f"{-half + offset:.8e} \n")
