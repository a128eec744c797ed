import klayout.db as db
import klayout.lay as lay

# klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/snapshot.py
gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("snapshot: pass -rd gds=IN.gds -rd png=OUT.png")

COLOURS = {
    (31, 0): 0xc8c8c8,     # NWell
    (1, 0): 0x00b000,      # Activ
    (14, 0): 0xd8a000,     # pSD
    (5, 0): 0xd00000,      # GatPoly
    (6, 0): 0x000000,      # Cont
    (8, 0): 0x0050ff,      # Metal1
    (19, 0): 0x400080,     # Via1
    (10, 0): 0xa000c0,     # Metal2
    (29, 0): 0x404040,     # Via2
    (30, 0): 0x00a0a0,     # Metal3
    (30, 2): 0x00a0a0,     # Metal3 pins and labels
    (49, 0): 0x404040,     # Via3
    (50, 0): 0xe07000,     # Metal4
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
for layer_index in layout.layer_indexes():
    info = layout.get_info(layer_index)
    colour = COLOURS.get((info.layer, info.datatype))
    if colour is None:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@{index + 1}"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 1 if info.layer in (6, 19, 29, 49) else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

# image height follows the cell's aspect
box = layout.top_cell().dbbox()
width = 800
height = int(round(width * box.height() / box.width())) + 20
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
