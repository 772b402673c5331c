# ----------------------------------------------------------------------------
# kit.py
# Process kit paths, corner sections and run folders
# ----------------------------------------------------------------------------

import contextlib
import hashlib
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPACITOR_CORNERS = ("typ", "bcs", "wcs")


class KitError(RuntimeError):
    pass


def check_kit(name=KIT):
    """The kit of a run, refused unless it is the one kit, and refused when PDK names another."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; the only kit is {KIT!r}")
    named = os.environ.get("PDK", "")
    if named and named != KIT:
        raise KitError(f"PDK={named} in the environment names another kit than {KIT}, which this run uses; "
                       f"set PDK={KIT} or unset it")
    return name


def check_layout_kit():
    """The kit's KLayout folder with its technology and PCell library, before any cell is drawn."""
    folder = klayout_path()
    for part in ("tech", "python"):
        if not (folder / part).is_dir():
            raise KitError(f"the kit's KLayout folder {folder} has no {part}/, so no cell can be drawn")
    return folder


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


# ---------------------------------------------------------------- run folders of a pool
class RunFolders:
    """One run folder a worker of a pool, taken by a claim file, so that no worker ever waits for one."""

    def __init__(self, base, count):
        self.base, self.count = Path(base), count

    def claim_path(self, number):
        return self.base / f"worker{number}.claim"

    def clear(self):
        """Drop the claims of an earlier pool, which a crash may have left behind."""
        for number in range(1, self.count + 1):
            self.claim_path(number).unlink(missing_ok=True)

    def claim(self):
        self.base.mkdir(parents=True, exist_ok=True)
        for number in range(1, self.count + 1):
            try:
                descriptor = os.open(self.claim_path(number), os.O_CREAT | os.O_EXCL | os.O_WRONLY)
            except FileExistsError:
                continue
            os.write(descriptor, f"{os.getpid()}\n".encode())
            os.close(descriptor)
            return prepare_run_folder(self.base / f"worker{number}")
        raise KitError(f"all {self.count} run folders under {self.base} are claimed by other workers, "
                       f"so this worker has none to run in")


@contextlib.contextmanager
def worker_pool(folders, context):
    """A process pool of one worker a run folder, cancelled on a failure, its claims cleared before and after."""
    folders.clear()
    pool = ProcessPoolExecutor(max_workers=folders.count, mp_context=context, initializer=share_run_folders,
                               initargs=(folders,))
    try:
        yield pool
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    else:
        pool.shutdown()
    finally:
        folders.clear()


WORKER = {"folders": None, "folder": None}


def share_run_folders(folders):
    """Pool initializer: the run folders that this worker may claim one from."""
    WORKER["folders"], WORKER["folder"] = folders, None


def worker_run_folder():
    """This worker's run folder, claimed at its first run."""
    if WORKER["folder"] is None:
        if WORKER["folders"] is None:
            raise KitError("this process has no run folders to claim one from")
        WORKER["folder"] = WORKER["folders"].claim()
    return WORKER["folder"]


# ---------------------------------------------------------------- model parameters
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+\-*]+)\s*$", re.IGNORECASE)


def model_file(name):
    path = kit_path("libs.tech", "ngspice", "models", name)
    if not path.is_file():
        raise KitError(f"the kit's model file {name} is missing at {path}")
    return path


def parameters(text, where):
    """Numeric .param lines; a product such as 0.9*1.5E-15 is multiplied out."""
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if not match:
            continue
        try:
            value = 1.0
            for factor in match.group(2).split("*"):
                value *= float(factor)
        except ValueError:
            raise KitError(f"{where}: .param {match.group(1)} = {match.group(2)} is not a number") from None
        found[match.group(1).lower()] = value
    return found


def mismatch(device):
    """One-sigma threshold shift in V um and relative mobility factor in um of one device."""
    path = model_file("sg13g2_moslv_mismatch.lib")
    found = parameters(path.read_text(), path.name)
    stem = device.replace("sg13_lv_", "sg13g2_lv_")
    try:
        return found[f"{stem}_delvto_mm"], found[f"{stem}_factuo_mm"]
    except KeyError as error:
        raise KitError(f"{path.name} gives no mismatch parameter {error}") from None


def cmim(cap):
    """Area capacitance in F/um2 and edge capacitance in F/um of cap_cmim at a cornerCAP section."""
    section = cap_section(cap)
    text = corner_library("cornerCAP.lib").read_text()
    block = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL {section}\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise KitError(f"cornerCAP.lib holds no section {section}")
    area = parameters(block.group(1), f"cornerCAP.lib {section}").get("cap_carea")
    core = re.search(r"^\.model cmim_core C \(.*?CJSW=([0-9.eE+\-]+)", model_file("capacitors_mod.lib").read_text(),
                     re.MULTILINE)
    if area is None or not core:
        raise KitError(f"the kit gives no area or edge capacitance of cap_cmim at {section}")
    return area, float(core.group(1))
