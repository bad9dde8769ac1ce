# Datasheet curves

import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DPI = 100
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "ldo.toml"
SCHEMATIC = "transistors, every block a schematic"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CurveError(Exception):
    pass


class Run:
    def __init__(self, curves, name):
        self.name = name
        self.top = curves / name
        command = self.top / "command"
        if not command.is_file():
            raise CurveError(f"{command} is missing, run make curves first")
        self.command = command.read_text().strip()
        if not self.command.startswith("signoff sim "):
            raise CurveError(f"{command} does not hold a signoff sim command")
        folders = sorted(path for path in self.top.glob("spec/*/*") if path.is_dir())
        if len(folders) != 1:
            raise CurveError(f"{self.top} holds {len(folders)} run folders, expected one")
        self.folder = folders[0]

    def file(self, name):
        path = self.folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise CurveError(f"{path} is missing or empty")
        return path

    def columns(self, name, count):
        # wrdata writes the scale before every vector, so a row holds count pairs
        path = self.file(name)
        scale = []
        vectors = [[] for _ in range(count)]
        for number, line in enumerate(path.read_text().splitlines(), 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a row of numbers") from None
            if len(values) != 2 * count or any(values[2 * k] != values[0] for k in range(count)):
                raise CurveError(f"{path}:{number}: expected {count} pairs of scale and value")
            if not all(math.isfinite(value) for value in values):
                raise CurveError(f"{path}:{number}: holds a value that is not finite")
            scale.append(values[0])
            for k in range(count):
                vectors[k].append(values[2 * k + 1])
        if len(scale) < 10:
            raise CurveError(f"{path} holds {len(scale)} rows, too few for a curve")
        if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
            raise CurveError(f"{path}: the scale does not rise")
        return scale, vectors


def read_commit(curves):
    path = curves / "commit"
    if not path.is_file():
        raise CurveError(f"{path} is missing, run make curves first")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}(-dirty)?", commit):
        raise CurveError(f"{path} does not hold a commit hash")
    return commit


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise CurveError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def extracted_netlist():
    """Name the cells that signoff/ldo.toml simulates from their layouts."""
    config = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    others = [name for name in config["library"]["cells"] if name not in drawn]
    if not drawn:
        return "transistors, every block a schematic"
    text = f"transistors, {', '.join(drawn)} extracted (capacitance only)"
    if others:
        text += f", {', '.join(others)} schematic"
    return text


def caption(runs, commit):
    """The commands of the runs, then the netlist and commit, wrapped to the picture's width."""
    lines = [run.command for run in runs]
    netlist = SCHEMATIC if any("--schematic" in run.command for run in runs) else extracted_netlist()
    lines += textwrap.wrap(f"Netlist: {netlist}. Commit {commit}.", 95)
    return lines


def save(figure, runs, commit, output, name):
    lines = caption(runs, commit)
    figure.tight_layout(rect=(0, 0.035 * (len(lines) + 1), 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, family="monospace", va="bottom", ha="left")
    path = output / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"curves: wrote {path} ({path.stat().st_size // 1024} kB)")


def crossing(xs, ys, level):
    for k in range(1, len(ys)):
        if ys[k - 1] >= level > ys[k]:
            share = (ys[k - 1] - level) / (ys[k - 1] - ys[k])
            if xs[k - 1] > 0 and xs[k] > 0:
                return math.exp(math.log(xs[k - 1]) + share * (math.log(xs[k]) - math.log(xs[k - 1])))
            return xs[k - 1] + share * (xs[k] - xs[k - 1])
    return None


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    raise CurveError(f"{x} lies outside the scale")


def pwl(times, values, time):
    if time <= times[0]:
        return values[0]
    if time >= times[-1]:
        return values[-1]
    return interpolate(times, values, time)


def draw_psrr(curves, output, commit):
    runs = [Run(curves, "psrr_100u"), Run(curves, "psrr_10m")]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for run, label in zip(runs, ["0.1 mA", "10 mA"]):
        frequency, (rejection,) = run.columns("psrr.txt", 1)
        axes.semilogx(frequency, rejection, label=label)

    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at tt (3.3 V, 25 C)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, runs, commit, output, "psrr.png")


