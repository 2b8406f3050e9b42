# ==============================================================================
# plot_curves.py   Datasheet plots from a sign-off run
# ==============================================================================
# Usage: python3 scripts/plot_curves.py RUN_FOLDER OUTPUT_FOLDER
# Writes start_up_tt.png and tuning.png; both are generated files.

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

run, out = map(pathlib.Path, sys.argv[1:3])
spec = run / "spec"


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


# ------------------------------------------------------------------ start-up
wave = (spec / "macro" / "tt" / "startup.txt").read_text().split("\n")
names = wave[0].split()
rows = [list(map(float, line.split())) for line in wave[1:] if line.strip()]
time = [row[0] * 1e9 for row in rows]
enable = next(t for t, row in zip(time, rows) if row[names.index("v(en)")] > 0.9)
fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
for name, style in (("v(i)", "-"), ("v(q)", "--")):
    ax.plot([t - enable for t in time], [row[names.index(name)] for row in rows], style, linewidth=1, label=name[2])
ax.set_xlim(-20, 800)
ax.set_xlabel("time from EN (ns)")
ax.set_ylabel("V")
ax.set_title("I and Q after enable, tt, code 16, VTUNE 1.0 V (schematic)")
ax.legend(loc="lower right")
fig.tight_layout()
fig.savefig(out / "start_up_tt.png")

# ------------------------------------------------------------------ tuning
fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
for corner in ("tt", "ss", "ff"):
    log = spec / "trim" / corner / "command.log"
    if not log.exists():
        continue
    found = figures(log)
    points = [(v, found.get(f"f_{str(v).replace('.', 'p')}_mhz")) for v in (0.8, 0.9, 1.0, 1.1, 1.2)]
    points = [(v, f) for v, f in points if f is not None]
    if points:
        ax.plot(*zip(*points), "o-", label=f"{corner}, code {int(found.get('trim_code', -1))}")
ax.axhspan(399, 408, color="0.85", label="399 to 408 MHz")
ax.set_xlabel("VTUNE (V)")
ax.set_ylabel("frequency (MHz)")
ax.set_title("Frequency at the trimmed code (extracted core)")
ax.legend(fontsize=8)
fig.tight_layout()
fig.savefig(out / "tuning.png")
