import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tb_module(name):
    # a name of its own, so that no other module called run or plant can stand in for it
    spec = importlib.util.spec_from_file_location(f"logic_tb_{name}", ROOT / "tb" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
