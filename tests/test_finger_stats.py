"""Kit models with the mismatch of drawn fingers."""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import finger_stats  # noqa: E402


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    folder = Path(pdk) / "ihp-sg13g2" / finger_stats.MODELS
    assert (folder / finger_stats.MOD).is_file(), f"no {finger_stats.MOD} in {folder}"
    return folder


def test_only_width_and_length_sigmas_change():
    print("checking that the copy changes the 24 width and length draws and nothing else")
    text = (kit_models() / finger_stats.MOD).read_text()
    out = finger_stats.scaled(text)
    old, new = text.splitlines(), out.splitlines()
    assert len(old) == len(new)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) == 24
    for a, b in changed:
        if "_dw_mm" in a:
            assert b == a.replace("_dw_mm, ", "_dw_mm*sqrt(ng/m), ")
        else:
            assert b == a.replace("_dl_mm, ", "_dl_mm/sqrt(ng*m), ")
    assert sum("sqrt(ng/m)" in b for _, b in changed) == 12


def test_garbled_library_fails():
    print("checking that a library with a draw missing or a width sigma on the length fails")
    text = (kit_models() / finger_stats.MOD).read_text()
    first = text.index("agauss(l, sg13g2_lv_nmos_dl_mm, ")
    with pytest.raises(finger_stats.StatsError):
        finger_stats.scaled(text[:first] + text[first:].replace("agauss(l, sg13g2_lv_nmos_dl_mm, ", "agauss(l, 2e-9, ", 1))
    with pytest.raises(finger_stats.StatsError):
        finger_stats.scaled(text.replace("agauss(l, sg13g2_lv_nmos_dl_mm, ", "agauss(l, sg13g2_lv_nmos_dw_mm, ", 1))
    with pytest.raises(finger_stats.StatsError):
        finger_stats.scaled("")


def test_header_points_at_the_copy(tmp_path):
    print("checking that the header's mismatch MOS library moves to the copy and nothing else moves")
    kit = kit_models()
    text = (f"* tt sample 3\n.lib {kit}/cornerMOSlv.lib mos_tt_mismatch\n"
            f".lib {kit}/cornerMOShv.lib mos_tt_mismatch\n.lib {kit}/cornerRES.lib res_typ_mismatch\n"
            ".option seed=3\n")
    out = finger_stats.header(text, kit, tmp_path / "kit")
    assert f".lib {tmp_path / 'kit' / 'cornerMOSlv.lib'} mos_tt_mismatch" in out
    assert out.replace(str(tmp_path / "kit"), str(kit)) == text
    copy = (tmp_path / "kit" / finger_stats.MOD).read_text()
    assert "sqrt(ng*m)" in copy
    assert f".include {(tmp_path / 'kit').resolve()}/sg13g2_moslv_parm.lib" in copy
    assert not re.search(r"^\s*\.include\s+[\w.]+\s*$", (tmp_path / "kit" / "cornerMOSlv.lib").read_text(), re.M)
    assert (tmp_path / "kit" / "sg13g2_moslv_parm.lib").resolve() == (kit / "sg13g2_moslv_parm.lib").resolve()


def test_header_without_one_kit_library_fails(tmp_path):
    print("checking that a header with no mismatch library, two of them or another kit's fails")
    kit = kit_models()
    line = f".lib {kit}/cornerMOSlv.lib mos_tt_mismatch\n"
    for text in (f".lib {kit}/cornerMOSlv.lib mos_tt\n", line + line,
                 ".lib /opt/nokit/models/cornerMOSlv.lib mos_tt_mismatch\n"):
        with pytest.raises(finger_stats.StatsError):
            finger_stats.header(text, kit, tmp_path / "kit")
    with pytest.raises(finger_stats.StatsError):
        finger_stats.header(line, tmp_path / "nokit", tmp_path / "kit")


SPREAD_DECK = """* drain current spread
{header}
.option seed=7
vg g 0 0.6
vd d 0 0.6
{devices}
.control
op
{prints}
.endc
.end
"""


def spread(tmp_path, header, m):
    """Relative spread of the drain current of 200 devices of m copies of a 5 um finger."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    devices = "\n".join(f"vs{k} d d{k} 0\nxm{k} d{k} g 0 0 sg13_lv_nmos w=5u l=0.13u m={m}" for k in range(200))
    prints = "\n".join(f"print i(vs{k})" for k in range(200))
    deck = tmp_path / f"spread{m}.sp"
    deck.write_text(SPREAD_DECK.format(header=header, devices=devices, prints=prints))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [float(v) for v in re.findall(r"^i\(vs\d+\)\s*=\s*(\S+)", run.stdout, re.M)]
    assert len(values) == 200, run.stdout
    return statistics.pstdev(values) / statistics.mean(values)


def test_fifty_copies_spread_as_fifty_fingers(tmp_path):
    print("checking in ngspice that 50 copies on the copy spread as the mean of 50 single fingers")
    kit = kit_models()
    # the header's order, with an absolute include after the library
    line = f".lib {kit}/cornerMOSlv.lib mos_tt_mismatch\n.include {kit}/sg13g2_bondpad.lib"
    single = spread(tmp_path, line, 1)
    merged = spread(tmp_path, line, 50)
    copy = finger_stats.header(line, kit, tmp_path / "kit")
    fingers = spread(tmp_path, copy, 50)
    print(f"one finger {single:.4%}, 50 copies on the kit {merged:.4%}, on the copy {fingers:.4%}, "
          f"expected {single / 50 ** 0.5:.4%}")
    assert spread(tmp_path, copy, 1) == pytest.approx(single, rel=1e-6)
    assert fingers == pytest.approx(single / 50 ** 0.5, rel=0.1)
    assert merged > 2 * fingers
