"""plot.py: a small PNG of the drawn biquad 2 (docs/plots/biquad_layout.png) from the GDS that
`make layout` writes (build/layout/biquad2.gds), drawn by KLayout in batch.
Usage: $PYTHON_EXE layout/plot.py build/layout/biquad2.gds docs/plots/biquad_layout.png"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype: fill colour, shown from the bottom up
LAYERS = [
    ((64, 20), 0x9db4c0, 'nwell'), ((65, 20), 0x3fa34d, 'diff'), ((66, 20), 0xd1495b, 'poly'),
    ((67, 20), 0xb388eb, 'li'), ((68, 20), 0x2a6fdb, 'met1'), ((69, 20), 0xe09f3e, 'met2'),
    ((70, 20), 0x5aa9e6, 'met3'), ((89, 44), 0x8c8c8c, 'capm'), ((71, 20), 0x7a4419, 'met4'),
    ((72, 20), 0x9e2a2b, 'met5'),
]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    cv = view.load_layout(gds, True)
    view.max_hier()
    for (layer, dt), color, name in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = '%d/%d@%d' % (layer, dt, cv + 1)
        p.fill_color = color
        p.frame_color = color
        p.dither_pattern = 5 if name in ('met4', 'met5', 'capm') else 1
        p.name = name
        view.insert_layer(view.end_layers(), p)
    box = view.cellview(cv).layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
