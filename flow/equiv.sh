#!/bin/bash
# usage: flow/equiv.sh REVISION BLOCK... (pll_ctrl with BLOCK taken from REVISION, against the working tree)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
revision=$1
shift
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

mkdir "$work/gold" "$work/gate"
cp "$root"/rtl/*.sv "$work/gold"
cp "$root"/rtl/*.sv "$work/gate"
for block in "$@"; do
    git -C "$root" show "$revision:rtl/$block.sv" > "$work/gold/$block.sv"
done

(cd "$work" && yosys -q -l equiv.log -s "$root/flow/equiv.ys") || { tail -40 "$work/equiv.log"; exit 1; }
grep -q "Equivalence successfully proven!" "$work/equiv.log"
grep "are proven and" "$work/equiv.log"
