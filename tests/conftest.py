import os
import shutil
import subprocess
import sys

import pytest


# a folder for a run of the model in Icarus, which needs the tools and the kit's cell models
@pytest.fixture
def icarus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return tmp_path


# a python that can import the klayout module, for the project's own rule checks
@pytest.fixture(scope="session")
def klayout_python():
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"],
                                        capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither python3 nor $PYTHON_EXE has the klayout module")
