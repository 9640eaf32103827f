"""notch.plots: the datasheet's plots from a sign-off run's folder, here a small synthetic run written into tmp_path
(values.csv with two samples a corner, the benches' wrdata files and logs under the names the benches give them)."""

import numpy as np
import pytest
from matplotlib.text import Text
from PIL import Image

from notch import plots
from notch.fixture import T_SWITCH
from notch.spice import corners
from notch.tester import count_frequency

NAME = "synthetic run of the tests"
CODE = 16
V_SETTLED = 0.4


def biquad(f, f0=60.0, q=1.5):
    s, w0 = 2j * np.pi * f, 2 * np.pi * f0
    return (s**2 + w0**2) / (s**2 + s * w0 / q + w0**2)


def wrdata(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def rawfile(path, f, h):
    """An ngspice binary rawfile of one complex vector v(o0) over f, as the model benches write them."""
    path.parent.mkdir(parents=True, exist_ok=True)
    header = ("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
              f"No. Points: {len(f)}\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(o0)\tvoltage\nBinary:\n")
    values = np.stack([np.column_stack([f, np.zeros_like(f)]), np.column_stack([h.real, h.imag])], axis=1)
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())


def log(path, **values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def record():
    """A test-mode record as the bench writes it: settled until T_SWITCH, then a sine growing 1.3 times a period
    around v_settled + 1 mV."""
    t = np.arange(0, 0.26, 50e-6)
    after = np.clip(t - T_SWITCH, 0, None)
    grow = 1e-3 + 0.4e-3 * np.exp(60 * np.log(1.3) * after) * np.sin(2 * np.pi * 60 * after)
    return t, V_SETTLED + np.where(t >= T_SWITCH, grow, 0.0)


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "build/signoff/notch/spec"
    lines = ["row,where,value,unit,netlist"]
    for corner in corners():
        suffix = "" if corner == "tt" else "_corners"
        for n, (atten, vos) in enumerate(((25.4, -8.6), (38.2, 6.7)), 1):
            lines += [f"attenuation_60hz_trimmed{suffix},{corner} sample {n},{atten},dB,configured",
                      f"offset_untrimmed{suffix},{corner} sample {n},{vos},mV,configured"]
        log(spec / f"trim_ac/{corner}/command.log", code_high=CODE, code_low=CODE, code_worst=CODE)
        f = np.linspace(10, 250, 2001)
        wrdata(spec / f"trim_ac/{corner}/trimmed_code{CODE}.txt", [f, biquad(f).real, biquad(f).imag])
        f = np.linspace(30, 120, 6001)
        wrdata(spec / f"model_match/{corner}/match_transistors.txt", [f, biquad(f, 60.6).real, biquad(f, 60.6).imag])
        rawfile(spec / f"model_match/{corner}/match_model.raw", f, biquad(f, 60.7))
        path = spec / f"model_yield/{corner}/model_yield_samples.csv"
        path.parent.mkdir(parents=True)
        path.write_text("sample,code_high,code_low,atten_db\n"
                        + "".join(f"{n},15,16,{24 + n % 17}\n" for n in range(1, 501)))
        log(spec / f"noise/{corner}/command.log", noise_code=CODE, vn_out_uvrms=67.5)
        log(spec / f"noise/{corner}/noise_code{CODE}.log", vn_uvrms=67.5)
        f = np.logspace(np.log10(0.5), np.log10(500), 151)
        wrdata(spec / f"noise/{corner}/noise_code{CODE}_onoise.txt", [f, 3e-6 / np.sqrt(f)])
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    t, v = record()
    name = f"testmode/tt/testmode_code{CODE}_dc0u_step1000u_end260m"
    wrdata(spec / f"{name}.txt", [t, v])
    log(spec / f"{name}.log", v_settled=V_SETTLED)
    f_test = count_frequency(t[t >= T_SWITCH], v[t >= T_SWITCH], V_SETTLED).f_hz
    log(spec / "testmode/tt/command.log", code=CODE, f_pole_hz=60.3, f_test_hz=f"{f_test:.6g}",
        vin_null_mv=0, t_end_ms=260, f_err_pct=f"{100 * (f_test - 60.3) / 60.3:.4g}")
    return spec.parent


def texts(fig):
    return " ".join(t.get_text() for t in fig.findobj(Text))


def test_each_plot_is_written_small_and_names_the_run(run, tmp_path):
    out = tmp_path / "plots"
    plots.main([str(run), str(out), NAME])
    for name in plots.PLOTS:
        png = out / f"{name}.png"
        assert png.is_file() and png.stat().st_size < 60_000
        with Image.open(png) as image:
            assert image.size == (640, 420)
            assert NAME in image.text["Source"]


@pytest.mark.parametrize("name", list(plots.PLOTS))
def test_the_run_name_is_in_the_figure(run, name):
    assert f"Run: {NAME}." in texts(plots.PLOTS[name](plots.Run(run, NAME)))


@pytest.mark.parametrize("relative", [
    "values.csv",
    "trim_ac/slow_cold/command.log",
    f"trim_ac/fast_hot/trimmed_code{CODE}.txt",
    "model_match/slow_cold/match_transistors.txt",
    "model_match/fast_hot/match_model.raw",
    "model_yield/tt/model_yield_samples.csv",
    "testmode/tt/command.log",
    f"testmode/tt/testmode_code{CODE}_dc0u_step1000u_end260m.log",
    "noise/slow_cold/command.log",
])
def test_a_missing_file_fails_with_its_name(run, tmp_path, relative):
    (run / "spec" / relative).unlink()
    out = tmp_path / "plots"
    with pytest.raises(SystemExit, match=relative.replace(".", r"\.")):
        plots.main([str(run), str(out), NAME])
    assert not out.exists()  # nothing written: every figure is made before the first file


def test_a_missing_record_fails_with_its_pattern(run):
    (run / f"spec/testmode/tt/testmode_code{CODE}_dc0u_step1000u_end260m.txt").unlink()
    with pytest.raises(plots.MissingInput, match=rf"testmode_code{CODE}_dc\*u_step1000u_end260m\.txt"):
        plots.testmode_record(plots.Run(run, NAME))


def test_a_corner_without_samples_fails_naming_the_file_and_rows(run):
    values = run / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("offset_untrimmed_corners,fast_hot")))
    with pytest.raises(plots.MissingInput, match=r"values\.csv: no samples of offset_untrimmed or "
                                                 r"offset_untrimmed_corners at fast_hot"):
        plots.offset_spread(plots.Run(run, NAME))


