import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_module():
    """Run a measure module as signoff does, from the repository root."""
    def run(module, *arguments, environment=None):
        return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                              env={**os.environ, **(environment or {})},
                              capture_output=True, text=True, check=False)
    return run
