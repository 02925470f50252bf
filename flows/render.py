"""Render one cell of a GDS to PNG with the kit's layer colours (KLayout).
Usage: klayout -zz -r flows/render.py -rd gds=F -rd cell=C -rd out=P.png"""
import os

import klayout.db as kdb
import klayout.lay as klay

lv = klay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout(gds, 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
lv.load_layer_props(lyp)
ly = lv.cellview(0).layout()
top = ly.cell(cell)
lv.select_cell(top.cell_index(), 0)
lv.max_hier()
lv.zoom_box(top.bbox().enlarged(200, 200).to_dtype(ly.dbu))
lv.save_image(out, 1400, 900)
