import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# the picture keeps the cell's proportions
box = view.cellview(0).cell.dbbox()
height = 560
width = max(280, round(height * box.width() / box.height()))
view.save_image(png, width, height)