def draw_loop(curves, output, commit):
    runs = [Run(curves, "loop_100u"), Run(curves, "loop_10m")]
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for run, label, color, height in zip(runs, ["0.1 mA", "10 mA"], ["tab:blue", "tab:orange"], [0.2, 0.1]):
        frequency, (gain, phase) = run.columns("loop.txt", 2)
        gain_axes.semilogx(frequency, gain, color=color, label=label)
        phase_axes.semilogx(frequency, phase, color=color, label=label)

        # Mark the crossover and the margin as loop.meas takes them
        crossover = crossing(frequency, gain, 0.0)
        if crossover is None:
            raise CurveError(f"the loop gain of {run.name} never falls through 0 dB")
        phase_there = interpolate(frequency, phase, crossover)
        margin = 180 + phase_there
        margin -= 360 * math.floor((margin + 180) / 360)
        gain_axes.plot([crossover], [0], "o", color=color)
        phase_axes.plot([crossover], [phase_there], "o", color=color)
        phase_axes.vlines(crossover, phase_there - margin, phase_there, color=color, linewidth=2, alpha=0.5)
        phase_axes.text(
            0.03, height, f"{label}: crossover {crossover / 1e6:.2f} MHz, PM {margin:.1f} deg",
            transform=phase_axes.transAxes, fontsize=8, color=color,
        )
        print(f"curves: {run.name} crosses 0 dB at {crossover:.4g} Hz with {margin:.2f} deg of phase margin")

    # Keep the axes to the decades around the crossover
    gain_axes.axhline(0, color="gray", linewidth=0.8)
    gain_axes.set_ylim(-60, 80)
    gain_axes.set_ylabel("Loop gain (dB)")
    gain_axes.set_title("Loop gain and phase at tt (3.3 V, 25 C)")
    gain_axes.legend()
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    phase_axes.set_ylim(-300, 0)
    phase_axes.set_yticks(range(-270, 1, 45))
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.set_xlim(1e3, 1e8)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, runs, commit, output, "loop.png")


def step_source(run):
    # The step source's current is not saved, so it is rebuilt from the deck
    deck = run.file("run.sp").read_text().lower()
    step = re.search(r"^istep\s+vout\s+0\s+pwl\s*\(([^)]*)\)", deck, re.MULTILINE)
    load = re.search(r"^rload\s+vout\s+0\s+(\S+)", deck, re.MULTILINE)
    if not step or not load:
        raise CurveError(f"{run.folder / 'run.sp'} has no Istep pwl or Rload on vout")
    points = [spice_number(field) for field in step.group(1).split()]
    if len(points) % 2 or len(points) < 4:
        raise CurveError(f"{run.folder / 'run.sp'}: the Istep pwl has an odd count of values")
    return points[0::2], points[1::2], spice_number(load.group(1))


def draw_loadstep(curves, output, commit):
    runs = [Run(curves, "loadstep_slow"), Run(curves, "loadstep_fast")]
    figure, panels = plt.subplots(
        2, 2, sharex="col", sharey="row", figsize=(7.2, 5.6), gridspec_kw={"height_ratios": [3, 1]}
    )
    labels = ["slow, 125 C", "fast, 125 C"]
    windows = [(9e-6, 16e-6), (39e-6, 46e-6)]
    for run, label, height in zip(runs, labels, [0.16, 0.08]):
        time, (vout,) = run.columns("loadstep.txt", 1)
        step_times, step_currents, resistance = step_source(run)

        # Take both figures as loadstep.meas does
        before_rise = interpolate(time, vout, 9.9e-6)
        lowest = min(v for t, v in zip(time, vout) if 10e-6 <= t <= 40e-6)
        highest = max(v for t, v in zip(time, vout) if 40e-6 <= t <= 60e-6)
        undershoot = 1e3 * (before_rise - lowest)
        print(f"curves: {run.name} undershoot {undershoot:.1f} mV, peak {highest:.4f} V")

        # Draw each edge in its own window
        for column, (first, last) in enumerate(windows):
            inside = [k for k, t in enumerate(time) if first <= t <= last]
            microseconds = [time[k] * 1e6 for k in inside]
            load = [1e3 * (pwl(step_times, step_currents, time[k]) + vout[k] / resistance) for k in inside]
            line = panels[0][column].plot(microseconds, [vout[k] for k in inside], label=label)[0]
            panels[1][column].plot(microseconds, load, color=line.get_color())
        color = line.get_color()
        panels[0][0].text(
            0.3, height, f"{label}: undershoot {undershoot:.1f} mV",
            transform=panels[0][0].transAxes, fontsize=8, color=color,
        )
        panels[0][1].text(
            0.45, height + 0.5, f"{label}: peak {highest:.3f} V",
            transform=panels[0][1].transAxes, fontsize=8, color=color,
        )

    # Label both edges
    panels[0][0].set_title("Rising load", fontsize=10)
    panels[0][1].set_title("Falling load", fontsize=10)
    panels[0][0].set_ylabel("VOUT (V)")
    panels[1][0].set_ylabel("Load (mA)")
    panels[0][1].legend(fontsize=8, loc="lower right")
    for axes in panels[1]:
        axes.set_xlabel("Time (us)")
    for axes in panels.flat:
        axes.grid(True, alpha=0.3)
    figure.suptitle(
        "Load step 0.1 to 10 mA with 1 us edges at the results table's worst corners\n"
        "for undershoot (slow, 125 C) and for the peak (fast, 125 C)",
        fontsize=11,
    )
    save(figure, runs, commit, output, "loadstep.png")


