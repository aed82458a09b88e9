import importlib
from pathlib import Path

from meadow import design as designs

VIEWS = ("symbol", "lef", "veriloga")


def command(arguments):
    names = VIEWS if not arguments.only else tuple(arguments.only.split(","))
    unknown = [name for name in names if name not in VIEWS]
    if unknown:
        raise designs.DesignError(f"no view {', '.join(unknown)} (known: {', '.join(VIEWS)})")
    output = Path(arguments.output)
    if output.exists() and not output.is_dir():
        raise designs.DesignError(f"{output}: is a file, not a directory for the views")
    output.mkdir(parents=True, exist_ok=True)
    design = designs.load(arguments.design)
    for name in names:
        module = importlib.import_module(f"meadow.views.{name}")
        print(f"wrote {module.write(design, output)}")
