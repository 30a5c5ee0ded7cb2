#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# schematics of the library cells, as signoff reads them
schematics=$(python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as stream:
    library = tomllib.load(stream)["library"]
print(" ".join(library["schematic"].format(cell=cell) for cell in library["cells"]))
' signoff/elkdroopclock.toml) || { echo "netlist_hashes: no [library] cells in signoff/elkdroopclock.toml" >&2; exit 1; }
[ -n "$schematics" ] || { echo "netlist_hashes: no [library] cells in signoff/elkdroopclock.toml" >&2; exit 1; }

read -r -a files <<< "$schematics"

# a drawn cell is extracted from the script that draws it, so the script and the shared device
# primitives stand for it; the ring's fingers are merged by merge_fingers.py
drawn=$(python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as stream:
    cells = tomllib.load(stream).get("cell", [])
print(" ".join("layout/" + cell["name"] + ".py" for cell in cells if cell.get("layout")))
' signoff/elkdroopclock.toml) || { echo "netlist_hashes: cannot read the drawn cells of signoff/elkdroopclock.toml" >&2; exit 1; }
[ -n "$drawn" ] || { echo "netlist_hashes: no drawn cell in signoff/elkdroopclock.toml" >&2; exit 1; }
read -r -a scripts <<< "$drawn"
files+=(spice/elkdroopclock.spice benches/top_wires.spice layout/devices.py "${scripts[@]}" layout/merge_fingers.py)

line="# netlists"
for file in "${files[@]}"; do
    [ -f "$file" ] || { echo "netlist_hashes: $file is missing" >&2; exit 1; }
    hash=$(sha1sum "$file" | cut -c1-12)
    [[ "$hash" =~ ^[0-9a-f]{12}$ ]] || { echo "netlist_hashes: no hash of $file" >&2; exit 1; }
    line+=" $file $hash"
done
echo "$line"