def draw_trimrange(curves, output, commit):
    # Read the outputs of codes 0 to 31
    run = Run(curves, "trimrange")
    path = run.file("trimrange.txt")
    try:
        outputs = [float(field) for field in path.read_text().split()]
    except ValueError:
        raise CurveError(f"{path}: not a list of numbers") from None
    if len(outputs) != 32 or not all(0.5 < value < 2 for value in outputs):
        raise CurveError(f"{path}: expected 32 readings between 0.5 and 2 V")

    # Draw them with the open-pin code marked
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.plot(range(32), outputs, "o-", markersize=4)
    axes.plot([16], [outputs[16]], "o", color="tab:red", label=f"open pins, code 16: {outputs[16]:.4f} V")
    axes.axhline(1.2, color="gray", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VOUT at 1 mA (V)")
    axes.set_title("Trim transfer at tt (3.3 V, 25 C)")
    axes.set_xticks(range(0, 32, 4))
    axes.grid(True, alpha=0.3)
    axes.legend()
    print(f"curves: trim codes read {outputs[0]:.4f} to {outputs[31]:.4f} V")
    save(figure, [run], commit, output, "trimrange.png")


def draw_startup(curves, output, commit):
    run = Run(curves, "startup")
    time, (vin, vout) = run.columns("startup.txt", 2)
    microseconds = [t * 1e6 for t in time]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.plot(microseconds, vin, label="VIN")
    axes.plot(microseconds, vout, label="VOUT")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Power-up at tt with supply, reference and bias ramped in 10 us")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, [run], commit, output, "startup.png")


def draw_powercycle(curves, output, commit):
    run = Run(curves, "powercycle")
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 4.0))
    for axes, name, ramp, unit, factor in zip(
        panels, ["powercycle_100u.txt", "powercycle_1m.txt"], ["100 us", "1 ms"], ["us", "ms"], [1e6, 1e3]
    ):
        # Draw each cycle in its own panel
        time, (vin, vout) = run.columns(name, 2)
        axes.plot([t * factor for t in time], vin, label="VIN")
        axes.plot([t * factor for t in time], vout, label="VOUT")
        axes.set_title(f"Supply ramped in {ramp}", fontsize=10)
        axes.set_xlabel(f"Time ({unit})")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend()
    figure.suptitle("Power cycles at tt with the reference and bias present, 1 mA")
    save(figure, [run], commit, output, "powercycle.png")


def draw_model(curves, output, commit):
    runs = [Run(curves, "model_100u"), Run(curves, "model_10m")]
    figure, (rejection_axes, impedance_axes) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    for run, label, colour in zip(runs, ["0.1 mA", "10 mA"], ["C0", "C1"]):
        frequency, (model,) = run.columns("model_psrr.txt", 1)
        transistor_frequency, (transistor,) = run.columns("transistor_psrr.txt", 1)
        rejection_axes.semilogx(frequency, model, color=colour, label=f"{label}, model")
        rejection_axes.semilogx(transistor_frequency, transistor, color=colour, linestyle="--",
                                label=f"{label}, transistors")
        frequency, (impedance,) = run.columns("model_zout.txt", 1)
        impedance_axes.loglog(frequency, impedance, color=colour, label=f"{label}, model")

    rejection_axes.set_ylabel("PSRR (dB)")
    rejection_axes.set_title("Verilog-A model against the transistors at tt (3.3 V, 25 C)")
    rejection_axes.grid(True, which="both", alpha=0.3)
    rejection_axes.legend(fontsize=8)
    impedance_axes.set_xlabel("Frequency (Hz)")
    impedance_axes.set_ylabel("Output impedance, model (Ohm)")
    impedance_axes.grid(True, which="both", alpha=0.3)
    impedance_axes.legend(fontsize=8)
    save(figure, runs, commit, output, "model.png")


def main():
    if len(sys.argv) != 3:
        print("usage: curves.py CURVES_DIR PNG_DIR", file=sys.stderr)
        return 2
    curves = Path(sys.argv[1])
    output = Path(sys.argv[2])
    # Draw every picture, stopping at the first missing or garbled file
    try:
        commit = read_commit(curves)
        output.mkdir(parents=True, exist_ok=True)
        for draw in (draw_psrr, draw_loop, draw_loadstep, draw_trimrange, draw_startup, draw_powercycle,
                     draw_model):
            draw(curves, output, commit)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
