import csv
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def ramp(codes_csv, png, title):
    with open(codes_csv) as handle:
        rows = list(csv.DictReader(handle))
    vin = [float(row["vin_v"]) for row in rows]
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[3, 1])
    transfer.step(vin, [int(row["ideal"]) for row in rows], where="mid", color="0.6", label="ideal")
    transfer.plot(vin, [int(row["code"]) for row in rows], "o", markersize=3, label="astpipe")
    transfer.set_ylabel("code")
    transfer.legend()
    transfer.set_title(title)
    error.plot(vin, [int(row["code"]) - int(row["ideal"]) for row in rows], "o", markersize=3)
    error.set_ylabel("error (LSB)")
    error.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)




def settle(folder, png, title):
    from .waves import crossings, read_wrdata

    figure, (wave_axis, error_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for case, label in (("pos", "D = +1"), ("neg", "D = -1"), ("mid", "D = 0")):
        wave = read_wrdata(f"{folder}/settle_{case}.txt", ("pa", "outd"))
        high = wave["pa"].max() / 2
        start = crossings(wave["time"], wave["pa"], high, rising=True)[0]
        end = crossings(wave["time"], wave["pa"], high, rising=False)[-1] - 1e-9
        # the last 5 ns of the long amplify phase stand for the final value
        final = np.mean(wave["outd"][(wave["time"] > end - 5e-9) & (wave["time"] < end)])
        window = (wave["time"] >= start) & (wave["time"] <= start + 60e-9)
        elapsed = (wave["time"][window] - start) * 1e9
        wave_axis.plot(elapsed, wave["outd"][window], label=label)
        error_axis.semilogy(elapsed, np.abs(wave["outd"][window] - final) * 1e3 + 1e-4, label=label)
    for axis in (wave_axis, error_axis):
        axis.axvline(40, color="0.6", linestyle=":")
    error_axis.axhline(0.8, color="0.6", linestyle="--")
    error_axis.set_ylim(1e-3, 1e3)
    wave_axis.set_ylabel("differential residue (V)")
    error_axis.set_ylabel("error (mV)")
    error_axis.set_xlabel("time into the amplify phase (ns)")
    wave_axis.set_title(title)
    wave_axis.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def model_curves(model_json, spectrum_png, linearity_png, title):
    import json

    from . import model_bench, sinefit

    with open(model_json) as handle:
        run = json.load(handle)
    pipeline = model_bench.pipeline_from_blocks(run["blocks"])

    # the noise of the run's own seed, so that the plot shows the codes of the printed SNDR
    time, codes, frequency = model_bench.sine_codes(pipeline, np.random.default_rng(run["seed"]))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    sndr = sinefit.sndr_db(time, codes, frequency)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(np.arange(power.size) * model_bench.RATE / model_bench.SAMPLES / 1e6, power_db, linewidth=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"{title}, SNDR {sndr:.1f} dB")
    figure.tight_layout()
    figure.savefig(spectrum_png, dpi=90)

    # code density of a fine ramp, noise left out
    steps = 1024 * 1024
    ramp = -pipeline.vref + (np.arange(steps) + 0.5) * 2 * pipeline.vref / steps
    counts = np.bincount(pipeline.convert(ramp).codes, minlength=1024)[1:-1]
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(np.arange(1, 1023), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{title.split(',')[0]}, code density of a slow ramp")
    lower.plot(np.arange(1, 1023), inl - inl.mean(), linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(linearity_png, dpi=90)


if __name__ == "__main__":
    {"ramp": ramp, "settle": settle, "model": model_curves}[sys.argv[1]](*sys.argv[2:])
