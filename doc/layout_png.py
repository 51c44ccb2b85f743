# Pictures of the drawn cores for the docs, from the GDS that `make gds` writes.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/layout_png.py
import os
import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {"pSD", "nSD", "Substrate", "HeatTrans", "HeatRes", "TEXT", "EXTBlock", "SalBlock", "nBuLay", "PolyRes"}

for cell in ("driver_core", "power_core"):
    gds = f"build/gds/{cell}.gds"
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing; run make gds first")

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # keep the layers that carry the design: diffusion, poly, metals, vias, MIM
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if any(props.name.startswith(hidden) for hidden in HIDDEN) or props.source_datatype not in (0, 25):
            props.visible = False
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    view.save_image(f"doc/img/{cell}_layout.png", 1400, 500)
    print(f"doc/img/{cell}_layout.png")
