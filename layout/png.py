import pya

CELLS = ['preamp_stage1', 'preamp_stage2', 'preamp_stage3', 'preamp_stage4', 'comparator']
WIDTH = 900

# GDS LAYER, COLOUR, STIPPLE
LAYERS = [
    ('31/0', 0xc8c8ff, 1),   # NWell
    ('1/0', 0x40a040, 0),    # Activ
    ('5/0', 0xd04040, 0),    # GatPoly
    ('8/0', 0x4060ff, 5),    # Metal1
    ('10/0', 0xe0a000, 9),   # Metal2
    ('30/0', 0xa000c0, 13),  # Metal3
    ('19/0', 0x000000, 0),   # Via1
    ('29/0', 0x000000, 0),   # Via2
]

for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout('build/extracted/%s.gds' % cell, True)
    view.clear_layers()
    for source, colour, stipple in LAYERS:
        layer = pya.LayerPropertiesNode()
        layer.source = source
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = stipple
        view.insert_layer(view.end_layers(), layer)
    view.set_config('background-color', '#ffffff')
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options('doc/layout/%s.png' % cell, WIDTH, height, 0, 0, 0, pya.DBox(), False)
    print('wrote doc/layout/%s.png' % cell)
