# ============================================================================
# conftest.py              shared test fixtures
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in a fresh folder and return that folder."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not installed")

    def run(deck_text, name="deck.sp"):
        deck = tmp_path / name
        deck.write_text(deck_text)
        result = subprocess.run([program, "-b", name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=600)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return tmp_path

    return run
