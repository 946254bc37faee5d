"""Layout plots of the drawn cells for the datasheet"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 900


def plot(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    if cell == "anotau":
        # show the leaves as named frames, so the macro's own wiring and pins read clearly
        view.set_config("cell-box-text-font", "4")
        view.max_hier_levels = 1
    else:
        view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell, a tall cell no higher than WIDTH
    box = view.active_cellview().cell.dbbox()
    width, height = WIDTH, max(200, int(WIDTH * box.height() / box.width()))
    if height > WIDTH:
        width, height = int(WIDTH * box.width() / box.height()), WIDTH
    path = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(path), width, height)
    print(f"plot_layout: wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["bias", "infol", "apcore", "trim", "outbuf", "railf", "eqamp", "anotau"]:
        plot(name)
