import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("ngspice", "yosys", "signoff", "python3")
SHELL = ("bash", "dirname", "date", "mkdir")


@pytest.mark.parametrize("missing", ["ngspice", "yosys"])
def test_ci_stops_when_a_tool_is_not_on_the_path(tmp_path, missing):
    # Run a copy of .ci/run in an empty folder, so that nothing of the worktree is removed if the check lets it on.
    (tmp_path / ".ci").mkdir()
    shutil.copyfile(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in (*SHELL, *TOOLS):
        found = shutil.which(name)
        assert found, f"{name} is not on this machine's PATH"
        if name != missing:
            (tools / name).symlink_to(found)
    done = subprocess.run([str(tools / "bash"), str(tmp_path / ".ci" / "run")], capture_output=True, text=True,
                          env={"HOME": str(tmp_path), "PATH": str(tools), "PDK_ROOT": os.environ.get("PDK_ROOT", "")})
    assert done.returncode == 1 and done.stderr == f"ci: {missing} not found on PATH\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == [".ci", "bin"]
