"""The datasheet's plots of a sign-off run, as small PNGs (640 x 420 px) in docs/plots/.

    python3 -m notch.plots RUN OUT_DIR "the run's name"        (make plots RUN=... RUN_NAME="...")

RUN is a sign-off run's folder, build/signoff/notch of a project tree after `signoff run signoff/notch.toml`: its
spec/values.csv and the benches' run folders spec/BENCH/CORNER[_sample_N]/. Each plot names the run (the name
given, e.g. "CI run of commit f7b5b3b") and its inputs, relative to RUN, in a footnote.

- response_corners.png: |H| at mid code 16, of the transistors and of the model (model_match:
  match_transistors.txt and match_model.raw, 30 to 120 Hz), and at the trimmed code (trim_ac: trimmed_codeN.txt,
  10 to 250 Hz, N its command.log's code_worst, the code of the row's figure), nominal runs at each corner.
- atten_samples.png: the trimmed 60 Hz attenuation of every mismatch sample (values.csv, rows
  attenuation_60hz_trimmed and attenuation_60hz_trimmed_corners) at each corner against the 20 dB limit, beside the
  model's 500 samples (model_yield/CORNER/model_yield_samples.csv, column atten_db).
- testmode_record.png: the counted test-mode record at tt (testmode/tt/: command.log, the record and its log's
  v_settled), with the count window that notch.tester.count_frequency finds in it.
- noise_density.png: the output noise density at each corner (noise/CORNER/noise_codeN_onoise.txt, N the
  command.log's noise_code); a run made before benches/noise.py wrote that file has only the integrated figures,
  and the plot shows those and says so.
- offset_spread.png: the untrimmed output offset of every sample (values.csv, rows offset_untrimmed and
  offset_untrimmed_corners) at each corner against +-15 mV.

A missing input stops the generator with a message naming the file. The only input a run may lack and the plot
says so in the figure: the noise density (runs made before the bench wrote it).
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from notch.fixture import T_END, T_SWITCH
from notch.spice import VALUE, corners
from notch.tester import count_frequency

SIZE = (6.4, 4.2)  # inches at 100 dpi: 640 x 420 px
DPI = 100
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
ATTEN_ROWS = ("attenuation_60hz_trimmed", "attenuation_60hz_trimmed_corners")
OFFSET_ROWS = ("offset_untrimmed", "offset_untrimmed_corners")
ATTEN_MIN_DB = 20.0   # the locked row attenuation_60hz_trimmed
OFFSET_MAX_MV = 15.0  # the locked row offset_untrimmed
NOISE_MAX_UV = 200.0  # the locked row noise_out_0p5_500hz
MID_CODE = 16


class MissingInput(RuntimeError):
    """An input the plot needs is not in the run folder; the message names the file."""


class Run:
    """A sign-off run's folder and its name; every path is read through need(), which refuses a missing file."""

    def __init__(self, folder, name):
        self.folder, self.name = Path(folder), name
        if not name.strip():
            raise ValueError("the run's name is empty: the plots must name the run they come from")

    def path(self, relative):
        return self.folder / "spec" / relative

    def need(self, relative, why):
        path = self.path(relative)
        if not path.is_file():
            raise MissingInput(f"{path}: no such file in the run ({why})")
        return path

    def table(self, relative, why, columns):
        """A numeric text file (wrdata) with at least `columns` columns."""
        path = self.need(relative, why)
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as err:
            raise MissingInput(f"{path}: not a numeric table ({err})") from err
        if data.shape[1] < columns or not len(data):
            raise MissingInput(f"{path}: {data.shape[1]} columns and {len(data)} lines, {columns} columns needed")
        return data

    def printed(self, relative, why):
        """The 'name = number' values a bench printed into a log (command.log, an ngspice log)."""
        path = self.need(relative, why)
        return {m[1].lower(): float(m[2]) for m in map(VALUE.match, path.read_text().splitlines()) if m}

    def value(self, relative, key, why):
        found = self.printed(relative, why)
        if key not in found:
            raise MissingInput(f"{self.path(relative)}: no line '{key} = ...' ({why})")
        return found[key]

    def samples(self, rows, why):
        """corner -> [values] of the samples of the rows in values.csv; every corner must have some."""
        path = self.need("values.csv", why)
        found = {c: [] for c in corners()}
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                where = line["where"].split()
                if line["row"] in rows and "sample" in where and where[0] in found:
                    found[where[0]].append(float(line["value"]))
        empty = [c for c, v in found.items() if not v]
        if empty:
            raise MissingInput(f"{path}: no samples of {' or '.join(rows)} at {', '.join(empty)} ({why})")
        return found


