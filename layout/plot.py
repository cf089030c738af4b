"""csf layout plot."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, frame colour, dither pattern
SHOWN = [
    ((1, 0), 0x40c040, 0x208020, 0),      # Activ
    ((5, 0), 0xd04040, 0xa02020, 0),      # GatPoly
    ((8, 0), 0x4060ff, 0x2040c0, 2),      # Metal1
    ((10, 0), 0xe0a020, 0xb07010, 2),     # Metal2
    ((30, 0), 0x20b0b0, 0x108080, 2),     # Metal3
    ((50, 0), 0xc040c0, 0x902090, 2),     # Metal4
    ((67, 0), 0x909090, 0x505050, 5),     # Metal5
    ((36, 0), 0xff8040, 0xc05020, 3),     # MIM
    ((126, 0), 0x806040, 0x604020, 9),    # TopMetal1
]


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 900, 1300)
    print(f"plot.py: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
