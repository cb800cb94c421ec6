import ast
from pathlib import Path

MODEL = Path(__file__).resolve().parents[1] / "model"


def test_model_imports_nothing_from_the_benches():
    for path in sorted(MODEL.glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            else:
                continue
            assert not any(name.split(".")[0] == "benches" for name in names), path.name
