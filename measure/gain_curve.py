"""Open-loop gain against output swing, from an op-amp bench's unity-feedback DC sweep."""

import argparse
import os
import sys

import numpy as np

from measure.bitstream import MeasurementError, read_table

# v1's largest swing at the SNDR peak, and that with 10% margin, per side
SWINGS_V = (0.36, 0.40)

# the model's table stops where the gain has fallen this far
TABLE_FLOOR_DB = 20.0
TABLE_STEP_V = 0.025


class GainCurve:
    """Incremental gain in dB against the output's swing from VCM on one side.

    The sweep holds the op-amp in unity feedback, so the differential output
    vod follows the sweep and the input vin is what is left, vod / A. The gain
    at each point is dvod / dvin by central differences."""

    def __init__(self, vod, vin):
        vod = np.asarray(vod, dtype=float)
        vin = np.asarray(vin, dtype=float)
        if vod.shape != vin.shape or vod.size < 5:
            raise MeasurementError("a gain curve needs at least 5 points of vod and vin")
        order = np.argsort(vod)
        vod, vin = vod[order], vin[order]
        slope_out = np.gradient(vod)
        slope_in = np.gradient(vin)
        if np.any(slope_out <= 0) or np.any(slope_in == 0):
            raise MeasurementError("the sweep's output does not rise at every point")
        self.swing = vod / 2
        self.gain_db = 20 * np.log10(np.abs(slope_out / slope_in))
        if not (self.swing[0] < 0 < self.swing[-1]):
            raise MeasurementError("the sweep does not reach both sides of balance")

    def at(self, swing):
        """Gain at a swing from VCM, the lower of the two sides."""
        if swing < 0 or swing > min(-self.swing[0], self.swing[-1]):
            raise MeasurementError(f"the sweep does not reach {swing:.3f} V a side")
        return min(np.interp(swing, self.swing, self.gain_db),
                   np.interp(-swing, self.swing, self.gain_db))

    def range_to(self, floor_db):
        """Smallest swing from VCM, either side, at which the gain falls to floor_db."""
        reach = min(-self.swing[0], self.swing[-1])
        grid = np.arange(0.0, reach, 0.001)
        gains = np.array([self.at(swing) for swing in grid])
        if gains[0] < floor_db:
            raise MeasurementError(f"the gain at balance is under {floor_db:.1f} dB")
        below = np.nonzero(gains < floor_db)[0]
        if below.size == 0:
            raise MeasurementError(f"the gain stays over {floor_db:.1f} dB to {reach:.3f} V a side")
        k = below[0]
        return grid[k - 1] + (gains[k - 1] - floor_db) * (grid[k] - grid[k - 1]) / (gains[k - 1] - gains[k])


def table(found):
    """(swing, gain_db) pairs of the worst of the curves, from balance to where
    the gain falls to TABLE_FLOOR_DB, or to the end of the shortest sweep."""
    reach = min(min(-curve.swing[0], curve.swing[-1]) for curve in found)
    rows = []
    for swing in np.arange(0.0, reach + 1e-9, TABLE_STEP_V):
        gain = worst(found, lambda curve: curve.at(min(swing, reach)))
        rows.append((float(min(swing, reach)), float(gain)))
        if gain < TABLE_FLOOR_DB:
            break
    return rows


def curves(path, pairs):
    """One GainCurve for each 'vod:vin' pair of columns of a wrdata file."""
    names = [name for pair in pairs for name in pair.split(":")]
    if any(":" not in pair for pair in pairs) or len(names) != 2 * len(pairs):
        raise MeasurementError(f"columns must be given as vod:vin, not {pairs}")
    table = read_table(path, names)
    return [GainCurve(table[pair.split(":")[0]], table[pair.split(":")[1]]) for pair in pairs]


def worst(curves_found, figure):
    return min(figure(curve) for curve in curves_found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("pairs", nargs="+", help="vod:vin column pairs, one for each configuration")
    bound = parser.add_mutually_exclusive_group(required=True)
    bound.add_argument("--floor-db", type=float, help="range where the gain falls to this value")
    bound.add_argument("--drop-db", type=float, help="range where the gain falls this far below balance")
    args = parser.parse_args(argv)
    try:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
        found = curves(path, args.pairs)
        balance = worst(found, lambda curve: curve.at(0.0))
        print(f"gain_balance_db = {balance:.2f}")
        for swing in SWINGS_V:
            print(f"gain_{round(swing * 100):03d}_db = {worst(found, lambda curve: curve.at(swing)):.2f}")
        if args.floor_db is not None:
            print(f"range_{args.floor_db:g}db_v = "
                  f"{worst(found, lambda curve: curve.range_to(args.floor_db)):.4f}")
        else:
            print(f"range_drop_{args.drop_db:g}db_v = "
                  f"{worst(found, lambda curve: curve.range_to(curve.at(0.0) - args.drop_db)):.4f}")
    except MeasurementError as error:
        print(f"gain_curve: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
