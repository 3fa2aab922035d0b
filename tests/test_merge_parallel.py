import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import merge_parallel  # noqa: E402

EXTRACTED = """* amp, extracted
.subckt amp IN OUT VSS
X0 out in tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 tail in out VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 out in tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 in OUT cap_cmim l=25u w=25u
X4 in OUT cap_cmim l=25u w=25u
X5 OUT in cap_cmim l=25u w=25u
C0 in VSS 5.1f
.ends amp
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_become_one_device():
    merged, count = merge_parallel.merge(EXTRACTED)
    found = devices(merged)
    assert count == 4
    # X1 runs the other way round: its source area goes to the drain side
    assert "w=2e-05" in found["X0"] and "ng=2" in found["X0"]
    assert "ad=3.8e-12" in found["X0"] and "as=5.3e-12" in found["X0"]
    # another length is another device, and a capacitor the other way round is not parallel
    assert "l=2u" in found["X2"] and "ng=1" in found["X2"]
    assert found["X3"].endswith("m=2") and found["X5"].endswith("m=1")
    assert "C0 in VSS 5.1f" in merged


def test_total_width_kept_either_order():
    lines = EXTRACTED.splitlines()
    reordered = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]) + "\n"
    for text in (EXTRACTED, reordered):
        merged, _ = merge_parallel.merge(text)
        assert "w=2e-05" in merged and "ad=3.8e-12" in merged and "as=5.3e-12" in merged


def test_garbled_and_missing_input(tmp_path):
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge("X0 out in tail VSS sg13_hv_nmos w=ten l=1u\n")
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge("X0 out in tail VSS sg13_hv_nmos w=1u l=1u ng=2\n")
    done = subprocess.run([sys.executable, str(Path(merge_parallel.__file__)), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
