#!/usr/bin/env bash
# Builds the model's stream bench with Icarus (when a source is newer) and runs it.
# Usage, from anywhere: model/run_stream.sh +params=FILE +input=FILE +output=FILE +trim=CODE
#                       +noise=0|1 [+seed=N]   (see model/tb_stream.sv; every plusarg is checked)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/model/tb_stream.vvp"
sources=("$root/model/s2i_sh.sv" "$root/model/tb_stream.sv")
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 1; }
done
mkdir -p "$root/build/model"
stale=0
[ -f "$out" ] || stale=1
for src in "${sources[@]}"; do [ "$src" -nt "$out" ] && stale=1; done
if [ "$stale" = 1 ]; then
  iverilog -g2012 -o "$out.tmp" "${sources[@]}"
  mv "$out.tmp" "$out"
fi
exec vvp -n "$out" "$@"
