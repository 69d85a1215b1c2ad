#!/usr/bin/env bash
# ============================================================================
# build_cosim.sh : build the d_cosim library of the loop logic
# ============================================================================
# Usage: rtl/build_cosim.sh OUTDIR
set -euo pipefail

fail() {
  echo "build_cosim: $*" >&2
  exit 1
}

[ $# -eq 1 ] || fail "usage: $0 OUTDIR"
outdir=$1

rtl=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$rtl")
vlnggen=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}

command -v ngspice >/dev/null || fail "ngspice not found"
command -v verilator >/dev/null || fail "verilator not found"
[ -f "$vlnggen" ] || fail "vlnggen not found at $vlnggen"

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)

# clean tree
rm -rf "$outdir/bc_cosim_obj_dir" "$outdir/bc_cosim.so" "$outdir/bc_cosim.v"
rm -f "$outdir"/inputs.h "$outdir"/outputs.h "$outdir"/inouts.h

# vlnggen names the library after the first .v file it is given, so the
# wrapper enters through a link of that name. Verilator still reads it as
# SystemVerilog.
ln -s "$rtl/bc_cosim.sv" "$outdir/bc_cosim.v"
sources=()
while read -r source; do
  [ -n "$source" ] || continue
  [ -f "$root/$source" ] || fail "$source listed in rtl/bc_files.f not found"
  sources+=("$root/$source")
done < "$rtl/bc_files.f"
[ ${#sources[@]} -gt 0 ] || fail "rtl/bc_files.f lists no sources"
sources+=("bc_cosim.v")

# vlnggen exits with status 0 even when Verilator fails, so the log is checked
log="$outdir/build.log"
(cd "$outdir" && ngspice "$vlnggen" -- --top-module bc_cosim -Wall "${sources[@]}") \
  >"$log" 2>&1 || { cat "$log" >&2; fail "vlnggen failed"; }

if grep -qE '%Error|%Warning|error:|Error [0-9]' "$log"; then
  cat "$log" >&2
  fail "errors in $log"
fi
[ -s "$outdir/bc_cosim.so" ] || { cat "$log" >&2; fail "no library built"; }

echo "$outdir/bc_cosim.so"
