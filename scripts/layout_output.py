"""Output of the drawn cells: the GDS, and a picture for the README and the datasheet."""

import os

import klayout.db as db  # noqa: F401  (the layout objects handed in come from it)


def write_cell(layout, top, output, note=""):
    """Write the GDS, making its folder, and print the cell's extent."""
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    extent = top.dbbox()
    print(f"wrote {output}: {extent.width():.1f} x {extent.height():.1f} um{note}")


def save_picture(gds, image, width, height):
    """Render the GDS with the kit's layer colours, every level shown, to a PNG."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, width, height)
    print(f"wrote {image}")
