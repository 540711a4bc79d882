# =============================================================================
# test_ci.py  tool checks of .ci/run before anything is built
# =============================================================================

import os
import subprocess

import pytest

from gmci.design import ROOT

# Stand-ins placed ahead of the real tools on PATH. Each case leaves .ci/run
# with at least one reason to stop, so it exits before apt-get and make.
NGSPICE = '#!/bin/sh\necho "** ngspice-{version} : Circuit level simulation program"\n'
PYTHON = "#!/bin/sh\n[ \"$1\" = -V ] && echo 'Python {version}' && exit 0\nexit 1\n"


def run_ci(tmp_path, tools, pdk_root):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in tools.items():
        path = folder / name
        path.write_text(text)
        path.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PDK_ROOT=pdk_root)
    return subprocess.run(["bash", str(ROOT / ".ci" / "run")], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("version, named", [("44", True), ("44.2", True), ("450", True),
                                            ("45", False), ("45.2", False)])
def test_ngspice_version(tmp_path, version, named):
    done = run_ci(tmp_path, {"ngspice": NGSPICE.format(version=version)}, "")
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
    assert ("ngspice 45 is needed" in done.stderr) is named
    if named:
        assert f"ngspice-{version}" in done.stderr
    assert "== signoff/pending" not in done.stdout


def test_ngspice_that_prints_nothing(tmp_path):
    done = run_ci(tmp_path, {"ngspice": "#!/bin/sh\nexit 1\n"}, "")
    assert done.returncode == 1
    assert "ngspice 45 is needed, and this one says: nothing" in done.stderr


def test_old_python(tmp_path):
    done = run_ci(tmp_path, {"python3": PYTHON.format(version="3.10.12")}, "")
    assert done.returncode == 1
    assert "python3 is Python 3.10.12; 3.11 or newer" in done.stderr
    assert "ngspice 45 is needed" not in done.stderr


def test_tools_of_this_machine_pass_the_check(tmp_path):
    # only the missing PDK stops this run
    done = run_ci(tmp_path, {}, str(tmp_path / "nokit"))
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == [
        f"ci: PDK_ROOT={tmp_path / 'nokit'} holds no sky130A model library "
        "(libs.tech/combined/sky130.lib.spice)"]

