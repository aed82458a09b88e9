import dataclasses
import os
import re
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
    # MIM capacitance per area and the drawn-to-electrical width change, by passives corner
    mim_parameters: str
    passives: dict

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

    def mim(self, passives="nominal"):
        """Area capacitance (F/um2) and width change (um) of the MIM capacitor at a passives corner."""
        if passives not in self.passives:
            raise KitError(f"kit {self.name} has no passives corner {passives!r} (known: {', '.join(self.passives)})")
        path = self.root() / self.mim_parameters.format(self.passives[passives])
        try:
            text = path.read_text()
        except OSError:
            raise KitError(f"kit {self.name}: MIM parameters {path} are missing") from None
        values = {}
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            # the corner files give nominal + corner_factor * step, and the library sets corner_factor = 1
            found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                              rf"([-+0-9.eE]+)\s*\}}", text, re.MULTILINE)
            if not found:
                raise KitError(f"kit {self.name}: {path} has no readable {name}")
            values[name] = float(found.group(1)) + float(found.group(2))
        return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6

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
        mim_parameters="libs.tech/combined/continuous/parameters_cap_{}.spice",
        passives={"nominal": "nom", "high": "high", "low": "low"},
    ),
}


def kit(name=None):
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise KitError(f"kit {name!r} is not on this machine (known: {', '.join(KITS)})")
    return KITS[name]