def figure(panels=1):
    """A figure outside pyplot's registry (nothing to close), with its axes."""
    from matplotlib.figure import Figure
    fig = Figure(figsize=SIZE, dpi=DPI)
    return fig, fig.subplots(1, panels)


def finish(fig, run, inputs):
    """The footnote naming the run and the inputs; the layout above it."""
    fig.text(0.01, 0.01, f"Run: {run.name}. Inputs (in its build/signoff/notch/spec/): {inputs}.\n"
             "Generated by notch/plots.py (make plots).", fontsize=6.5, color="dimgrey", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    return fig


def save(fig, png, run):
    """The figure as a PNG of 128 colours (an adaptive palette: a third of the size, no visible change), its
    metadata naming the run."""
    import io

    from PIL import Image, PngImagePlugin  # Pillow: matplotlib writes its PNGs with it

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", png.stem)
    info.add_text("Source", f"notch/plots.py (make plots) from: {run.name}")
    png.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(128).save(png, optimize=True, pnginfo=info)


def db(h):
    return 20 * np.log10(np.abs(h))


def response_corners(run):
    """|H| at mid code 16 (model_match's run of the transistors, and the model beside it) and at the trimmed code
    (trim_ac), nominal runs at each corner: 10 to 250 Hz on the left, 52 to 70 Hz on the right, where the corners'
    notches part."""
    from notch.model import read_raw

    fig, (wide, zoom) = figure(2)
    for corner in corners():
        colour = COLOURS.get(corner)
        code = int(run.value(f"trim_ac/{corner}/command.log", "code_worst", "the trimmed code of the row's figure"))
        data = run.table(f"trim_ac/{corner}/trimmed_code{code}.txt", f"trim_ac's response at {corner}", 3)
        curves = [(data[:, 0], data[:, 1] + 1j * data[:, 2], "-", 1.1, f"{corner}, trimmed code {code}")]
        mid = run.table(f"model_match/{corner}/match_transistors.txt", f"the response at mid code, {corner}", 3)
        same = " (trimmed too)" if code == MID_CODE else ""
        curves.append((mid[:, 0], mid[:, 1] + 1j * mid[:, 2], "--", 0.9, f"{corner}, mid code {MID_CODE}{same}"))
        raw = run.need(f"model_match/{corner}/match_model.raw", f"the model's response at mid code, {corner}")
        names, values = read_raw(raw)
        curves.append((values[:, 0].real, values[:, names.index("v(o0)")], ":", 0.9, f"{corner}, model, mid code"))
        for f, h, style, width, label in curves:
            for ax in (wide, zoom):
                ax.plot(f, db(h), color=colour, lw=width, ls=style, label=label)
    for ax in (wide, zoom):
        ax.axvline(60, color="grey", lw=0.6, ls=":")
        ax.axhline(-ATTEN_MIN_DB, color="grey", lw=0.6, ls="--")
        ax.grid(True, which="both", lw=0.3)
    wide.set_xscale("log")
    wide.set(xlabel="frequency (Hz)", ylabel="|H|, vin to out (dB)", xlim=(10, 250), ylim=(-60, 3))
    wide.set_xticks([10, 20, 30, 60, 100, 200], ["10", "20", "30", "60", "100", "200"])
    zoom.set(xlabel="frequency (Hz)", xlim=(52, 70), ylim=(-60, 3))
    zoom.legend(loc="lower right", fontsize=5.5)
    fig.suptitle("Response at mid code (transistors, model) and at the trimmed code", fontsize=11)
    return finish(fig, run, "model_match/CORNER/match_transistors.txt and match_model.raw (mid code, 30 to 120 Hz); "
                  "trim_ac/CORNER/command.log (code_worst) and trimmed_codeN.txt")


def strip(ax, x, values, colour, size=14, alpha=0.8, seed=0):
    """Samples as points spread sideways (a fixed seed: the same run draws the same plot)."""
    values = np.asarray(values)
    jitter = np.random.default_rng(seed).uniform(-0.12, 0.12, len(values))
    ax.scatter(x + jitter, values, s=size, color=colour, alpha=alpha, lw=0)


def model_samples(run, corner):
    """The model's samples' attenuation at a corner (model_yield's model_yield_samples.csv)."""
    path = run.need(f"model_yield/{corner}/model_yield_samples.csv", f"the model's samples at {corner}")
    with open(path, newline="") as handle:
        lines = list(csv.DictReader(handle))
    if not lines or "atten_db" not in lines[0]:
        raise MissingInput(f"{path}: no column atten_db (columns sample,code_high,code_low,atten_db)")
    return [float(line["atten_db"]) for line in lines]


def atten_samples(run):
    """The trimmed 60 Hz attenuation of every sample at each corner, beside the model's samples."""
    found = run.samples(ATTEN_ROWS, "the trimmed attenuation's samples")
    fig, ax = figure()
    names = list(found)
    models = {c: model_samples(run, c) for c in names}
    low = min(min(v) for v in found.values())
    for i, corner in enumerate(names):
        x = i - 0.2
        strip(ax, x, found[corner], COLOURS.get(corner, "black"), seed=i)
        ax.annotate(f"{len(found[corner])} samples\nleast {min(found[corner]):.1f} dB", (x, min(found[corner])),
                    xytext=(0, -10), textcoords="offset points", ha="center", va="top", fontsize=7)
        model = models[corner]
        strip(ax, i + 0.2, model, "tab:green", size=4, alpha=0.35, seed=10 + i)
        ax.annotate(f"model, {len(model)} samples\nleast {min(model):.1f} dB", (i + 0.2, min(model)),
                    xytext=(0, -10), textcoords="offset points", ha="center", va="top", fontsize=7,
                    color="tab:green")
        low = min(low, min(model))
    ax.axhline(ATTEN_MIN_DB, color="tab:red", lw=0.9, ls="--")
    ax.text(len(names) - 0.45, ATTEN_MIN_DB - 0.4, f"limit {ATTEN_MIN_DB:g} dB", color="tab:red", fontsize=7,
            ha="right", va="top")
    top = max(max(v) for v in found.values()) + 2
    ax.set(xlim=(-0.6, len(names) - 0.4), ylim=(min(low - 6, ATTEN_MIN_DB - 6), top),
           ylabel="gain at DC minus gain at 60 Hz (dB)", title="Trimmed attenuation at 60 Hz under mismatch")
    ax.set_xticks(range(len(names)), names)
    ax.grid(True, axis="y", lw=0.3)
    return finish(fig, run, f"values.csv, rows {' and '.join(ATTEN_ROWS)} (trim_ac.atten_60_db); "
                  "model_yield/CORNER/model_yield_samples.csv")


def counted_record(run, corner="tt"):
    """The record that the testmode bench counted at a corner: (time, v(out), v_settled, printed values, name)."""
    folder = f"testmode/{corner}"
    why = f"the testmode bench's count at {corner}"
    printed = run.printed(f"{folder}/command.log", why)
    for key in ("code", "t_end_ms", "vin_null_mv", "f_test_hz", "f_pole_hz", "f_err_pct"):
        if key not in printed:
            raise MissingInput(f"{run.path(folder + '/command.log')}: no line '{key} = ...' ({why})")
    code, t_end = int(printed["code"]), printed["t_end_ms"]
    suffix = "" if abs(t_end - 1e3 * T_END) < 0.5 else f"_end{t_end:.0f}m"
    pattern = re.compile(rf"testmode_code{code}_dc(-?\d+)u_step1000u{suffix}\.txt")
    names = sorted(p.name for p in run.path(folder).glob("*.txt") if pattern.fullmatch(p.name)) \
        if run.path(folder).is_dir() else []
    if not names:
        raise MissingInput(f"{run.path(folder)}/testmode_code{code}_dc*u_step1000u{suffix}.txt: no such file in "
                           f"the run ({why})")
    # one count a run: where the null's vin differs from entry to entry, the one printed
    name = min(names, key=lambda n: abs(int(pattern.fullmatch(n)[1]) - 1e3 * printed["vin_null_mv"]))
    data = run.table(f"{folder}/{name}", why, 2)
    v_settled = run.value(f"{folder}/{name[:-4]}.log", "v_settled", why)
    keep = data[:, 0] >= T_SWITCH
    return data[keep, 0], data[keep, 1], v_settled, printed, name


def testmode_record(run):
    """v(out) of the counted test-mode entry at tt, with the window notch.tester.count_frequency counts."""
    t, v, v_settled, printed, name = counted_record(run)
    count = count_frequency(t, v, v_settled)
    if abs(count.f_hz - printed["f_test_hz"]) > 1e-4 * printed["f_test_hz"]:
        raise MissingInput(f"{run.path('testmode/tt/' + name)}: counts {count.f_hz:.6g} Hz, the bench printed "
                           f"f_test_hz = {printed['f_test_hz']:.6g}: not the record it counted")
    fig, ax = figure()
    ms = 1e3 * (t - T_SWITCH)
    ax.axvspan(1e3 * (count.t_start - T_SWITCH), 1e3 * (count.t_end - T_SWITCH), color="tab:orange", alpha=0.2,
               lw=0, label="count window: 5 periods from the first swing over 5 mV pk-pk")
    ax.plot(ms, 1e3 * (v - v_settled), color="black", lw=0.8, label="v(out) - v_settled")
    ax.axhline(1.0, color="tab:blue", lw=0.7, ls=":", label="threshold: v_settled + 1 mV")
    ax.set(xlabel="time after tm rises and vin steps by 1 mV (ms)", ylabel="v(out) - v_settled (mV)",
           xlim=(0, ms[-1]), title=f"Test-mode entry at tt, code {int(printed['code'])}")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=7)
    ax.text(0.01, 0.03, f"counted {count.f_hz:.4f} Hz, AC pole {printed['f_pole_hz']:.4f} Hz: "
            f"{printed['f_err_pct']:+.3f} %\nswing over the last counted period {1e3 * count.vpp_end:.1f} mV pk-pk",
            transform=ax.transAxes, ha="left", va="bottom", fontsize=7)
    return finish(fig, run, f"testmode/tt/command.log, {name} and its log's v_settled; the window from "
                  "notch.tester.count_frequency")


