#!/usr/bin/env bash
# usage: flow/run.sh RUN_DIR [MAKE_ARGS...], where the default target is finish
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$(realpath -m "${1:?usage: flow/run.sh RUN_DIR [MAKE_ARGS...]}")
shift
: "${FLOW_HOME:?FLOW_HOME is not set}"
if [ $# -eq 0 ]; then
    set -- finish
fi

mkdir -p "$run_dir"
cd "$run_dir"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run_dir" "$@"
