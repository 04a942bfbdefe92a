import shutil
import subprocess
from pathlib import Path

import pytest

MULTI_FILES = (Path("cells/zipfa_fa_multi_1.spice"), Path("zipfa/pcells/fa_multi.py"))


@pytest.fixture
def patched_multi(tmp_path):
    """A copy of the multi-output cell's schematic and PCell with a fault patch applied."""

    def apply(patch):
        copy = tmp_path / "tree"
        for path in MULTI_FILES:
            (copy / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(path, copy / path)
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(Path(patch).resolve())], check=True)
        return copy

    return apply
