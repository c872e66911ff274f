# Shared test set-up
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def extracted_netlist(cell):
    """build/extracted/CELL.spice, built and extracted first where the build lacks it."""
    import subprocess
    import sys

    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        print(f"building and extracting {cell}")
        for command in ([sys.executable, "-m", "gravel.library", "--out", "build", cell],
                        ["signoff", "extract", "signoff/gravel.toml", cell]):
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                    env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
            print(result.stdout[-1000:], result.stderr[-1000:])
            assert result.returncode == 0
    return netlist
