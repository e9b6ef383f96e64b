import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

# Hold numpy's maths library to one thread before any test loads it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
