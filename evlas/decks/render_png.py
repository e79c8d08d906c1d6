# KLayout batch script (klayout -zz -r render_png.py -rd jobs=... -rd lyp=...): renders each
# GDS to a PNG with the kit's layer colours.  jobs: "gds,png,width,height;..."
import pya

for item in jobs.split(";"):  # noqa: F821 (set by -rd)
    gds, png, w, h = item.split(",")
    lv = pya.LayoutView()
    lv.load_layout(gds, False)
    lv.load_layer_props(lyp)  # noqa: F821 (set by -rd)
    lv.max_hier()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.zoom_fit()
    lv.save_image(png, int(w), int(h))
    print("EVLAS_PNG " + png)
