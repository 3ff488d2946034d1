"""python -m egret_taps.layout GDS TOPCELL PNG: write a PNG of a cell."""
import sys

from egret_taps.layout import render_png

if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    print(render_png(sys.argv[1], sys.argv[2], sys.argv[3]))
