# Test setup

import sys
from pathlib import Path

# Import the model package from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
