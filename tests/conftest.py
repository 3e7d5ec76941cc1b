import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def klayout_python():
    """A Python that imports klayout.db: this one, or $PYTHON_EXE. Without one the tests fail."""
    try:
        import klayout.db  # noqa: F401

        return sys.executable
    except ImportError:
        pass
    candidate = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if Path(candidate).is_file() and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
        return candidate
    pytest.fail(f"no Python with the klayout module: python3 lacks it and PYTHON_EXE={candidate} does not run it")
