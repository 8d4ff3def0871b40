import numpy as np
import pytest

from measure import gain_curve
from measure.bitstream import MeasurementError
from measure.gain_curve import GainCurve


def sweep(gain_db_of_swing, step=0.025, reach=1.4):
    """vod and vin of a unity-feedback sweep whose op-amp has the given gain,
    integrated on a fine grid and sampled at the sweep's steps."""
    fine = np.linspace(-reach, reach, 28001)
    slope = 1 / 10 ** (gain_db_of_swing(fine / 2) / 20)
    vin = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(fine))])
    points = np.arange(-reach, reach + step / 2, step)
    return points, np.interp(points, fine, vin)


def falling(swing):
    return 80 - 100 * swing ** 2


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    with open(path, "w") as handle:
        handle.write("v-sweep " + " ".join(names) + "\n")
        for index, row in enumerate(rows):
            handle.write(f"{index * 0.025 - 1.4:.6e} " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_known_gain_at_swings():
    curve = GainCurve(*sweep(falling))
    assert curve.at(0.0) == pytest.approx(80, abs=0.05)
    assert curve.at(0.36) == pytest.approx(80 - 100 * 0.36 ** 2, abs=0.1)
    assert curve.at(0.40) == pytest.approx(64, abs=0.1)


def test_constant_gain_is_not_off_by_two():
    curve = GainCurve(*sweep(lambda swing: 60 + 0 * swing))
    assert curve.at(0.2) == pytest.approx(60, abs=0.05)


def test_range_where_gain_falls_to_floor():
    curve = GainCurve(*sweep(falling))
    assert curve.range_to(60) == pytest.approx(np.sqrt(0.2), abs=0.003)


@pytest.mark.parametrize("low_side", [1, -1])
def test_worse_side_is_taken_in_either_order(low_side):
    def lopsided(swing):
        return 80 - 100 * swing ** 2 - np.where(swing * low_side > 0, 200 * swing ** 2, 0)
    curve = GainCurve(*sweep(lopsided))
    assert curve.at(0.36) == pytest.approx(80 - 300 * 0.36 ** 2, abs=0.2)
    assert curve.range_to(60) == pytest.approx(np.sqrt(20 / 300), abs=0.003)


def test_worse_configuration_is_taken(tmp_path, capsys, monkeypatch):
    vod1, vin1 = sweep(falling)
    vod2, vin2 = sweep(lambda swing: 70 - 100 * swing ** 2)
    write(tmp_path / "gain.txt", {"vod1": vod1, "vin1": vin1, "vod2": vod2, "vin2": vin2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_curve.main(["gain.txt", "vod1:vin1", "vod2:vin2", "--drop-db", "6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_balance_db"]) == pytest.approx(70, abs=0.05)
    assert float(printed["gain_036_db"]) == pytest.approx(70 - 100 * 0.36 ** 2, abs=0.1)
    assert float(printed["range_drop_6db_v"]) == pytest.approx(np.sqrt(0.06), abs=0.003)


def test_table_stops_at_its_floor():
    rows = gain_curve.table([GainCurve(*sweep(lambda swing: 80 - 200 * swing ** 2))])
    assert rows[0] == (0.0, pytest.approx(80, abs=0.05))
    assert rows[-1][1] < gain_curve.TABLE_FLOOR_DB <= rows[-2][1]
    assert rows[-1][0] == pytest.approx(0.55, abs=0.013)


def test_table_stops_at_the_sweeps_end():
    rows = gain_curve.table([GainCurve(*sweep(falling))])
    assert rows[-1][0] == pytest.approx(0.7)


def test_gain_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        GainCurve(*sweep(lambda swing: 60 + 0 * swing)).range_to(40)


def test_swing_beyond_sweep_fails():
    with pytest.raises(MeasurementError):
        GainCurve(*sweep(falling, reach=0.6)).at(0.36)


def test_missing_column_fails(tmp_path, monkeypatch):
    vod, vin = sweep(falling)
    write(tmp_path / "gain.txt", {"vod": vod, "vin": vin})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_curve.main(["gain.txt", "vod1:vin1", "--floor-db", "60"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    vod, vin = sweep(falling)
    path = write(tmp_path / "gain.txt", {"vod": vod, "vin": vin})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_curve.main(["gain.txt", "vod:vin", "--floor-db", "60"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_curve.main(["gain.txt", "vod:vin", "--floor-db", "60"]) == 1


def test_table_takes_the_worse_curve():
    rows = gain_curve.table([GainCurve(*sweep(falling)), GainCurve(*sweep(lambda s: 70 - 100 * s ** 2))])
    assert rows[0][1] == pytest.approx(70, abs=0.05)
