import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "crossings_page.py"
CASE = ROOT / "tests" / "cases" / "crossings"


def run(tmp_path, runs="runs", benches=("stability", "window"), corners=("ss_cold_res_low", "fs_hot_3v6"),
        config="crossings.toml"):
    page = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE / runs), "--root", str(CASE),
                             "--config", config, "--benches", *benches, "--corners", *corners,
                             "--commit", "abc1234", "-o", str(page)],
                            capture_output=True, text=True)
    return result, page


def test_stability_table(tmp_path):
    result, page = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = page.read_text()
    assert "commit abc1234" in text
    assert "\n".join([
        "stability",
        "~~~~~~~~~",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 16 22 18 12 18 14",
        "",
        "   * - Crossing",
        "     - Row",
        "     - Limit",
        "     - Worst",
        "     - At",
        "     - Status",
        "   * - ss_cold_res_low",
        "     - follower_stability",
        "     - at most 3 dB",
        "     - 1.3874 dB",
        "     -",
        "     - met on the schematic",
        "   * - fs_hot_3v6",
        "     - follower_stability",
        "     - at most 3 dB",
        "     - 3.4 dB",
        "     -",
        "     - missed on the schematic",
        "",
    ]) in text
    assert "1 rows met, 3 missed or not measured, 2 runs failed" in result.stdout


def test_failed_runs_are_listed(tmp_path):
    result, page = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = page.read_text()

    # one window run failed, the other printed figures that signoff then dropped
    assert "     - ss_cold_res_low vcm=7\n     - the measure cm found nothing, and other figures rest on it\n" in text
    assert "ss_cold_res_low vcm=-2" not in text
    assert "signoff refused the run: the deck of bench window never uses {tsweep}" in text
    assert "window_stretch" not in text


@pytest.mark.parametrize("config, source", [
    ("crossings.toml", "The figures come from the schematic netlists."),
    ("drawn.toml", "The runs simulate cusp_core from its extracted layout and every other block from its "
                   "schematic netlist."),
])
def test_netlists_named(tmp_path, config, source):
    result, page = run(tmp_path, config=config)
    assert result.returncode == 0, result.stderr
    assert source in " ".join(page.read_text().split())


@pytest.mark.parametrize("runs, corners", [
    ("runs", ("sf_cold",)),
    ("garbled", ("sf_cold",)),
    ("garbled", ("ss_cold_res_low",)),
    ("garbled", ("fs_hot_3v6",)),
    ("runs", ("no_such_corner",)),
])
def test_bad_input_fails(tmp_path, runs, corners):
    result, page = run(tmp_path, runs=runs, benches=("stability",), corners=corners)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not page.exists()
