import os
from pathlib import Path

import pytest

from kuwirecalc.ngspice import one_thread

CASES = Path(__file__).parent / "cases"

# BLAS on one thread, as in every process of the product, because the ngspice tests and the rest run
# side by side in make test, and OpenBLAS's threads spun for many CPU minutes on the 200-node tree of
# tests/test_mna.py when the machine's other cores were busy.
one_thread()

# pytest.approx's default absolute tolerance of 1e-12 would swallow any figure in seconds or farads,
# so a comparison here takes none unless it names one.
_approx = pytest.approx


def _approx_without_floor(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        rel, abs = (1e-6 if rel is None else rel), 0
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _approx_without_floor

FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="session")
def kit():
    from kuwirecalc.kit import kit as find_kit

    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests read the kit")
    return find_kit()
