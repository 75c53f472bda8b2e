#!/usr/bin/env bash
# Installs the Python packages the project imports, where they are missing: numpy (the
# measurements; CI) and, with "plot", matplotlib (tools/plot_sine.py; make sim). pip first (the
# interpreter on PATH), then Debian's package. Works with an empty HOME (no pip cache).
# usage: tools/deps.sh [plot]
set -uo pipefail
PY=${PYTHON:-python3}
need=(numpy)
[ "${1:-}" = plot ] && need+=(matplotlib)
rc=0
for mod in "${need[@]}"; do
  "$PY" -c "import $mod" 2>/dev/null && continue
  echo "deps: installing $mod"
  "$PY" -m pip install -q --no-cache-dir "$mod" 2>/dev/null \
    || { apt-get update -qq && apt-get install -y -qq "python3-$mod"; }
  "$PY" -c "import $mod" 2>/dev/null || { echo "deps: $mod could not be installed"; rc=1; }
done
exit $rc
