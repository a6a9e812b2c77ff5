import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gmid  # noqa: E402

SCRIPT = Path(gmid.__file__)

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.35


def subthreshold(vgs):
    return 1e-12 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))


def ekv(vgs, vth=0.8):
    # interpolates from weak to strong inversion with a known derivative
    u = (vgs - vth) / (2 * SLOPE_FACTOR * THERMAL_VOLTAGE)
    soft = np.log1p(np.exp(u))
    current = 1e-6 * soft**2
    gm = 1e-6 * 2 * soft * (1 / (1 + np.exp(-u))) / (2 * SLOPE_FACTOR * THERMAL_VOLTAGE)
    return current, gm


def op_values(current, gm=None):
    ones = np.ones_like(current)
    values = {
        "id": current,
        "gds": current * 0.02,
        "cgg": 10e-15 * ones,
        "cgso": 3e-15 * ones,
        "cgdo": 3e-15 * ones,
        "vth": 0.8 * ones,
        "vdsat": 0.1 * ones,
    }
    if gm is not None:
        values["gm"] = gm
    return values


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# table arithmetic

def test_subthreshold_gm_id_from_current_alone():
    vgs = np.arange(0, 0.6, 0.01)
    table = gmid.derive(vgs, op_values(subthreshold(vgs)), 10)
    expected = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    assert np.allclose(table["gm_id"], expected, rtol=0.01)


def test_subthreshold_gm_id_from_model_gm():
    vgs = np.arange(0, 0.6, 0.01)
    current = subthreshold(vgs)
    gm = current / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    table = gmid.derive(vgs, op_values(current, gm), 10)
    assert np.allclose(table["gm_id"], 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rtol=0.01)
    gmid.check_gm(table)


def test_derived_columns():
    vgs = np.arange(0, 0.6, 0.01)
    current = subthreshold(vgs)
    gm = current / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    table = gmid.derive(vgs, op_values(-current, -gm), 10)
    assert np.allclose(table["id_w"], current / 10)
    assert np.allclose(table["gm_gds"], 1 / (0.02 * SLOPE_FACTOR * THERMAL_VOLTAGE))
    assert np.allclose(table["ft"], gm / (2 * math.pi * 16e-15))


def test_wrong_gm_is_caught():
    vgs = np.arange(0, 1.5, 0.01)
    current, gm = ekv(vgs)
    table = gmid.derive(vgs, op_values(current, 2 * gm), 10)
    with pytest.raises(gmid.TableError):
        gmid.check_gm(table)


def test_interpolation_at_target():
    vgs = np.arange(0, 2.0, 0.01)
    current, gm = ekv(vgs)
    table = gmid.derive(vgs, op_values(current, gm), 10)
    for target in (8.0, 12.0, 16.0):
        point = gmid.at_gm_id(table, target)
        fine = np.arange(0, 2.0, 1e-5)
        fine_current, fine_gm = ekv(fine)
        index = np.argmin(np.abs(fine_gm / fine_current - target))
        assert point["vgs"] == pytest.approx(fine[index], abs=1e-3)
        assert point["id_w"] == pytest.approx(fine_current[index] / 10, rel=0.01)


def test_unreachable_target():
    vgs = np.arange(0, 0.6, 0.01)
    table = gmid.derive(vgs, op_values(subthreshold(vgs)), 10)
    assert gmid.at_gm_id(table, 40.0) is None


def test_zero_current_fails():
    vgs = np.arange(0, 0.1, 0.01)
    with pytest.raises(gmid.TableError):
        gmid.derive(vgs, op_values(np.zeros_like(vgs)), 10)


# ngspice output

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "good.dat"
    write_table(path, ["v-sweep", "a", "b"], [(0, 1e-3, 2), (0.1, 2e-3, 3), (0.2, 3e-3, 4)])
    columns = gmid.read_wrdata(path, ["a", "b"])
    assert np.allclose(columns["a"], [1e-3, 2e-3, 3e-3])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_wrdata(tmp_path / "absent.dat", ["a"])


def test_wrdata_empty(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(gmid.TableError):
        gmid.read_wrdata(path, ["a"])


@pytest.mark.parametrize("rows", [
    [(0, 1), (0.1, "1.2e-3x"), (0.2, 3)],
    [(0, 1), (0.1,), (0.2, 3)],
    [(0, 1), (0.1, "nan"), (0.2, 3)],
    [(0, 1), (0.1, "ERROR"), (0.2, 3)],
])
def test_wrdata_garbled(tmp_path, rows):
    path = tmp_path / "garbled.dat"
    write_table(path, ["v-sweep", "a"], rows)
    with pytest.raises(gmid.TableError):
        gmid.read_wrdata(path, ["a"])


def test_wrdata_missing_column(tmp_path):
    path = tmp_path / "short.dat"
    write_table(path, ["v-sweep", "a"], [(0, 1), (0.1, 2), (0.2, 3)])
    with pytest.raises(gmid.TableError):
        gmid.read_wrdata(path, ["a", "b"])


def test_measures():
    log = "tphl_r10            =  1.385e-10 targ=  2.65e-08 trig=  2.63e-08\n"
    assert gmid.read_measures(log, ["tphl_r10"]) == {"tphl_r10": pytest.approx(1.385e-10)}


def test_failed_measure():
    log = ("tphl_r10            =  1.385e-10 targ=  2.65e-08 trig=  2.63e-08\n"
           "meas tran tplh_r10 failed!\n")
    with pytest.raises(gmid.TableError):
        gmid.read_measures(log, ["tphl_r10", "tplh_r10"])


# kit path

@pytest.mark.parametrize("pdk_root", [None, "/nokit"])
def test_missing_kit_fails(tmp_path, pdk_root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root:
        env["PDK_ROOT"] = pdk_root
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "tables"), "--jobs", "1"],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "tables").exists()
