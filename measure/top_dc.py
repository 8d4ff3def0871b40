"""Figures of the whole-circuit DC benches: the bitstream's mean at +0.25 of full scale.

python3 -m measure.top_dc [TABLE SETTLING CYCLES], by default top_dc.txt after
16 settling cycles over 256."""

import os
import sys

from measure.bitstream import AVERAGED_CYCLES, SETTLING_CYCLES, MeasurementError, dc_mean, read_table

INPUT = 0.25


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and len(argv) != 3:
        print("usage: python3 -m measure.top_dc [TABLE SETTLING CYCLES]", file=sys.stderr)
        return 2
    name, settling, cycles = (argv[0], int(argv[1]), int(argv[2])) if argv else \
        ("top_dc.txt", SETTLING_CYCLES, AVERAGED_CYCLES)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(os.path.join(folder, name), ["time", "v(clk)", "v(y)"])
        mean = dc_mean(table["time"], table["v(clk)"], table["v(y)"], vdd, settling, cycles)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"top_dc: {error}", file=sys.stderr)
        return 1
    print(f"mean = {mean:.5f}")
    print(f"mean_error = {abs(mean - INPUT):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
