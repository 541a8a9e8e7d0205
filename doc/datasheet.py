"""Fills doc/datasheet.in from a signoff run of signoff/kasrx.toml and draws its plots.

    python3 doc/datasheet.py RUN DOC [WHICH]

RUN is the run's folder (build/signoff/kasrx), DOC the folder of datasheet.in, where
datasheet.rst, s11.png and baseband.png are written. WHICH names the run where it was not made
on this checkout's commit. Every figure must be in the run."""

import csv
import datetime
import json
import os
import re
import subprocess
import sys
import textwrap
import tomllib

CORNERS = ["typ", "slow", "fast"]

# where each bench's figures come from: the TIA, DAC and comparator are drawn, and a bench that
# simulates one of them runs its extraction; the other blocks are schematics
SOURCES = {
    "rx": "extracted", "s11": "extracted", "offset": "extracted", "tia": "extracted",
    "startup": "extracted", "dac": "extracted", "levels": "extracted", "comparator": "extracted",
    "offset_running": "extracted", "coils": "schematic", "rules": "layout", "pairs": "layout",
    "sar": "model", "flow": "routed logic",
}

MODEL_FIGURES = [
    ("transistor conversion gain", "gain_db", "dB"),
    ("model conversion gain", "model_gain_db", "dB"),
    ("model minus transistors, magnitude", "model_error_db", "dB"),
    ("LNA transconductance Gm", "model_lna_gm_ms", "mS"),
    ("quad current share d", "model_share", ""),
    ("transimpedance ZT at dc", "model_zt_ohm", "ohm"),
    ("channel pole", "model_pole_mhz", "MHz"),
    ("noise gain, parked", "model_noise_gain_parked", ""),
    ("noise gain, parked with the replica", "model_noise_gain_replica", ""),
    ("noise gain, LO running", "model_noise_gain_running", ""),
    ("DAC LSB (bit 5 over 32)", "model_lsb_mv", "mV"),
    ("half-LSB unit", "model_half_mv", "mV"),
    ("comparator offset", "model_comp_offset_mv", "mV"),
    ("running offset, model", "model_residual_running_mv", "mV"),
    ("running offset, transistors", "running_offset_mv", "mV"),
    ("output shift at the LO start, transistors", "lo_shift_mv", "mV"),
]


def fail(message):
    sys.exit(f"datasheet: {message}")


def read(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as handle:
        return handle.read()


def figures(text):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", text, re.M):
        found[name] = float(value)
    return found


def number(value):
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1 or value == 0:
        return f"{value:.2f}"
    return f"{value:.3g}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def limit_text(row):
    unit = " " + row.get("unit", "") if row.get("unit", "") not in ("", "count") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    return ", ".join(parts)


def results(run, rows):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    lines = []
    for row in rows:
        if row.get("stretch"):
            continue
        name = row["name"]
        if name not in values:
            fail(f"row {name} has no value in the run")
        cells = {}
        for record in values[name]:
            where = record["where"]
            corner = re.match(r"\w+", where).group(0)
            value = float(record["value"])
            note = re.search(r"sigma of \d+ samples", where)
            if corner not in cells:
                cells[corner] = [value, 0, note.group(0) if note else ""]
            elif "max" in row and value > cells[corner][0] or "max" not in row and value < cells[corner][0]:
                cells[corner][0] = value
            if "sample" in where and not note:
                cells[corner][1] += 1
        shown = []
        for corner in CORNERS:
            if corner not in cells:
                shown.append("")
                continue
            value, samples, note = cells[corner]
            text = str(int(value)) if row.get("unit") in ("count", "cycles") and value == int(value) else number(value)
            if samples > 1:
                text += f" (worst of {samples})"
            elif note:
                text += f" ({note})"
            shown.append(text)
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench)
        if source is None:
            fail(f"no source for bench {bench}")
        if name == "model_agreement":
            source = "model against extracted"
        lines.append([name, limit_text(row), *shown, row.get("unit", ""), source])
    return table(["row", "limit", "typ", "slow", "fast", "unit", "source"], lines)


def model(run):
    per_corner = {corner: figures(read(os.path.join(run, "spec", "rx", corner, "command.log")))
                  for corner in CORNERS}
    lines = []
    for label, name, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in per_corner[corner]:
                fail(f"no {name} in the rx bench's log at {corner}")
            cells.append(number(per_corner[corner][name]))
        lines.append([label, *cells, unit])
    return table(["figure", "typ", "slow", "fast", "unit"], lines)


