import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the project's root first: its package model/ must not be hidden by the bench script benches/model.py
for folder in (ROOT / "benches", ROOT):
    sys.path.insert(0, str(folder))
