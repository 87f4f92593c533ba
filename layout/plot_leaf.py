# ---------------------------------------------------------------------------------------------
# plot_leaf.py: renders a drawn leaf's GDS to a datasheet PNG
# ---------------------------------------------------------------------------------------------
# Usage: python3 layout/plot_leaf.py CELL [TITLE]   (build/layout/CELL.gds -> doc/plots/layout_CELL.png)
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

# Layers drawn, bottom first: (layer, datatype), fill colour, dither pattern
LAYERS = [
    ((64, 18), 0xd8c8f0, 0, "deep n-well"),
    ((64, 20), 0xb0b0ff, 0, "n-well"),
    ((122, 16), 0xffd0d0, 0, "p-well marker"),
    ((65, 20), 0x30b030, 0, "diffusion"),
    ((66, 20), 0xd02020, 0, "poly"),
    ((67, 20), 0x404040, 9, "li1"),
    ((68, 20), 0x3060ff, 5, "met1"),
    ((69, 20), 0xc040c0, 5, "met2"),
    ((70, 20), 0x30a0a0, 9, "met3"),
    ((89, 44), 0xe0a000, 0, "capm"),
    ((71, 20), 0x808000, 3, "met4"),
]



def render(gds, layers, box, width, height, out):
    """KLayout picture of `box` (um) of the GDS's top cell, the given layers only, into out."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, pattern, *_ in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    whole = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box(whole))
    view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox()).write_png(out)
    return whole


def small_png(out, colours):
    """Re-save a PNG with a small palette: the committed file stays small."""
    Image.open(out).convert("RGB").quantize(colours, method=Image.Quantize.FASTOCTREE).save(
        out, optimize=True)


def main():
    cell = sys.argv[1]
    title = sys.argv[2] if len(sys.argv) > 2 else cell
    gds = f"build/layout/{cell}.gds"
    out = f"doc/plots/layout_{cell}.png"

    # KLayout render, sized to the cell's aspect
    layout = db.Layout()
    layout.read(gds)
    cell_box = layout.top_cell().dbbox()
    width = 900
    height = min(1200, max(200, int(width * cell_box.height() / max(cell_box.width(), 1e-3))))
    box = render(gds, LAYERS, lambda whole: whole.enlarged(0.5, 0.5), width, height, out)

    # Frame, title and legend
    picture = plt.imread(out)
    fig, ax = plt.subplots(figsize=(9, 9 * picture.shape[0] / picture.shape[1] + 1.0))
    ax.imshow(picture)
    ax.set_xticks([]), ax.set_yticks([])
    ax.set_title(f"{title}: {box.width():.2f} x {box.height():.2f} um (make layout)", fontsize=10)
    handles = [plt.Rectangle((0, 0), 1, 1, color=f"#{c:06x}") for _, c, _, _ in LAYERS]
    ax.legend(handles, [name for *_, name in LAYERS], ncol=6, fontsize=7, loc="upper center",
              bbox_to_anchor=(0.5, -0.01), frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    small_png(out, 128)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
