# =============================================================================
# plot.py              picture of a drawn layout for the documents
# =============================================================================
"""Generates a PNG picture of a GDS layout.

    $PYTHON_EXE layout/plot.py build/layout/window_osc_core.gds doc/window_osc_core.png
"""

import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 900

# layer, colour, hatch pattern
STYLES = [
    ((64, 18), 0x8a6d3b, 5),
    ((64, 20), 0xb8a060, 5),
    ((65, 20), 0x2e8b57, 0),
    ((65, 44), 0x2e8b57, 1),
    ((66, 20), 0xd03030, 0),
    ((67, 20), 0x9a6fd0, 1),
    ((68, 20), 0x3070d0, 1),
    ((69, 20), 0xd070c0, 1),
    ((70, 20), 0x40b0b0, 1),
    ((89, 44), 0xe0a030, 2),
    ((71, 20), 0x70a030, 1),
    ((72, 20), 0xb0b0b0, 2),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLES:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
