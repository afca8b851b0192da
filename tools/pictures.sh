#!/bin/sh
# writes doc/plots/babad_ota_schematic.png and doc/plots/layout.png; needs rsvg-convert and ImageMagick
# (Debian's librsvg2-bin and imagemagick) and the drawn core from make layout
set -e
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2
work=build/pictures
mkdir -p "$work" "${HOME:-/tmp}/.xschem"

# schematic, light colours, zoomed out once so the notes below it fit
printf 'xschem zoom_full\nxschem zoom_out\nxschem print svg %s\nexit\n' "$work/babad_ota.svg" >"$work/print.tcl"
xschem -n -q -x --rcfile xschem/xschemrc --tcl "set dark_colorscheme 0" --script "$work/print.tcl" \
  xschem/babad_ota.sch </dev/null >"$work/xschem.log" 2>&1

# xschem 3.4.7 cannot evaluate the kit symbols' value expressions, which then run across the drawing
grep -v '>R=expr_eng(\|>C={' "$work/babad_ota.svg" >"$work/babad_ota_clean.svg"
rsvg-convert -w 4000 -b white "$work/babad_ota_clean.svg" -o "$work/babad_ota.png"
magick "$work/babad_ota.png" -trim +repage -bordercolor white -border 20 -colors 16 doc/plots/babad_ota_schematic.png

# layout, drawing layers only
python3 - build/layout/babad_ota.gds doc/plots/layout.png <<'PYTHON'
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}
hatched = {(67, 0), (126, 0), (36, 0), (31, 0)}
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    source = (properties.source_layer, properties.source_datatype)
    properties.visible = source in shown
    if source in hatched:
        properties.dither_pattern = 5
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1100, 660)
PYTHON
