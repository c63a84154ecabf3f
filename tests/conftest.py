import os
import shutil

import pytest


# a folder for a run of the model in Icarus, which needs the tools and the kit's cell models
@pytest.fixture
def icarus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return tmp_path
