#=======================================================================
# plots.py  Datasheet figures from a sign-off run
#=======================================================================
# The doc/datasheet_*.png files are generated: this script draws the
# output, law error, read-back, gain hold, tap and noise plots from a
# sign-off run folder, and layout/plot_layout.py draws the layout plot from the core's
# GDS.
# Run with /usr/bin/python3 doc/plots.py build/signoff/kited
import csv
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
GDS = ROOT / "build" / "layout" / "kited_core.gds"

CORNERS = ("tt", "slow", "fast")
POWERS = (-20, -17, -14, -11, -8, -5)
STYLE = {"tt": ("#1f5fa8", "o"), "slow": ("#2a8a3e", "s"), "fast": ("#c0392b", "^")}
NETLISTS = {"extracted kited_core, other cells schematic": "extracted core"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")


class PlotError(Exception):
    pass


#-----------------------------------------------------------------------
# Run files
#-----------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    return path.read_text()


def printed_figures(path, names):
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, text = match.groups()
            if name in found:
                raise PlotError(f"{path}: figure {name} is printed twice")
            found[name] = text
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no printed figure {', '.join(missing)}")
    return found


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {text} is not a finite number")
    return value


def netlist_of(path):
    source = printed_figures(path, ["source"])["source"]
    if source not in NETLISTS:
        raise PlotError(f"{path}: unknown netlist in 'source = {source}'")
    return NETLISTS[source]


# The header of each simulation holds its process, temperature and
# supply, in header.spice for a command bench and atop run.sp for a deck
def conditions(folder):
    path = folder / "header.spice"
    if not path.is_file() and (folder / "run.sp").is_file():
        path = folder / "run.sp"
    text = read_text(path)
    process = re.search(r"cornerMOSlv\.lib\s+mos_(\w+?)(?:_mismatch)?\s*$", text, re.M)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M)
    if not (process and temp and vdd):
        raise PlotError(f"{path}: no process, .temp or vdd line")
    return {"process": process.group(1),
            "temp": number(path, ".temp", temp.group(1)),
            "vdd": number(path, "vdd", vdd.group(1))}


def label(corner, condition):
    return f"{corner}: {condition['process']}, {condition['vdd']:g} V, {condition['temp']:g} C"


def values_rows(run):
    path = run / "spec" / "values.csv"
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise PlotError(f"{path}: header lacks row, where, value or unit")
    rows = list(reader)
    for index, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise PlotError(f"{path}: line {index} does not have the header's columns")
    return path, rows


#-----------------------------------------------------------------------
# Trimmed law at the corners
#-----------------------------------------------------------------------

# The law bench's run folder and log at each corner
def law_logs(run):
    for corner in CORNERS:
        folder = run / "spec" / "law" / corner
        yield corner, folder, folder / "command.log"


def law_sweeps(run):
    sweeps = {}
    netlists = set()
    for corner, folder, path in law_logs(run):
        names = ["zero_mv"]
        names += [f"out_m{-power}_dbm_mv" for power in POWERS]
        names += [f"deviation_m{-power}_dbm_db" for power in POWERS]
        texts = printed_figures(path, names)
        figures = {name: number(path, name, texts[name]) for name in names}
        above = [figures[f"out_m{-power}_dbm_mv"] - figures["zero_mv"] for power in POWERS]
        for power, value in zip(POWERS, above):
            if value <= 0.0:
                raise PlotError(f"{path}: output at {power} dBm is not above"
                                f" the zero level ({value:.4g} mV)")
        sweeps[corner] = {
            "above": above,
            "deviation": [figures[f"deviation_m{-power}_dbm_db"] for power in POWERS],
            "condition": conditions(folder),
        }
        netlists.add(netlist_of(path))
    if len(netlists) != 1:
        raise PlotError(f"law logs name different netlists: {sorted(netlists)}")
    return sweeps, netlists.pop()


def axes(title, subtitle):
    figure, ax = plt.subplots(figsize=(6, 4), dpi=100)
    figure.patch.set_facecolor("white")
    ax.set_facecolor("white")
    ax.grid(True, which="both", color="#dddddd", linewidth=0.6)
    ax.set_title(f"{title}\n{subtitle}", fontsize=10)
    return figure, ax


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, facecolor="white")
    plt.close(figure)


def plot_output(sweeps, subtitle, folder):
    figure, ax = axes("Output above the zero-input level, trimmed", subtitle)
    for corner in CORNERS:
        colour, marker = STYLE[corner]
        ax.plot(POWERS, sweeps[corner]["above"], color=colour, marker=marker,
                label=label(corner, sweeps[corner]["condition"]))
    ax.set_yscale("log")
    ax.set_xlabel("Available input power (dBm)")
    ax.set_ylabel("vout - zero-input level (mV)")
    ax.set_xticks(POWERS)
    ax.legend(fontsize=8, loc="upper left")
    save(figure, folder, "datasheet_output.png")


