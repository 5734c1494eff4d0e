"""Writes doc/CELL.png, a small picture of build/layout/CELL.gds: python layout/png.py CELL"""

import os
import sys

import klayout.lay as lay

LIMIT = 100_000
LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    cell = sys.argv[1]
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    target = f"doc/{cell}.png"

    # shrink until the file fits: dense metal compresses badly
    width = 1200
    while True:
        height = max(100, round(width * box.height() / box.width()))
        view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
        view.save_image(target, width, height)
        if os.path.getsize(target) < LIMIT or width <= 400:
            break
        width = round(width * 0.8)
    print(f"{target}: {width} x {height} px, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
