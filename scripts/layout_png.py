#!/usr/bin/env python3
"""Draws a GDS top cell to a PNG with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds')
    parser.add_argument('--out', required=True)
    parser.add_argument('--width', type=int, default=900)
    args = parser.parse_args()

    layers = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.tech/klayout/tech/sky130A.lyp'
    if not layers.is_file():
        sys.exit(f'layout_png: no layer properties at {layers}')
    if not Path(args.gds).is_file():
        sys.exit(f'layout_png: no GDS at {args.gds}')

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f'layout_png: {args.gds} has an empty top cell')
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)


if __name__ == '__main__':
    main()
