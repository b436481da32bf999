import sys
from pathlib import Path

# the benches and tools are scripts, so the tests import them from their folders
ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tools", ROOT / "benches", ROOT / "benches" / "aids"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
