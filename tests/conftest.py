import sys
from pathlib import Path

# tools/ is imported as a package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest  # noqa: E402


@pytest.fixture(autouse=True)
def fresh_retry_memory():
    from tools import spice

    spice.NEEDED.clear()
    yield
    spice.NEEDED.clear()