def noise_density(run):
    """The output noise density at each corner; the integrated figures where the run holds no density."""
    fig, ax = figure()
    totals, densities, absent = {}, {}, []
    for corner in corners():
        printed = run.printed(f"noise/{corner}/command.log", f"the noise bench at {corner}")
        for key in ("noise_code", "vn_out_uvrms"):
            if key not in printed:
                raise MissingInput(f"{run.path(f'noise/{corner}/command.log')}: no line '{key} = ...'")
        code = int(printed["noise_code"])
        totals[corner] = (code, printed["vn_out_uvrms"])
        relative = f"noise/{corner}/noise_code{code}_onoise.txt"
        if run.path(relative).is_file():
            densities[corner] = run.table(relative, f"the noise density at {corner}", 2)
        else:
            run.need(f"noise/{corner}/noise_code{code}.log", f"the noise bench's run at {corner}")
            absent.append(corner)
    for corner, data in densities.items():
        code, total = totals[corner]
        ax.loglog(data[:, 0], data[:, 1], color=COLOURS.get(corner), lw=1.2,
                  label=f"{corner}, code {code}: {total:.1f} uV rms over 0.5 to 500 Hz")
    note = (f"no density in this run at {', '.join(absent)} (noise/CORNER/noise_codeN_onoise.txt):\n"
            "the run was made before benches/noise.py wrote it") if absent else ""
    if densities:
        ax.set(xlabel="frequency (Hz)", ylabel="output noise density (V/sqrt(Hz))", xlim=(0.5, 500),
               title="Output noise density, trimmed code, nominal corners")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(loc="lower left", fontsize=7)
        if note:
            ax.text(0.99, 0.99, note, transform=ax.transAxes, ha="right", va="top", fontsize=7)
        inputs = "noise/CORNER/command.log (noise_code, vn_out_uvrms) and noise/CORNER/noise_codeN_onoise.txt"
    else:
        names = list(totals)
        ax.bar(range(len(names)), [totals[c][1] for c in names], color=[COLOURS.get(c) for c in names], width=0.5)
        for i, c in enumerate(names):
            ax.text(i, totals[c][1] + 3, f"{totals[c][1]:.1f} uV rms\ncode {totals[c][0]}", ha="center",
                    va="bottom", fontsize=7)
        ax.axhline(NOISE_MAX_UV, color="tab:red", lw=0.9, ls="--")
        ax.text(len(names) - 0.6, NOISE_MAX_UV - 3, f"limit {NOISE_MAX_UV:g} uV rms", color="tab:red", fontsize=7,
                ha="right", va="top")
        ax.set(ylabel="output noise, 0.5 to 500 Hz (uV rms)", ylim=(0, 1.25 * NOISE_MAX_UV),
               xlim=(-0.6, len(names) - 0.4), title="Output noise, trimmed code: integrated figures only")
        ax.set_xticks(range(len(names)), names)
        ax.grid(True, axis="y", lw=0.3)
        ax.text(0.5, 0.97, note + "; the density plot needs a run made since.\nShown: the "
                "integrated figure each corner printed (vn_out_uvrms).", transform=ax.transAxes, ha="center", va="top", fontsize=7,
                bbox={"facecolor": "white", "edgecolor": "grey", "lw": 0.5})
        inputs = "noise/CORNER/command.log (noise_code, vn_out_uvrms) and noise/CORNER/noise_codeN.log"
    if absent:
        print(f"notch.plots: noise_density.png: no density at {', '.join(absent)} "
              f"(noise/CORNER/noise_codeN_onoise.txt); the figure says so", file=sys.stderr)
    return finish(fig, run, inputs)


