# ==============================================================================
# conftest.py  known-answer raw files of tests/cases, written before the tests
# ==============================================================================
"""Write the raw files of tests/cases at the start of every test session.

The raw files are generated, not committed. tests/cases/make_cases.py,
test_trip_cases.py and opp_cases.py write them in that order, because the
later two read files that the earlier ones wrote. A generator that fails
stops the session.
"""

import pathlib
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GENERATORS = ["make_cases.py", "test_trip_cases.py", "opp_cases.py"]


def pytest_sessionstart(session):
    for name in GENERATORS:
        subprocess.run([sys.executable, str(CASES / name)], cwd=CASES.parent.parent, check=True)
