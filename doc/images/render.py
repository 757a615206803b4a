"""Primitive pictures for the user guide"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")
CELLS = ["guard_ring_s", "hbt_array_eb_x4", "hbt_array_bb_x4", "hbt_pair_cc_x4", "hbt_pair_cc_r8",
         "hbt_pair_cn_x1", "res_array_x8", "cap_bank_x8", "cap_pair_100f", "mos_mirror_n4", "mos_mirror_n8s", "mos_mirror_p4"]
WIDTH = 900
HEIGHT = 420


def render(cell, target):
    """Draw one built cell into a PNG, every level of the hierarchy shown."""
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    if not os.path.exists(gds):
        raise SystemExit(f"render: {gds} is missing; run make layouts first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    print(f"render: wrote {target}")


def main(argv):
    folder = os.path.dirname(os.path.abspath(__file__))
    for cell in argv or CELLS:
        render(cell, os.path.join(folder, cell + ".png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
