"""Datasheet curves from the run folders of `signoff run signoff/trng.toml`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def table(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"curves: {path} is missing")
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"curves: {path} has {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def figures(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"curves: {path} is missing")
    values = {}
    for name, word in VALUE.findall(path.read_text()):
        try:
            values[name] = float(word)
        except ValueError:
            continue
    return values


def need(values, name, where):
    if name not in values:
        raise SystemExit(f"curves: {where} prints no {name}")
    return values[name]


def small_figure(width=5.0, height=3.0):
    figure, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def triangle(runs, out):
    loop = table(runs / "trng/spec/jitter/tt/loop.dat")
    time = loop["time"] * 1e6
    window = time > time[-1] - 1.2
    figure, axes = small_figure()
    axes.plot(time[window], 1e3 * loop["sdiff"][window], label="sp - sn (mV)")
    other = axes.twinx()
    other.plot(time[window], loop["v(slow)"][window], color="tab:orange", label="slow (V)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("sp - sn (mV)")
    other.set_ylabel("slow (V)")
    axes.set_title("triangle and slow clock, tt, final code, noiseless")
    save(figure, out / "triangle.png")


def noise_density(runs, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        folder = runs / "trng/spec/jitter" / corner
        summed = table(folder / "noise.dat")
        source = table(folder / "np_noise.dat")
        line, = axes.loglog(summed["frequency"], 1e9 * summed["onoise_spectrum"], label=f"sp - sn, {corner}")
        axes.loglog(source["frequency"], 1e9 * source["onoise_spectrum"], linestyle="--", color=line.get_color(),
                    label=f"np, {corner}")
    axes.axvspan(200e3, 100e6, color="grey", alpha=0.08)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (nV/rtHz)")
    axes.set_title("noise density, extracted core")
    axes.legend(fontsize=6, ncol=2)
    save(figure, out / "noise_density.png")


def corners(runs, out):
    jitter, codes = [], []
    for corner in CORNERS:
        log = runs / "trng/spec/jitter" / corner / "command.log"
        values = figures(log)
        jitter.append(need(values, "jitter_fast_periods", log))
        codes.append(need(values, "trim_code", log))
    figure, axes = small_figure()
    axes.bar(np.arange(3) - 0.2, jitter, width=0.4, label="jitter (fast periods rms)")
    axes.axhline(1.0, color="tab:blue", linestyle=":", linewidth=1)
    axes.set_ylabel("jitter (fast periods rms)")
    other = axes.twinx()
    other.bar(np.arange(3) + 0.2, codes, width=0.4, color="tab:orange", label="final trim code")
    other.set_ylim(0, 31)
    other.set_ylabel("final trim code")
    axes.set_xticks(range(3), CORNERS)
    axes.set_title("jitter estimate and final code over the corners")
    save(figure, out / "corners.png")


def model(runs, out):
    entropy, white, bias = [], [], []
    for corner in CORNERS:
        log = runs / "trng/spec/model" / corner / "command.log"
        values = figures(log)
        entropy.append(need(values, "entropy_bits", log))
        white.append(need(values, "entropy_white_bits", log))
        bias.append(need(values, "bias", log))
    figure, axes = small_figure()
    axes.plot(CORNERS, entropy, "o-", label="entropy, with the supply tone")
    axes.plot(CORNERS, white, "s--", label="entropy, white noise alone")
    axes.axhline(0.997, color="grey", linestyle=":", linewidth=1)
    axes.set_ylabel("entropy (bits)")
    other = axes.twinx()
    other.bar(CORNERS, 100 * np.abs(bias), width=0.3, color="tab:green", alpha=0.4)
    other.set_ylabel("|bias| (%)")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("model: raw-bit entropy and bias, 10^6 bits a corner")
    save(figure, out / "model.png")


def routing(runs, out):
    picture = runs / "trng/spec/flow/tt/orfs/reports/sky130hd/trng_cal/base/final_routing.webp.png"
    if not picture.is_file():
        raise SystemExit(f"curves: {picture} is missing")
    image = plt.imread(picture)
    figure, axes = plt.subplots(figsize=(3.2, 3.2 * image.shape[0] / image.shape[1]), dpi=110)
    axes.imshow(image)
    axes.set_axis_off()
    figure.subplots_adjust(0, 0, 1, 1)
    figure.savefig(out / "layout_trng_cal.png")
    plt.close(figure)


def main(runs, out):
    runs, out = Path(runs), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    triangle(runs, out)
    noise_density(runs, out)
    corners(runs, out)
    model(runs, out)
    routing(runs, out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: curves.py BUILD_SIGNOFF OUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
