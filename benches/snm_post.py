#!/usr/bin/env python3
"""Hold SNM from the butterfly that benches/sleep_snm.sp writes"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaoret.snm import SnmError, hold_snm


def main():
    path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "butterfly.txt"
    if not path.is_file():
        sys.exit(f"snm_post: {path} is missing, so the sweep did not run")

    # Columns of wrdata: input, half A, input, half B
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4 or not np.array_equal(table[:, 0], table[:, 2]):
        sys.exit(f"snm_post: {path} is not a two-curve sweep")
    try:
        snm, lobe_low, lobe_high = hold_snm(table[:, 0], table[:, 1], table[:, 3])
    except SnmError as error:
        sys.exit(f"snm_post: {error}")
    print(f"snm_mv = {1000 * snm:.2f}")
    print(f"lobe_low_mv = {1000 * lobe_low:.2f}")
    print(f"lobe_high_mv = {1000 * lobe_high:.2f}")


if __name__ == "__main__":
    main()
