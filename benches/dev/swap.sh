#!/usr/bin/env bash
# development only: runs the loop bench at tt with the named blocks as
# transistors and every other block as its behavioural stand-in. it gives
# no figure of the product; signoff runs benches/loop.sh on transistors alone.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
blocks=(ref_rx xor_pd lpf bias ring div16 outdiv outbuf)
work=${WORK:-/tmp/elkdroopclock-swap}/${1:-none}
mkdir -p "$work"

transistors=" ${*:-} "
{
    echo "* mixed netlist for the swap runs"
    for block in "${blocks[@]}"; do
        if [[ "$transistors" == *" $block "* ]]; then
            cat "$root/spice/$block.spice"
        fi
    done
    # stand-ins take the block names of what is still behavioural
    awk -v keep="$transistors" '
        /^\.subckt / { name = $2; sub(/_standin$/, "", name); skip = index(keep, " " name " ") > 0 }
        !skip { sub(/_standin /, " "); sub(/_standin$/, ""); print }
        /^\.ends/ { skip = 0 }
    ' "$root/benches/dev/standins.spice"
} > "$work/cells.spice"

cat > "$work/header.spice" <<DECK
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vcore=1.8
DECK

cd "$root"
SIGNOFF_DIR=$work SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice \
SIGNOFF_VDD=1.8 SIGNOFF_VCORE=1.8 SIGNOFF_CORNER=tt bash benches/loop.sh
