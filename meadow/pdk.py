import dataclasses
import os
from pathlib import Path


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    library: str
    corners: tuple
    devices: dict
    # the kit's ngspice start-up lines, which the sign-off simulations use too
    init: tuple
    # skips the model's parameter check; the sweep adds it, the screening keeps the check
    fast_load: tuple

    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.name

    def library_path(self):
        path = self.root() / self.library
        if not path.is_file():
            raise KitError(f"kit {self.name}: model library {path} is missing")
        return path

    def model(self, device):
        if device not in self.devices:
            raise KitError(f"kit {self.name} has no device {device!r} (known: {', '.join(self.devices)})")
        return self.devices[device]

    def instance(self, name, device):
        """ngspice's path to the transistor inside the kit's subcircuit, for @-parameters."""
        model = self.model(device)
        return f"m.x{name}.m{model}"

    def check_corner(self, corner):
        if corner not in self.corners:
            raise KitError(f"kit {self.name} has no process corner {corner!r} (known: {', '.join(self.corners)})")
        return corner


KITS = {
    "sky130A": Kit(
        name="sky130A",
        library="libs.tech/combined/sky130.lib.spice",
        corners=("tt", "ss", "ff", "sf", "fs"),
        devices={"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"},
        init=("set ngbehavior=hsa",),
        fast_load=("set ng_nomodcheck",),
    ),
}


def kit(name=None):
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise KitError(f"kit {name!r} is not on this machine (known: {', '.join(KITS)})")
    return KITS[name]
