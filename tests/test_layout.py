"""Mixer core layout script: MIM budget, equal pulse lines, and a missing kit."""

import os
import re
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "mixer_core.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_script(folder, klayout_path):
    print(f"running the layout script in {folder}")
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_core_is_drawn_within_the_mim_budget(tmp_path):
    result = run_script(tmp_path, KIT)
    assert result.returncode == 0, result.stderr

    # Two 72 um plates a path, eight paths
    area = re.search(r"MIM area: (\d+) um2 in (\d+) devices, the largest ([\d.]+) um", result.stdout)
    assert area, result.stdout
    assert int(area.group(1)) == 82944
    assert int(area.group(2)) == 16
    assert float(area.group(3)) == 72

    # Every path's pulse line has the same length
    lengths = [float(x) for x in re.findall(r"pulse line \d: ([\d.]+) um", result.stdout)]
    assert len(lengths) == 8
    assert max(lengths) - min(lengths) < 0.01
    gds = tmp_path / "build" / "layout" / "mixer_core.gds"
    assert gds.stat().st_size > 100000


def test_missing_kit_fails(tmp_path):
    result = run_script(tmp_path, tmp_path / "nokit")
    assert result.returncode != 0
    assert "SG13_dev is not loaded" in result.stderr
    assert not (tmp_path / "build" / "layout" / "mixer_core.gds").exists()
