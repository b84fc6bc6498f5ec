import argparse
import os
import subprocess
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
WIDTH = 800

SCRIPT = """import pya
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
width = int(width)
box = view.box()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
"""


def main():
    parser = argparse.ArgumentParser(description="PNG of each GDS, drawn with the kit's layer colours")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "picture.py"
        script.write_text(SCRIPT)
        for gds in args.gds:
            png = Path(args.out) / f"layout_{Path(gds).stem}.png"
            subprocess.run(["klayout", "-zz", "-nc", "-rx",
                            "-rd", f"gds={gds}", "-rd", f"png={png}",
                            "-rd", f"lyp={KLAYOUT / 'tech' / 'sg13g2.lyp'}", "-rd", f"width={WIDTH}",
                            "-r", str(script)], check=True)
            print(png)


if __name__ == "__main__":
    main()
