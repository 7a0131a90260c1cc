# Picture of a drawn cell

import pya

# Show every layer of the whole hierarchy, without texts, on white
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layout = view.active_cellview().layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.zoom_fit()
view.save_image(png, 1200, 520)
print(f"wrote {png}")
