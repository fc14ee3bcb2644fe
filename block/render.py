# Picture of the routed column slice

# Run by `make block-picture`:
#   klayout -zz -r block/render.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 480

# Load the block with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, 0)  # noqa: F821 (given by -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()

# Save at the block's aspect ratio
box = view.cellview(index).layout().top_cell().dbbox()
height = int(WIDTH_PX * box.height() / box.width())
view.save_image(png, WIDTH_PX, height)  # noqa: F821
print(f"render: {png} ({WIDTH_PX} x {height} px)")  # noqa: F821
