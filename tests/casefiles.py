# ==============================================================================
# casefiles.py    Test inputs that the project writes
# ==============================================================================

import os

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()
