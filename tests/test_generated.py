"""Committed generated files equal what their generators write now."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tree_netlist_matches_its_generator():
    tree = load(ROOT / "tools" / "make_tree.py")
    committed = (ROOT / "cells" / "steer_tree.spice").read_text()
    assert committed == "\n".join(tree.lines()) + "\n"
