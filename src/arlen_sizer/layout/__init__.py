# ----------------------------------------------------------------------------
# layout
# Layout drawing and LEF abstracts of the drawn cells
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

from .. import kit


class LayoutError(RuntimeError):
    pass


from .lef import write_lef  # noqa: E402  (lef.py raises LayoutError)

# The mirror keeps its compact drawing with one gate spine; every other
# block is drawn by the general row drawer.
SCRIPTS = {"array": Path(__file__).with_name("draw_array.py"), "rows": Path(__file__).with_name("draw_rows.py")}
LIMIT = 300
TAIL = 15


def tail(text, count=TAIL):
    return "\n".join(text.rstrip().splitlines()[-count:])


def require_klayout():
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH; the layout is drawn by klayout -zz")


def draw(plan_path: Path, gds: Path, workdir: Path) -> None:
    plan_path, gds, workdir = Path(plan_path), Path(gds), Path(workdir)
    require_klayout()
    try:
        plan = json.loads(plan_path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"floorplan {plan_path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"floorplan {plan_path} can't be read: {error}") from None
    except json.JSONDecodeError as error:
        raise LayoutError(f"floorplan {plan_path} is not JSON: {error}") from None

    if not isinstance(plan, dict):
        raise LayoutError(f"floorplan {plan_path} is not a JSON object")
    script = SCRIPTS["array"] if "well" in plan else SCRIPTS["rows"]

    # stale output would hide a failed run
    workdir.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)

    # own KLAYOUT_HOME, so that no user macro or setting takes part
    home = (workdir / "klayout_home").resolve()
    home.mkdir(exist_ok=True)
    # Own TMPDIR too: the kit's PCell library writes and deletes fixed names such as
    # via_stack_code_pre.py in the temporary folder, so two draws at once break each other.
    # Both are absolute, since klayout starts in workdir and Python takes /tmp for a TMPDIR it can't find.
    temporary = (workdir / "tmp").resolve()
    temporary.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), KLAYOUT_HOME=str(home), TMPDIR=str(temporary))
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"plan={plan_path.resolve()}", "-rd", f"gds={gds.resolve()}"]
    log = workdir / "draw.log"
    try:
        result = subprocess.run(command, cwd=workdir, env=env, capture_output=True, text=True, timeout=LIMIT)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"klayout ran past {LIMIT} s drawing {plan_path}; see {log}") from None
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise LayoutError(f"klayout exited with {result.returncode} drawing {plan_path}; {log} ends:\n{tail(text)}")
    if not gds.is_file():
        raise LayoutError(f"klayout wrote no {gds} from {plan_path}; {log} ends:\n{tail(text)}")
