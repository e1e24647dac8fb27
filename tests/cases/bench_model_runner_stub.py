# ----------------------------------------------------------------------------
# bench_model_runner_stub.py    stand-in for the model's runner in tests
# ----------------------------------------------------------------------------
"""Prints the lines of the file named by STUB_LINES and exits with STUB_EXIT."""

import os
import pathlib
import sys

print(pathlib.Path(os.environ["STUB_LINES"]).read_text(), end="")
sys.exit(int(os.environ.get("STUB_EXIT", "0")))