def offset_spread(run):
    """The untrimmed output offset of every sample at each corner against +-15 mV."""
    found = run.samples(OFFSET_ROWS, "the untrimmed offset's samples")
    fig, ax = figure()
    names = list(found)
    for i, corner in enumerate(names):
        strip(ax, i, found[corner], COLOURS.get(corner, "black"), seed=i)
        ax.text(i, 0.02, f"{len(found[corner])} samples\n{min(found[corner]):+.1f} to {max(found[corner]):+.1f} mV",
                transform=ax.get_xaxis_transform(), ha="center", va="bottom", fontsize=7)
    for limit in (-OFFSET_MAX_MV, OFFSET_MAX_MV):
        ax.axhline(limit, color="tab:red", lw=0.9, ls="--")
    ax.text(len(names) - 0.45, OFFSET_MAX_MV - 0.5, f"limits +-{OFFSET_MAX_MV:g} mV", color="tab:red",
            fontsize=7, ha="right", va="top")
    ax.axhline(0, color="grey", lw=0.5)
    every = [v for values in found.values() for v in values]
    ax.set(xlim=(-0.6, len(names) - 0.4), ylim=(min(every + [-OFFSET_MAX_MV]) - 7, max(every + [OFFSET_MAX_MV]) + 3),
           ylabel="v(out) - v(vin) at DC, mid code 16 (mV)", title="Untrimmed output offset under mismatch")
    ax.set_xticks(range(len(names)), names)
    ax.grid(True, axis="y", lw=0.3)
    return finish(fig, run, f"values.csv, rows {' and '.join(OFFSET_ROWS)} (offset.vos_mv)")


PLOTS = {"response_corners": response_corners, "atten_samples": atten_samples, "testmode_record": testmode_record,
         "noise_density": noise_density, "offset_spread": offset_spread}


def write(run, out_dir):
    """Every plot into out_dir; returns the PNGs' paths. All figures are made before any file is written, so a
    missing input leaves out_dir as it was."""
    figures = {name: plot(run) for name, plot in PLOTS.items()}
    pngs = []
    for name, fig in figures.items():
        png = Path(out_dir) / f"{name}.png"
        save(fig, png, run)
        pngs.append(png)
    return pngs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m notch.plots", description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the sign-off run's folder (build/signoff/notch)")
    parser.add_argument("out_dir", help="where the PNGs go (docs/plots)")
    parser.add_argument("run_name", help='the run, as the plots name it (e.g. "CI run of commit f7b5b3b")')
    args = parser.parse_args(argv)
    try:
        pngs = write(Run(args.run, args.run_name), args.out_dir)
    except (MissingInput, ValueError) as err:
        raise SystemExit(f"notch.plots: {err}") from err
    for png in pngs:
        print(f"plot: {png}")


if __name__ == "__main__":
    main()
