# writes doc/ota_layout.png from build/layout/ota.gds (run after make layout)

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HEIGHT = 900


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = round(HEIGHT * box.width() / box.height())
    view.save_image(target, width, HEIGHT)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
