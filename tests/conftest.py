import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for sub in ("tools", os.path.join("tests", "cases")):
    p = os.path.join(ROOT, sub)
    if p not in sys.path:
        sys.path.insert(0, p)


@pytest.fixture(scope="session")
def ngspice():
    # a test that needs ngspice fails, never skips, when it is missing
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the ngspice-backed known-answer tests can't run"
    return exe
