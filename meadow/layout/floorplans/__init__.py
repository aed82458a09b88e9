import importlib
import pkgutil

from meadow.layout.common import LayoutError

NAMES = sorted(module.name for module in pkgutil.iter_modules(__path__))


def find(name):
    if name not in NAMES:
        raise LayoutError(f"no floorplan named {name!r} (known: {', '.join(NAMES)})")
    return importlib.import_module(f"{__name__}.{name}")
