import os
import sys

from .settling import settling_error
from .waves import read_wrdata


def main(folder):
    errors = {}
    for case in ("pos", "neg", "mid"):
        wave = read_wrdata(os.path.join(folder, f"settle_{case}.txt"), ("pa", "outd"))
        errors[case] = settling_error(wave["time"], wave["pa"], wave["outd"])
    print(f"error_pos_mv = {errors['pos'] * 1e3:.4f}")
    print(f"error_neg_mv = {errors['neg'] * 1e3:.4f}")
    print(f"error_mv = {max(errors['pos'], errors['neg']) * 1e3:.4f}")
    print(f"error_mid_mv = {errors['mid'] * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
