import ast
import sys
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "loopmodel"
ALLOWED = {"numpy", "scipy"}


def imported_names(tree):
    """Top-level package of every absolute import; relative imports stay inside the model."""
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                yield node.lineno, alias.name.split(".")[0]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            yield node.lineno, (node.module or "").split(".")[0]


def foreign_imports(path):
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    return [(line, name) for line, name in imported_names(tree)
            if name not in ALLOWED and name not in sys.stdlib_module_names]


def test_model_imports_only_numpy_scipy_and_the_standard_library():
    files = sorted(MODEL.glob("*.py"))
    assert len(files) >= 6
    found = {path.name: foreign_imports(path) for path in files}
    assert {name: hits for name, hits in found.items() if hits} == {}


@pytest.mark.parametrize("line", ["from nilpace.waveform import MeasurementError",
                                  "import nilpace", "import cocotb",
                                  "def late():\n    from nilpace import simulate",
                                  "import matplotlib.pyplot as plt"])
def test_a_bench_or_foreign_import_is_caught(tmp_path, line):
    path = tmp_path / "module.py"
    path.write_text("import math\nimport numpy as np\nfrom scipy.optimize import brentq\n" + line + "\n")
    assert foreign_imports(path)


def test_relative_and_allowed_imports_pass(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("import json\nfrom dataclasses import dataclass\nimport scipy.signal\nfrom .plant import Plant\n")
    assert foreign_imports(path) == []


def test_unparsable_model_file_fails(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        foreign_imports(path)
