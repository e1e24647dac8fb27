# ----------------------------------------------------------------------------
# conftest.py    test import path and the tools that tests need
# ----------------------------------------------------------------------------

import shutil

import pytest


# A test whose tool is missing fails, so that a missing tool is never a pass.
@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")


@pytest.fixture
def verilator():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is missing")
