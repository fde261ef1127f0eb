#!/usr/bin/env python3
"""Phase noise of the output, 100 kHz to 100 MHz, from model bench runs (make phase_noise)."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import chain_model  # noqa: E402

# four points a decade from 100 kHz to 100 MHz
OFFSETS = [10 ** (5 + k / 4) for k in range(13)]


def curve(folder):
    path = Path(folder) / "model_noise.json"
    if not path.is_file():
        raise SystemExit(f"phase_noise: {path} is missing; run the model bench first")
    parameters = json.loads(path.read_text())
    return [chain_model.output_phase_noise(parameters, offset) for offset in OFFSETS]


def main(folders):
    if not folders:
        raise SystemExit("usage: phase_noise.py FOLDER... (model bench run folders, each named by its corner)")
    curves = {Path(folder).name: curve(folder) for folder in folders}
    print("offset_hz " + " ".join(f"{name}_dbc_hz" for name in curves))
    for index, offset in enumerate(OFFSETS):
        print(f"{offset:.4g} " + " ".join(f"{values[index]:.2f}" for values in curves.values()))


if __name__ == "__main__":
    main(sys.argv[1:])
