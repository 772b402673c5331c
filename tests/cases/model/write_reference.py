# ----------------------------------------------------------------------------
# write_reference.py
# Stored model figures at two corners
# ----------------------------------------------------------------------------

import argparse
import json
import subprocess
from pathlib import Path

from arlen_sizer import compare, design, model
from arlen_sizer.tables import TableSet

ROOT = Path(__file__).resolve().parents[3]
CORNERS = ("typical", "ff_hot")


def figures(point, tables, corner):
    circuit = model.Circuit(point, tables, corner)
    prediction = model.predict(point, tables, corner)
    leakage = model.node_leakage(circuit)
    found = {name: getattr(prediction, name) for name in ("gm", "go", "tau", "noise", "inn_current", "offset",
                                                          "gate_conductance")}
    found.update(supply_current=circuit.supply_current(), out_leakage=leakage,
                 full_scale=model.full_scale(circuit, leakage))
    return found


def main():
    parser = argparse.ArgumentParser(description="write the model's figures at two corners")
    parser.add_argument("--tables", default="build/compare-tables", help="design-grid tables of both corners")
    parser.add_argument("--out", default=str(Path(__file__).with_name("reference.json")))
    args = parser.parse_args()

    point = design.load(ROOT / "designs" / "lowgm_ota.toml")
    tables = TableSet(args.tables)
    found = {corner.name: corner for corner in compare.corners()}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    document = {
        "generated": f"written by tests/cases/model/write_reference.py from the equation model at commit {commit}, "
                     f"with: python tests/cases/model/write_reference.py --tables {args.tables}",
        "units": {"gm": "S", "go": "S", "tau": "s", "noise": "V", "inn_current": "A", "offset": "V",
                  "gate_conductance": "S", "supply_current": "A", "out_leakage": "A", "full_scale": "A"},
        "corners": {name: figures(point, tables, found[name]) for name in CORNERS},
    }
    Path(args.out).write_text(json.dumps(document, indent=2) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
