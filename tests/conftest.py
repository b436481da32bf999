import sys
from pathlib import Path

# the benches and tools are scripts, so the tests import them from their folders
ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tools", ROOT / "benches", ROOT / "benches" / "aids"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import pytest  # noqa: E402

import spicerun  # noqa: E402


@pytest.fixture(autouse=True)
def configuration(request):
    """The benches of the deskew DLL point spicerun at its configuration when they are imported,
    so every test starts from the configuration its module names (the PLL's unless it says)."""
    spicerun.use(getattr(request.module, "CONFIGURATION", "julep"))
    yield
    spicerun.use("julep")
