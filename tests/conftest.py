# ============================================================================
# conftest.py  Project root check for the test imports
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
PACKAGES = ("scripts", "benches")


# The tests import scripts and benches as packages of the project root, which
# python3 -m pytest puts on the path when it is started from the root. A bare
# pytest, or a start from elsewhere, is stopped here with the fix.
def pytest_configure(config):
    for name in PACKAGES:
        spec = importlib.util.find_spec(name)
        found = Path(spec.origin).resolve().parent if spec and spec.origin else None
        if found != ROOT / name:
            where = found or "not found"
            raise pytest.UsageError(f"package '{name}' is not this project's ({where}); "
                                    f"run python3 -m pytest from {ROOT}")
