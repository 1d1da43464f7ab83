"""Whole-circuit bench: noise run, then the transient with injected noise and the logic in d_cosim."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decks import ROOT, code_params, deck, ngspice  # noqa: E402
from estimate import noise_rms  # noqa: E402
from waves import MeasureError, figure, read_table  # noqa: E402
from whole_post import whole_figures  # noqa: E402

BAND = (200e3, 100e6)
# held values of 10 ns: their sinc^2 spectrum is 0.9 dB down at the amplifier's 17 MHz band edge,
# and they take a fifth of the time points of 2 ns steps
NOISE_STEP = 10e-9
NOISE_CODE = 10


def injection_gain(freq, output, referred, band=BAND, step=NOISE_STEP):
    """Rms of the unit-variance noise currents at np and nn that rebuild the output noise in the band.

    The noise run refers the whole differential output noise to one probe at np, so each side
    carries half that density. A held Gaussian value of variance s2 over steps of length T has a
    one-sided density of 2 s2 T at low frequency.
    """
    output = np.asarray(output, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if np.any(referred <= 0):
        raise MeasureError("referred noise is not positive")
    sigma_v = noise_rms(freq, output, *band)
    transfer = noise_rms(freq, output / referred, *band)
    density = (sigma_v / transfer) ** 2 / 2
    return sigma_v, math.sqrt(density / (2 * step))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        noise_deck = deck(ROOT / "benches" / "whole_noise.sp", folder, "noise.sp", [code_params(NOISE_CODE)])
        ngspice(noise_deck, folder)
        spectrum = read_table(folder / "noise.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        sigma_v, gain = injection_gain(spectrum["frequency"], spectrum["onoise_spectrum"], spectrum["inoise_spectrum"])
        print(figure("sigma_sp_mv", sigma_v * 1e3))
        print(figure("injected_na", gain * 1e9))

        # without the compiled logic the Icarus shim starts with no ports, and once it deadlocked
        if not (ROOT / "build" / "rtl" / "trng_cal.vvp").is_file():
            raise MeasureError("build/rtl/trng_cal.vvp is missing; make rtl builds it")
        extra = [f".param noise_gain={gain:.6e} noise_step={NOISE_STEP:.3e}"]
        ngspice(deck(ROOT / "benches" / "whole.sp", folder, "whole.sp", extra), folder)
        names = ["time", "slow", "bit", "ready", "rst", "vdd", "isup", "mute", "t4", "t3", "t2", "t1", "t0"]
        table = read_table(folder / "whole.dat", names)
        for name, value in whole_figures(table, vdd).items():
            print(figure(name, value))
    except (MeasureError, KeyError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