def test_the_count_window_is_the_testers(run):
    fig = plots.testmode_record(plots.Run(run, NAME))
    t, v = record()
    count = count_frequency(t[t >= T_SWITCH], v[t >= T_SWITCH], V_SETTLED)
    window = fig.axes[0].patches[0].get_x(), fig.axes[0].patches[0].get_x() + fig.axes[0].patches[0].get_width()
    assert np.allclose(window, (1e3 * (count.t_start - T_SWITCH), 1e3 * (count.t_end - T_SWITCH)))


def test_a_record_that_is_not_the_counted_one_is_refused(run):
    log(run / "spec/testmode/tt/command.log", code=CODE, f_pole_hz=60.3, f_test_hz=61.0, vin_null_mv=0,
        t_end_ms=260, f_err_pct=1.2)
    with pytest.raises(plots.MissingInput, match="not the record it counted"):
        plots.testmode_record(plots.Run(run, NAME))


def test_the_model_samples_are_drawn(run):
    assert "model, 500 samples" in texts(plots.atten_samples(plots.Run(run, NAME)))


def test_model_samples_without_their_column_are_refused(run):
    path = run / "spec/model_yield/tt/model_yield_samples.csv"
    path.write_text("sample,code_high,code_low\n1,15,16\n")
    with pytest.raises(plots.MissingInput, match=r"model_yield_samples\.csv: no column atten_db"):
        plots.atten_samples(plots.Run(run, NAME))


def test_a_run_before_the_noise_density_shows_the_integrated_figures(run):
    for corner in corners():
        (run / f"spec/noise/{corner}/noise_code{CODE}_onoise.txt").unlink()
    text = texts(plots.noise_density(plots.Run(run, NAME)))
    assert "no density in this run at tt, slow_cold, fast_hot" in text and "integrated figures only" in text
    (run / f"spec/noise/tt/noise_code{CODE}.log").unlink()  # and the bench's own run must be there
    with pytest.raises(plots.MissingInput, match=rf"noise/tt/noise_code{CODE}\.log"):
        plots.noise_density(plots.Run(run, NAME))


def test_the_noise_density_is_drawn_where_present(run):
    (run / f"spec/noise/fast_hot/noise_code{CODE}_onoise.txt").unlink()
    fig = plots.noise_density(plots.Run(run, NAME))
    assert len(fig.axes[0].lines) == 2 and "no density in this run at fast_hot" in texts(fig)


def test_the_response_has_the_model_beside_the_transistors(run):
    fig = plots.response_corners(plots.Run(run, NAME))
    labels = [line.get_label() for line in fig.axes[0].lines]
    assert "slow_cold, model, mid code" in labels and "fast_hot, mid code 16 (trimmed too)" in labels


def test_an_empty_run_name_is_refused(run, tmp_path):
    with pytest.raises(SystemExit, match="the run's name is empty"):
        plots.main([str(run), str(tmp_path / "plots"), " "])
