# ==============================================================================
# casefiles.py    Test inputs that the project writes
# ==============================================================================

import os

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# wrdata tables that every reader must refuse
BAD_RECORDS = tuple(os.path.join(CASES, name) for name in ("garbled.dat", "short_header.dat", "no_time.dat"))


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()
