import klayout.lay as lay

# GDS LAYER, COLOUR, STIPPLE
LAYERS = [
    ('31/0', 0xc8c8ff, 1),   # NWell
    ('1/0', 0x40a040, 0),    # Activ
    ('5/0', 0xd04040, 0),    # GatPoly
    ('8/0', 0x4060ff, 5),    # Metal1
    ('10/0', 0xe0a000, 9),   # Metal2
    ('30/0', 0xa000c0, 13),  # Metal3
    ('128/0', 0xff8080, 2),  # PolyRes
    ('50/0', 0x00a0a0, 13),  # Metal4
    ('67/0', 0x808000, 9),   # Metal5
    ('36/0', 0xff60ff, 5),   # MIM
    ('126/0', 0x606060, 13), # TopMetal1
    ('134/0', 0xc08040, 13), # TopMetal2
    ('19/0', 0x000000, 0),   # Via1
    ('29/0', 0x000000, 0),   # Via2
]


def styled_view(path):
    """A view of a GDS file with the layers and colours of the project's layout pictures."""
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.clear_layers()
    for source, colour, stipple in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.source = source
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = stipple
        view.insert_layer(view.end_layers(), layer)
    view.set_config('background-color', '#ffffff')
    view.max_hier()
    return view
