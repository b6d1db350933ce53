#!/usr/bin/env python3
"""Layout picture of the core"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get('PDK_ROOT', '/opt/pdk')
LAYER_PROPERTIES = Path(PDK_ROOT) / 'sky130A/libs.tech/klayout/tech/sky130A.lyp'

# drawing layers shown, GDS layer/datatype
SHOWN = {'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20), 'li1': (67, 20),
         'met1': (68, 20), 'met2': (69, 20), 'met3': (70, 20), 'met4': (71, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds', type=Path)
    parser.add_argument('png', type=Path)
    parser.add_argument('--width', type=int, default=900)
    arguments = parser.parse_args()

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(str(arguments.gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))

    # Hide every layer but the drawing layers above
    shown = set(SHOWN.values())
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()
    view.max_hier()
    view.zoom_fit()

    # Render at the cell's aspect ratio
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(str(arguments.png), arguments.width, height)
    print(f'wrote {arguments.png}: {box.width():.0f} x {box.height():.0f} um', flush=True)
    return 0


if __name__ == '__main__':
    sys.exit(main())