def plot_law_error(sweeps, subtitle, folder):
    figure, ax = axes("Deviation from the square-law fit, trimmed", subtitle)
    for limit in (-1.0, 1.0):
        ax.axhline(limit, color="#555555", linestyle="--", linewidth=1.0)
    ax.text(POWERS[0], 1.03, "limit 1 dB", fontsize=8, color="#555555", va="bottom")
    for corner in CORNERS:
        colour, marker = STYLE[corner]
        ax.plot(POWERS, sweeps[corner]["deviation"], color=colour, marker=marker,
                label=label(corner, sweeps[corner]["condition"]))
    ax.set_ylim(-1.3, 1.3)
    ax.set_xlabel("Available input power (dBm)")
    ax.set_ylabel("Deviation (dB)")
    ax.set_xticks(POWERS)
    ax.legend(fontsize=8, loc="lower right")
    save(figure, folder, "datasheet_law_error.png")


#-----------------------------------------------------------------------
# Power read back at the corners
#-----------------------------------------------------------------------

# The law bench prints the read-back error at each level with the stored
# zero (readback_m20_dbm_db ...) and with the zero read at the corner
# (readback_zero_m20_dbm_db ...). Below -14 dBm the stored-zero reading
# is printed only where the output stands above the stored zero, and
# lost_levels counts the levels left out.
def readbacks(run):
    result = {}
    netlists = set()
    for corner, folder, path in law_logs(run):
        always = ["lost_levels"]
        always += [f"readback_m{-power}_dbm_db" for power in POWERS if power >= -14]
        always += [f"readback_zero_m{-power}_dbm_db" for power in POWERS]
        texts = printed_figures(path, always)
        lost = number(path, "lost_levels", texts["lost_levels"])
        low = [f"readback_m{-power}_dbm_db" for power in POWERS if power < -14]
        present = {}
        for line in read_text(path).splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in low:
                present[match.group(1)] = number(path, match.group(1), match.group(2))
        if len(present) + lost != len(low):
            raise PlotError(f"{path}: {len(present)} low-level read-backs printed"
                            f" and {lost:g} lost, not {len(low)} in all")
        stored = []
        for power in POWERS:
            name = f"readback_m{-power}_dbm_db"
            if name in texts:
                stored.append((power, number(path, name, texts[name])))
            elif name in present:
                stored.append((power, present[name]))
        local = [(power, number(path, f"readback_zero_m{-power}_dbm_db",
                                texts[f"readback_zero_m{-power}_dbm_db"])) for power in POWERS]
        result[corner] = {"stored": stored, "local": local, "condition": conditions(folder)}
        netlists.add(netlist_of(path))
    if len(netlists) != 1:
        raise PlotError(f"law logs name different netlists: {sorted(netlists)}")
    return result, netlists.pop()


def plot_readback(result, subtitle, folder):
    figure, ax = axes("Power read back from the 27 C trim, less the true power", subtitle)
    for limit in (-2.0, 2.0):
        ax.axhline(limit, color="#555555", linestyle="--", linewidth=1.0)
    ax.text(POWERS[0], 2.05, "limit 2 dB", fontsize=8, color="#555555", va="bottom")
    ax.axvspan(-20.5, -14.5, color="#f2f2f2", zorder=0)
    for corner in CORNERS:
        colour, marker = STYLE[corner]
        entry = result[corner]
        ax.plot([p for p, _ in entry["stored"]], [e for _, e in entry["stored"]],
                color=colour, marker=marker,
                label=label(corner, entry["condition"]) + ", stored zero")
        ax.plot([p for p, _ in entry["local"]], [e for _, e in entry["local"]],
                color=colour, marker=marker, linestyle=":", markerfacecolor="none",
                label=label(corner, entry["condition"]) + ", zero read")
    ax.set_ylim(-4.0, 4.0)
    ax.set_xlabel("Available input power (dBm)")
    ax.set_ylabel("Power read - true power (dB)")
    ax.set_xticks(POWERS)
    ax.text(-17.5, -3.8, "stored zero: not held\nbelow -14 dBm", fontsize=7,
            color="#555555", ha="center", va="bottom")
    ax.legend(fontsize=6.5, loc="upper right")
    save(figure, folder, "datasheet_readback.png")


#-----------------------------------------------------------------------
# Both taps
#-----------------------------------------------------------------------
PA_POWERS = (-5, -2, 1, 4, 7, 10)


def power_name(power):
    return f"m{-power}" if power < 0 else f"{power}"


