"""Figures of the top_dc bench: the bitstream's DC mean at +0.25 of full scale."""

import os
import sys

from measure.bitstream import MeasurementError, dc_mean, read_table

INPUT = 0.25


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(os.path.join(folder, "top_dc.txt"), ["time", "v(clk)", "v(y)"])
        mean = dc_mean(table["time"], table["v(clk)"], table["v(y)"], vdd)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"top_dc: {error}", file=sys.stderr)
        return 1
    print(f"mean = {mean:.5f}")
    print(f"mean_error = {abs(mean - INPUT):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
