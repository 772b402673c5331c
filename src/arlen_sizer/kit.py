# ----------------------------------------------------------------------------
# kit.py
# Process kit paths, corner sections and run folders
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPACITOR_CORNERS = ("typ", "bcs", "wcs")


class KitError(RuntimeError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; the only kit is {KIT!r}")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return Path(root)


def kit_path(*parts):
    return pdk_root() / KIT / Path(*parts)


def spiceinit():
    path = kit_path("libs.tech", "ngspice", ".spiceinit")
    if not path.is_file():
        raise KitError(f"the kit's .spiceinit is missing at {path}")
    return path


def klayout_path():
    return kit_path("libs.tech", "klayout")


def corner_library(name="cornerMOSlv.lib"):
    path = kit_path("libs.tech", "ngspice", "models", name)
    if not path.is_file():
        raise KitError(f"the kit's corner library {name} is missing at {path}")
    return path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def identity():
    """The kit's release heading and the digests of the files that set device behaviour."""
    changelog = kit_path("CHANGELOG.md")
    if not changelog.is_file():
        raise KitError(f"the kit's CHANGELOG.md is missing at {changelog}")
    heading = re.search(r"^## \[(.+?)\](.*)$", changelog.read_text(), re.MULTILINE)
    if not heading:
        raise KitError(f"{changelog} holds no release heading")
    model = kit_path("libs.tech", "ngspice", "osdi", "psp103.osdi")
    if not model.is_file():
        raise KitError(f"the kit's PSP model is missing at {model}")
    return {
        "kit": KIT,
        "release": (heading.group(1) + heading.group(2)).strip(),
        "cornerMOSlv.lib": digest(corner_library()),
        "psp103.osdi": digest(model),
    }


def mos_section(process, mismatch=False):
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    return f"mos_{process}_mismatch" if mismatch else f"mos_{process}"


def cap_section(corner):
    if corner not in CAPACITOR_CORNERS:
        raise KitError(f"capacitor corner {corner!r} is not one of {', '.join(CAPACITOR_CORNERS)}")
    return f"cap_{corner}"


def simulation_env():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root())
    # ngspice 45 starts a second thread under OMP_NUM_THREADS=1 alone
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_THREAD_LIMIT"] = "1"
    return env


def prepare_run_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    return folder
