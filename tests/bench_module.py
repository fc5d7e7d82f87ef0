"""Loads a command bench from benches/, or another script, as a module, for the tests of its functions."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_bench(name):
    return load_script(ROOT / "benches" / f"{name}.py", f"{name}_bench")
