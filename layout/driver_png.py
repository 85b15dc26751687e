#!/usr/bin/env python3
"""Driver layout picture"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, with the kit's GDS numbers
LAYERS = [
    ('nwell', 64, 20, '#c8b4e6'),
    ('diff', 65, 20, '#4caf50'),
    ('tap', 65, 44, '#2e7d32'),
    ('poly', 66, 20, '#e53935'),
    ('li1', 67, 20, '#8d6e63'),
    ('met1', 68, 20, '#1e88e5'),
    ('met2', 69, 20, '#f06292'),
    ('met3', 70, 20, '#26c6da'),
    ('capm', 89, 44, '#fdd835'),
    ('met4', 71, 20, '#7e57c2'),
]
WIDTH = 1000
HEIGHT = 820


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: driver_png.py LAYOUT.gds OUT.png')
    gds_path, png_path = sys.argv[1:]
    if not os.path.isfile(gds_path):
        sys.exit(f'error: {gds_path} is missing; run make layout')

    print(f'reading {gds_path}')
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    cell_view = view.load_layout(gds_path)
    view.max_hier()

    # Replace the default layer list with the chosen layers
    view.clear_layers()
    layout = view.cellview(cell_view).layout()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f'{layer}/{datatype}@1'
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if name in ('nwell', 'capm', 'met4') else 0
        view.insert_layer(view.end_layers(), props)
    if layout.top_cell().name != 'driver':
        sys.exit(f'error: top cell is {layout.top_cell().name}, not driver')

    view.zoom_fit()
    print(f'writing {png_path}')
    view.save_image(png_path, WIDTH, HEIGHT)
    size = os.path.getsize(png_path)
    print(f'{png_path}: {size // 1024} kB')
    if size > 150 * 1024:
        sys.exit(f'error: {png_path} is over 150 kB')


if __name__ == '__main__':
    main()