# The PA-output tap's bench prints its sweep under the same names, 15 dB
# higher
def pa_sweeps(run):
    sweeps = {}
    netlists = set()
    for corner in CORNERS:
        folder = run / "spec" / "pa" / corner
        path = folder / "command.log"
        names = ["zero_mv"] + [f"out_{power_name(power)}_dbm_mv" for power in PA_POWERS]
        texts = printed_figures(path, names)
        figures = {name: number(path, name, texts[name]) for name in names}
        above = [figures[f"out_{power_name(power)}_dbm_mv"] - figures["zero_mv"]
                 for power in PA_POWERS]
        if min(above) <= 0.0:
            raise PlotError(f"{path}: an output is not above the zero level")
        sweeps[corner] = {"above": above, "condition": conditions(folder)}
        netlists.add(netlist_of(path))
    if len(netlists) != 1:
        raise PlotError(f"pa logs name different netlists: {sorted(netlists)}")
    return sweeps, netlists.pop()


def plot_taps(line, pa, subtitle, folder):
    figure, ax = axes("Output above the zero-input level at both taps, trimmed", subtitle)
    for corner in CORNERS:
        colour, marker = STYLE[corner]
        ax.plot(POWERS, line[corner]["above"], color=colour, marker=marker,
                label=label(corner, line[corner]["condition"]) + ", rf")
        ax.plot(PA_POWERS, pa[corner]["above"], color=colour, marker=marker,
                linestyle="--", markerfacecolor="none",
                label=label(corner, pa[corner]["condition"]) + ", rfpa")
    ax.set_yscale("log")
    ax.set_xlabel("Available power at the tap in use (dBm)")
    ax.set_ylabel("vout - zero-input level (mV)")
    ax.set_xticks(list(range(-20, 11, 5)))
    ax.legend(fontsize=6.5, loc="upper left")
    save(figure, folder, "datasheet_taps.png")


#-----------------------------------------------------------------------
# Output noise in both modes
#-----------------------------------------------------------------------

# The noise bench writes each mode's output noise spectrum (V/rtHz) as
# frequency and value columns beside its log
def spectrum(path):
    points = []
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}: line {index} has {len(fields)} columns, not 2")
        frequency, value = (number(path, f"line {index}", field) for field in fields)
        if frequency <= 0.0 or value <= 0.0:
            raise PlotError(f"{path}: line {index} is not a positive frequency and density")
        points.append((frequency, value))
    if len(points) < 20:
        raise PlotError(f"{path}: {len(points)} points, too few for a spectrum")
    return points


def noise_spectra(run):
    spectra = {}
    netlists = set()
    for corner in CORNERS:
        folder = run / "spec" / "noise" / corner
        netlists.add(netlist_of(folder / "run.log"))
        spectra[corner] = {"fast": spectrum(folder / "noise_fast.txt"),
                           "avg": spectrum(folder / "noise_avg.txt"),
                           "condition": conditions(folder)}
    if len(netlists) != 1:
        raise PlotError(f"noise logs name different netlists: {sorted(netlists)}")
    return spectra, netlists.pop()


def plot_noise(spectra, subtitle, folder):
    figure, ax = axes("Output noise density, codes 8 and 8, no RF", subtitle)
    for corner in CORNERS:
        colour, _ = STYLE[corner]
        entry = spectra[corner]
        for mode, style in (("fast", "-"), ("avg", "--")):
            ax.plot([f for f, _ in entry[mode]], [1e9 * v for _, v in entry[mode]],
                    color=colour, linestyle=style,
                    label=label(corner, entry["condition"]) + f", {mode}")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Output noise (nV/rtHz)")
    ax.legend(fontsize=6.5, loc="lower left")
    save(figure, folder, "datasheet_noise.png")


#-----------------------------------------------------------------------
# Gain hold against temperature
#-----------------------------------------------------------------------

# A mismatch row's where reads "tt temp=85 sample 3", and its run folder
# is the same text with spaces and '=' turned into '_'.
MISMATCH = re.compile(r"^(\w+) temp=(-?[0-9.]+) sample (\d+)$")


