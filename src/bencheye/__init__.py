"""bench-eye: analog verification kit for wireline front ends on SKY130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
DESIGNS = ROOT / "designs"
BUILD = ROOT / "build"
