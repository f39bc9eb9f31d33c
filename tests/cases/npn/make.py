# Generator of sky130A/npn_05v5/tt_27.npz and fs_85.npz beside it, the NPN tables of the unit tests.
# From the repository root: build/venv/bin/python tests/cases/npn/make.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from wilgm import npn  # noqa: E402

OUT = Path(__file__).resolve().parent
CORNERS = (("tt", 27), ("fs", 85))

if __name__ == "__main__":
    for process, temperature in CORNERS:
        corner, seconds, file = npn.run(process, temperature, OUT)
        print(f"make: {file.relative_to(OUT)} {file.stat().st_size} bytes, {seconds:.1f} s")
    (OUT / "run").rmdir()
