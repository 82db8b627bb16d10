import csv
import sys

import matplotlib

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


if __name__ == "__main__":
    ramp(*sys.argv[1:4])
