# ----------------------------------------------------------------------------
# conftest.py    shared loader of the testbench post scripts
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def post(name):
    """A post script of benches/ as a module."""
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
