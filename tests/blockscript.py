"""The scripts of block/, which are run as files and not imported as a package."""

import importlib.util
from pathlib import Path

BLOCK = Path(__file__).resolve().parent.parent / "block"


def load(name):
    """A fresh module of block/NAME.py."""
    spec = importlib.util.spec_from_file_location(name, BLOCK / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
