import sys
from pathlib import Path

# tools/ is imported as a package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
