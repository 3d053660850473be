#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py : noise figure of the LPTV model at the corner
# -----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import busnip_model  # noqa: E402
import inputs as block_inputs  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    figures = []
    path = os.path.join(folder, "inputs.json")
    try:
        block_inputs.measure({block_inputs.FS_HZ: path}, figures)
        inputs = busnip_model.load_inputs(path)
        conduction = busnip_model.conduction(inputs)
        noise = [(code, busnip_model.nf_db(inputs, code)) for code in busnip_model.CODES]
    except (block_inputs.InputsError, busnip_model.ModelError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # every code, since the trim may pick any of them
    for code, value in noise:
        print(f"nf_db = {value:.4f}")
        print(f"model: TRIM = {code:2d}  nf_db {value:.4f}", file=sys.stderr)
    print(f"conduction = {conduction:.4f}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
