#------------------------------------------------------------------------------
# layout_picture.py    PNG picture of a GDS cell for the docs
#------------------------------------------------------------------------------
# KLayout's own Python, because Magic's batch plot draws only the outlines
# of subcells. $PYTHON_EXE tools/layout_picture.py GDS PNG [WIDTH HEIGHT]

import sys
import klayout.lay as lay

if len(sys.argv) not in (3, 5):
    sys.exit("usage: layout_picture.py GDS PNG [WIDTH HEIGHT]")
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (700, 900)

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], width, height)
