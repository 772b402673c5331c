# ----------------------------------------------------------------------------
# picture.py
# PNG pictures of drawn cells
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.lay as lay

from .. import kit
from . import LayoutError
from .lef import read_cell

WIDTH  = 1200
HEIGHT = 480


def layer_properties():
    path = kit.klayout_path() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise LayoutError(f"the kit's layer properties are missing at {path}")
    return path


def picture(gds: Path, cell: str, png: Path, width=WIDTH, height=HEIGHT) -> None:
    # read first, so that a missing or garbled GDS stops with the writer's message
    read_cell(gds, cell)

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise LayoutError(f"klayout wrote no picture {png} of {gds}")
