import os
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="session")
def kit():
    from kuwirecalc.kit import kit as find_kit

    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests read the kit")
    return find_kit()