def plot(script):
    subprocess.run(["gnuplot"], input=script, text=True, check=True)


def s11_plot(run, doc, work):
    series = []
    for corner in CORNERS:
        path = os.path.join(run, "spec", "s11", corner, "s11.dat")
        points = [line.split() for line in read(path).splitlines() if line.strip()]
        if len(points) != 81:
            fail(f"{path} holds {len(points)} points, 81 expected")
        series.append(f"'{path}' using ($1 / 1e9):2 with lines lw 2 title '{corner}'")
    plot(f"""set terminal pngcairo size 640,360 font 'sans,9'
set output '{os.path.join(doc, "s11.png")}'
set xlabel 'frequency (GHz)'
set ylabel 'S11 (dB)'
set yrange [-20:0]
set grid
set key bottom right
set arrow from 2.40,-10 to 2.48,-10 nohead dt 2 lc rgb 'black'
plot {", ".join(series)}
""")


def baseband_plot(run, doc, work):
    path = os.path.join(run, "spec", "rx", "typ", "sequence.dat")
    kept = os.path.join(work, "baseband.dat")
    last = -1.0
    count = 0
    with open(path) as source, open(kept, "w") as target:
        header = source.readline().split()
        if header[:4] != ["time", "v(rfin)", "v(bbp)", "v(bbn)"]:
            fail(f"{path} starts with {header}, not time, v(rfin), v(bbp), v(bbn)")
        for line in source:
            time, _, bbp, bbn = line.split()[:4]
            time = float(time)
            if time - last >= 2e-9:
                target.write(f"{time * 1e6} {(float(bbp) - float(bbn)) * 1e3}\n")
                last = time
                count += 1
    if count < 1000:
        fail(f"{path} holds too few points ({count})")
    plot(f"""set terminal pngcairo size 640,360 font 'sans,9'
set output '{os.path.join(doc, "baseband.png")}'
set xlabel 'time (us)'
set ylabel 'bbp - bbn (mV)'
set grid
set key off
set xrange [0:9.3]
set yrange [-170:190]
set label 'parked search' at 0.5,90
set label 'running search, LNA muted' at 4.1,90
set label 'LNA on, -50 dBm' at 7.4,170
plot '{kept}' using 1:2 with lines lw 1 lc rgb '#1f77b4'
""")


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: python3 doc/datasheet.py RUN DOC [WHICH]")
    run, doc = sys.argv[1], sys.argv[2]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = os.path.join(root, "build", "datasheet")
    os.makedirs(work, exist_ok=True)

    rows = []
    for config in ("signoff/kasrx.limits.toml", "signoff/kasrx.toml"):
        with open(os.path.join(root, config), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])

    report = json.loads(read(os.path.join(run, "report.json")))
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "report.json")),
                                               datetime.timezone.utc)
    commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    state = " with uncommitted changes" if changed else ""
    pending = [line.split()[0] for line in read(os.path.join(root, "signoff", "pending")).splitlines()
               if line.strip() and not line.startswith("#") and ":" in line.split()[0]]
    which = sys.argv[3] if len(sys.argv) == 4 else f"the signoff run of signoff/kasrx.toml on commit {commit}{state}"
    run_text = (f"The figures below are from {which}, finished {finished:%Y-%m-%d %H:%M} UTC, whose verdict was "
                f"{report['verdict']}. "
                + (f"Rows open on the pending list: {', '.join(p.split(':')[-1] for p in pending)}."
                   if pending else "No row judged by signoff is on the pending list."))

    s11_plot(run, doc, work)
    baseband_plot(run, doc, work)

    sweep = read(os.path.join(doc, "cal_sweep.rst"))
    text = read(os.path.join(doc, "datasheet.in"))
    filled = (text.replace("@RUN@", textwrap.fill(run_text, 100))
                  .replace("@RESULTS@", results(run, rows))
                  .replace("@MODEL@", model(run))
                  .replace("@SWEEP@", sweep.strip()))
    if "@" in re.sub(r"\S+@\S+\.\S+", "", filled):
        fail("a placeholder of datasheet.in is left unfilled")
    with open(os.path.join(doc, "datasheet.rst"), "w") as handle:
        handle.write(".. written by doc/datasheet.py from doc/datasheet.in and the run named below\n\n")
        handle.write(filled)
    print(f"datasheet: {os.path.join(doc, 'datasheet.rst')} written ({commit}{state})")


if __name__ == "__main__":
    main()
