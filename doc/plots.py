"""Generates the datasheet's PNG plots in doc/ (make plots) from the runs' outputs under build/."""

import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import spectrum  # noqa: E402
from measure.sparam import mixed_mode, read_wrdata, rollett  # noqa: E402

# the chain bench's own run lengths, so that the plots read its waveforms where it does
from chain import COLD_STOP, STEADY_STOP, WINDOW  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
BLOCKS = ("bias", "osc", "buf", "amp", "dbl")
CHECK = ROOT / "build/signoff/autodbl/spec"
OUT = ROOT / "doc"


def need(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the target that makes it first")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}")


def chain_record(name):
    names = ["v(rfout)", "vosc", "v(en)", "pdc", "vdrive"]
    time, records = spectrum.read_waveform(need(CHECK / f"chain/tt/{name}.txt"), names)
    return time, dict(zip(names, records))


def output_spectrum(time, records):
    rfout, vosc = records["v(rfout)"], records["vosc"]
    f_osc = spectrum.fundamental(time, vosc, STEADY_STOP - WINDOW, STEADY_STOP)
    periods = int(WINDOW * f_osc)
    start = STEADY_STOP - periods / f_osc
    step = 1 / (64 * f_osc)
    grid, sample = spectrum.uniform(time, rfout, start, start + periods / f_osc, step)
    sample = sample[:-1]
    window = np.hanning(len(sample))
    amplitude = 2 * np.abs(np.fft.rfft(sample * window)) / window.sum()
    frequency = np.fft.rfftfreq(len(sample), step)
    dbm = 10 * np.log10(np.maximum(amplitude, 1e-9) ** 2 / (2 * 50) / 1e-3)
    keep = frequency <= 4.2 * f_osc
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[keep] / 1e9, dbm[keep], "k-", linewidth=0.8)
    for order in (1, 2, 3):
        level = spectrum.power_dbm(spectrum.harmonic(time, rfout, order * f_osc, start, order * periods))
        axis.annotate(f"{level:.1f} dBm", (order * f_osc / 1e9, level), textcoords="offset points",
                      xytext=(4, 4), fontsize=8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.set_ylim(-100, 10)
    axis.set_title("RFOUT at tt, code 1, thermal steady state (extracted, chain bench)", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "plot_spectrum.png")


def start_up(time, records):
    enable = records["v(en)"]
    edge = spectrum.edge_time(time, enable, 0.5 * float(enable[-1]))
    f_osc = spectrum.fundamental(time, records["vosc"], COLD_STOP - WINDOW, COLD_STOP)
    figure, axes = plt.subplots(4, 1, figsize=(6, 6.4), sharex=True)
    rows = (("v(rfout)", 2, "RFOUT 2f (dBm)"), ("vosc", 1, "base swing (V, diff. peak)"),
            ("vdrive", 1, "doubler drive (V, peak)"))
    for axis, (name, order, label) in zip(axes, rows):
        centres, amplitudes = spectrum.envelope(time, records[name], f_osc, order, edge, COLD_STOP)
        values = [spectrum.power_dbm(a) for a in amplitudes] if name == "v(rfout)" else amplitudes
        axis.plot((centres - edge) * 1e9, values, "k-", linewidth=0.9)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(-30, 5)
    grid, power = spectrum.period_average(time, records["pdc"], 1 / f_osc, 0.1e-12)
    # the sliding window is whole from half a period in from the record's end
    after = (grid >= edge) & (grid <= COLD_STOP - 0.5 / f_osc)
    axes[3].plot((grid[after] - edge) * 1e9, power[after] * 1e3, "k-", linewidth=0.9)
    axes[3].set_ylabel("supply power (mW),\nperiod average", fontsize=8)
    axes[3].set_xlabel("time after the EN edge (ns)")
    axes[3].grid(alpha=0.3)
    axes[0].set_title("Start-up at tt, code 1, from EN: the cold start (extracted, chain bench)", fontsize=9)
    save(figure, "plot_startup.png")


def figures_of(log):
    text = need(log).read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def trim():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        run = figures_of(CHECK / f"chain/{corner}/command.log")
        axis.plot(range(4), [run[f"f_code{code}_ghz"] for code in range(4)], "o-", color=COLOURS[corner],
                  label=corner)
    axis.axhspan(58, 64, color="0.9", zorder=0)
    axis.set_ylabel("output frequency (GHz)")
    axis.set_xlabel("trim code (TRIM1, TRIM0)")
    axis.set_xticks(range(4))
    axis.legend(fontsize=8, ncol=4)
    axis.set_title("Every code at every corner (extracted, the chain bench's trim runs)", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "plot_trim.png")


def stability():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        frequency, s = read_wrdata(need(CHECK / f"amp_sp/{corner}/amp_sp.dat"))
        differential, _ = mixed_mode(s)
        k, delta = rollett(differential)
        top.semilogy(frequency / 1e9, k, color=COLOURS[corner], label=corner)
        bottom.plot(frequency / 1e9, delta, color=COLOURS[corner], label=corner)
    top.axhline(1, color="0.5", linestyle="--", linewidth=0.8)
    bottom.axhline(1, color="0.5", linestyle="--", linewidth=0.8)
    top.set_ylabel("K (differential)")
    bottom.set_ylabel("|delta| (differential)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=8, ncol=4)
    top.set_title("Amplifier stability, 1-100 GHz (extracted, amp_sp bench)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    save(figure, "plot_amp_stability.png")


def layout():
    import klayout.lay as lay
    views, boxes = [], []
    for block in BLOCKS:
        view = lay.LayoutView()
        view.load_layout(str(need(ROOT / f"build/gds/{block}.gds")), True)
        view.max_hier()
        view.zoom_fit()
        views.append(view)
        boxes.append(view.active_cellview().layout().top_cell().dbbox())
    tallest = max(box.height() for box in boxes)
    figure, axes = plt.subplots(1, len(BLOCKS), figsize=(11, 3.4),
                                gridspec_kw={"width_ratios": [box.width() for box in boxes]})
    with tempfile.TemporaryDirectory() as scratch:
        for axis, block, view, box in zip(axes, BLOCKS, views, boxes):
            picture = Path(scratch) / f"{block}.png"
            view.save_image(str(picture), 700, int(700 * box.height() / box.width()))
            axis.imshow(plt.imread(picture), extent=(0, box.width(), 0, box.height()))
            axis.set_ylim(0, tallest)
            axis.set_title(f"{block}, {box.width():.0f} x {box.height():.0f} um", fontsize=8)
            axis.tick_params(labelsize=7)
    figure.suptitle("The drawn core: the five blocks at one scale, in um (make layout)", fontsize=9)
    save(figure, "plot_layout_core.png")


def main():
    OUT.mkdir(exist_ok=True)
    runs = figures_of(CHECK / "chain/tt/command.log")["steady_runs"]
    output_spectrum(*chain_record(f"steady{runs:.0f}"))
    start_up(*chain_record("cold"))
    trim()
    stability()
    layout()


if __name__ == "__main__":
    main()
