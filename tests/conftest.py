import sys
from pathlib import Path

# model/ is a folder of scripts, not a package, as the benches use it
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
