# ----------------------------------------------------------------------------
# generators.py  loads the generators of the test records
# ----------------------------------------------------------------------------

import importlib.util
from functools import lru_cache


@lru_cache(maxsize=None)
def load_generator(path):
    """The generator script at `path`, imported as a module once."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
