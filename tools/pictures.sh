#!/bin/sh
# writes doc/plots/babad_ota_schematic.png, doc/plots/babad_fb_schematic.png, doc/plots/layout.png and, after make flow,
# doc/plots/ctrl_layout.png; needs rsvg-convert and ImageMagick
# (Debian's librsvg2-bin and imagemagick) and the drawn core from make layout
set -e
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2
work=build/pictures
mkdir -p "$work" "${HOME:-/tmp}/.xschem"

# schematics, light colours, zoomed out once so the notes below them fit
# with --script xschem 3.4.7 leaves the rcfile's library path out, so the project's folders are added here too
for cell in babad_ota babad_fb; do
  printf 'xschem zoom_full\nxschem zoom_out\nxschem print svg %s\nexit\n' "$work/$cell.svg" >"$work/print.tcl"
  xschem -n -q -x --rcfile xschem/xschemrc \
    --tcl "set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$PWD/xschem:$PWD/build/xschem" \
    --script "$work/print.tcl" xschem/$cell.sch </dev/null >"$work/xschem.log" 2>&1
  if grep -q 'MISSING SYMBOL' "$work/$cell.svg"; then
    echo "pictures: a symbol of $cell is missing from its drawing" >&2
    exit 1
  fi

  # xschem 3.4.7 cannot evaluate the kit symbols' value expressions, which then run across the drawing
  grep -v '>R=expr_eng(\|>C={' "$work/$cell.svg" >"$work/${cell}_clean.svg"
  rsvg-convert -w 4000 -b white "$work/${cell}_clean.svg" -o "$work/$cell.png"
  magick "$work/$cell.png" -trim +repage -bordercolor white -border 20 -colors 16 doc/plots/${cell}_schematic.png
done

# layouts: the OTA core with its drawing layers only, and the controller after the stock flow where make flow has
# run it, with every layer
controller=build/flow/orfs/results/ihp-sg13g2/babad_ctrl/base/6_final.gds
set -- build/layout/babad_ota.gds doc/plots/layout.png
if [ -s "$controller" ]; then
  set -- "$@" "$controller" doc/plots/ctrl_layout.png
else
  echo "pictures: no routed controller in $controller, run make flow first; doc/plots/ctrl_layout.png is left as it is" >&2
fi
python3 - "$@" <<'PYTHON'
import os
import sys

import klayout.lay as lay

DRAWING = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}
HATCHED = {(67, 0), (126, 0), (36, 0), (31, 0)}


def render(gds, png, size, shown=None):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    if shown is not None:
        layers = view.begin_layers()
        while not layers.at_end():
            properties = layers.current()
            source = (properties.source_layer, properties.source_datatype)
            properties.visible = source in shown
            if source in HATCHED:
                properties.dither_pattern = 5
            layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, *size)


render(sys.argv[1], sys.argv[2], (1100, 660), DRAWING)
if len(sys.argv) > 3:
    render(sys.argv[3], sys.argv[4], (700, 700))
PYTHON
