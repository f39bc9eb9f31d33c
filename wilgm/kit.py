import os
from pathlib import Path

KIT = "sky130A"

# GDS layers (layer, datatype)
DEEP_NWELL = (64, 18)
NWELL = (64, 20)


class KitError(RuntimeError):
    pass


def root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found in PDK_ROOT ({pdk_root})")
    return path


def combined(kit=KIT):
    return root(kit) / "libs.tech" / "combined"


def model_library(kit=KIT):
    path = combined(kit) / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library missing: {path}")
    return path