def gain_hold(run):
    path, rows = values_rows(run)
    corners = {}
    samples = []
    netlists = set()
    for row in rows:
        if row["row"] not in ("gain_hold", "gain_hold_mismatch"):
            continue
        where = row["where"].strip()
        if row["unit"].strip() != "dB":
            raise PlotError(f"{path}: {row['row']} at {where} is in {row['unit']}, not dB")
        value = number(path, f"{row['row']} at {where}", row["value"].strip())
        folder = run / "spec" / "hold" / re.sub(r"[ =]", "_", where)
        netlists.add(netlist_of(folder / "command.log"))
        condition = conditions(folder)

        if row["row"] == "gain_hold":
            if where not in CORNERS:
                raise PlotError(f"{path}: gain_hold at unknown corner '{where}'")
            if where in corners:
                raise PlotError(f"{path}: gain_hold at {where} is listed twice")
            corners[where] = (condition, value)
            continue

        match = MISMATCH.match(where)
        if not match:
            raise PlotError(f"{path}: cannot read where '{where}' of gain_hold_mismatch")
        temp = float(match.group(2))
        if temp != condition["temp"]:
            raise PlotError(f"{path}: {where} ran at {condition['temp']:g} C"
                            f" by its header, not {temp:g} C")
        samples.append((match.group(1), temp, int(match.group(3)), value, condition["vdd"]))

    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise PlotError(f"{path}: no gain_hold row at {', '.join(missing)}")
    temps = sorted({sample[1] for sample in samples})
    if temps != [0.0, 85.0]:
        raise PlotError(f"{path}: gain_hold_mismatch rows cover {temps} C, not 0 and 85 C")
    counts = set()
    for temp in temps:
        numbers = sorted(sample[2] for sample in samples if sample[1] == temp)
        if numbers != list(range(1, len(numbers) + 1)):
            raise PlotError(f"{path}: gain_hold_mismatch samples at {temp:g} C"
                            f" are numbered {numbers}")
        counts.add(len(numbers))
    if len(counts) != 1:
        raise PlotError(f"{path}: gain_hold_mismatch has unequal sample counts at 0 and 85 C")
    if len(netlists) != 1:
        raise PlotError(f"hold logs name different netlists: {sorted(netlists)}")
    return corners, samples, netlists.pop()


def plot_gain_hold(corners, samples, subtitle, folder):
    figure, ax = axes("Gain hold at -8 dBm, codes trimmed at 1.2 V and 27 C", subtitle)
    for limit in (-2.0, 2.0):
        ax.axhline(limit, color="#555555", linestyle="--", linewidth=1.0)
    ax.text(-8, 2.05, "limit 2 dB", fontsize=8, color="#555555", va="bottom")

    processes = "/".join(sorted({sample[0] for sample in samples}))
    supplies = "/".join(f"{vdd:g}" for vdd in sorted({sample[4] for sample in samples}))
    count = max(sample[2] for sample in samples)
    ax.plot([sample[1] for sample in samples], [sample[3] for sample in samples],
            linestyle="none", marker="o", markersize=5, markerfacecolor="none",
            color="#777777",
            label=f"mismatch: {processes}, {supplies} V, {count} samples")
    for corner in CORNERS:
        condition, value = corners[corner]
        colour, marker = STYLE[corner]
        ax.plot([condition["temp"]], [value], linestyle="none", marker=marker,
                markersize=8, color=colour, label=label(corner, condition))

    ax.set_xlim(-10, 95)
    ax.set_ylim(-2.6, 2.6)
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("Power read - true power (dB)")
    ax.legend(fontsize=8, loc="upper right")
    save(figure, folder, "datasheet_gain_hold.png")


#-----------------------------------------------------------------------
# Core layout
#-----------------------------------------------------------------------

def plot_layout(folder):
    target = folder / "datasheet_layout.png"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "plot_layout.py"),
                             str(GDS), str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise PlotError(f"layout/plot_layout.py failed (exit {result.returncode}):"
                        f" {result.stderr.strip() or result.stdout.strip()}")


#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        raise PlotError("usage: /usr/bin/python3 doc/plots.py RUN_DIR")
    run = Path(argv[1])
    if not (run / "spec").is_dir():
        raise PlotError(f"{run} is not a sign-off run folder (no spec/)")
    name = run.resolve().name

    sweeps, law_netlist = law_sweeps(run)
    reads, read_netlist = readbacks(run)
    corners, samples, hold_netlist = gain_hold(run)
    pa, pa_netlist = pa_sweeps(run)
    spectra, noise_netlist = noise_spectra(run)
    if not GDS.is_file():
        raise PlotError(f"missing file {GDS} (make layout draws it)")

    # The PNGs are drawn in a scratch folder and moved into doc/ only
    # when all seven exist, so a failed run leaves the committed plots
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        plot_output(sweeps, f"{law_netlist}, signoff run {name}", folder)
        plot_law_error(sweeps, f"{law_netlist}, signoff run {name}", folder)
        plot_readback(reads, f"{read_netlist}, signoff run {name}", folder)
        plot_gain_hold(corners, samples, f"{hold_netlist}, signoff run {name}", folder)
        plot_taps(sweeps, pa, f"{pa_netlist}, signoff run {name}", folder)
        plot_noise(spectra, f"{noise_netlist}, signoff run {name}", folder)
        plot_layout(folder)
        for path in sorted(folder.glob("datasheet_*.png")):
            shutil.move(path, DOC / path.name)
            print(f"plots: wrote doc/{path.name}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as error:
        sys.exit(f"plots: {error}")
