import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import noise  # noqa: E402

CASES = Path(__file__).parent / "cases" / "noise"

# each device's terms, chosen so every group has a known rms
TERMS = {
    "n.x1.xmcg.nsg13_hv_pmos": [("idid", 30e-6), ("flicker", 40e-6)],
    "n.x1.xrt.nr1": [("body thermal noise", 60e-6), ("end 1 resistance thermal noise", 0.0)],
    "n.x2.x12.nr1": [("body thermal noise", 70e-6)],
    "r.x2.x7.r1": [("thermal", 0.0)],
    "n.x2.x13.nr1": [("body thermal noise", 80e-6)],
    "n.x2.x20.nsg13_hv_nmos": [("idid", 90e-6)],
    "n.x2.x21.nr1": [("body thermal noise", 0.0)],
    "rrs": [("thermal", 100e-6)],
}


def run_folder(folder, terms=TERMS):
    """A noise run folder: the cells and deck of the cases, and 'print all' of the given terms,
    with a per-device line of ngspice's own that the grouping must skip."""
    for name in ("cells.spice", "run.sp"):
        shutil.copy(CASES / name, folder / name)
    total = sum(value * value for parts in TERMS.values() for _, value in parts) ** 0.5
    lines = ["inoise_total = 1.0e-01", f"onoise_total = {total:.10e}"]
    for device, parts in terms.items():
        lines.append(f"onoise_total_{device} = 2.5e-02")
        lines += [f"onoise_total_{device}_{term} = {value:.10e}" for term, value in parts]
    lines.append("rms_uv = 1.0")
    (folder / "noise_terms.txt").write_text("\n".join(lines) + "\n")
    return folder


def groups(folder):
    placed = noise.read_instances(folder / "cells.spice", folder / "run.sp")
    return noise.contributions(noise.read_terms(folder / "noise_terms.txt"), placed)


def test_known_groups(tmp_path):
    found, rss = groups(run_folder(tmp_path))
    expected = {"input": 50e-6, "rt": 60e-6, "ri_rpz": 70e-6, "rf": 80e-6, "amp": 90e-6, "ref": 100e-6}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    assert rss == pytest.approx(sum(v * v for v in expected.values()) ** 0.5, rel=1e-6)


def test_device_lines_are_not_counted(tmp_path):
    terms = noise.read_terms(run_folder(tmp_path) / "noise_terms.txt")
    powers = noise.device_powers(terms)
    assert powers["n.x1.xrt.nr1"] == pytest.approx(60e-6 ** 2, rel=1e-6)
    assert "n.x1.xrt.nr1_body thermal noise" not in powers


def test_missing_terms(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_terms(tmp_path / "noise_terms.txt")


def test_garbled_line(tmp_path):
    (tmp_path / "noise_terms.txt").write_text("onoise_total = 1e-4\nonoise_total_rrs_thermal = lots\n")
    with pytest.raises(noise.NoiseError):
        noise.read_terms(tmp_path / "noise_terms.txt")


def test_unknown_device(tmp_path):
    terms = dict(TERMS)
    terms["n.x2.x99.nr1"] = terms.pop("n.x2.x13.nr1")
    with pytest.raises(noise.NoiseError):
        groups(run_folder(tmp_path, terms))


def test_terms_that_miss_the_total(tmp_path):
    terms = {device: parts for device, parts in TERMS.items() if device != "rrs"}
    with pytest.raises(noise.NoiseError):
        groups(run_folder(tmp_path, terms))
