"""Bad input gets a clear error: an unknown kit, a missing tool, a code that
5 bits cannot hold. And the photon train is what its generator says."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import photon_train  # noqa: E402


def make(*args, env=None):
    return subprocess.run(["make", "-C", str(ROOT), *args], capture_output=True, text=True, env=env)


def test_unknown_kit_is_refused():
    done = make("-n", "all", "PDK=nokit")
    assert done.returncode != 0
    assert "unknown kit 'nokit'" in done.stderr


@pytest.mark.parametrize("tool", ["ngspice", "openvaf", "iverilog", "yosys", "signoff"])
def test_missing_tool_is_named(tool, tmp_path):
    # A PATH of links to every tool on the real PATH but the one taken away.
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for folder in os.environ["PATH"].split(os.pathsep):
        for entry in pathlib.Path(folder).glob("*") if pathlib.Path(folder).is_dir() else []:
            target = bin_dir / entry.name
            if entry.name != tool and not target.exists():
                target.symlink_to(entry)
    done = make("tools", env=dict(os.environ, PATH=str(bin_dir)))
    assert done.returncode != 0
    assert f"'{tool}' not found" in done.stderr


@pytest.mark.parametrize("dly, wid", [(32, 1), (4, -1), (4, 31.5)])
def test_code_outside_five_bits_is_refused(dly, wid):
    with pytest.raises(ValueError, match="0 to 31"):
        photon_train.train(plan=[("fine", dly, wid, 1e-6, 10e6)])


def test_train_is_seeded_and_covers_its_segments():
    times, segments = photon_train.train()
    again, _ = photon_train.train()
    assert (times == again).all()
    assert [(c, d, w) for _, _, c, d, w in segments] == [(0, 9, 1), (1, 1, 1), (1, 1, 31)]
    for start, end, *_ in segments:
        inside = times[(times >= start) & (times < end)]
        assert inside.size > 0 and inside.max() < end - photon_train.QUIET
    assert photon_train.np.diff(times).min() >= 2 * photon_train.PULSE * (1 - 1e-9)   # pulses never overlap
