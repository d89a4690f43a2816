#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

case "$work/" in
  "$FLOW_HOME"/*)
    echo "flow/run.sh: the work folder must lie outside \$FLOW_HOME" >&2
    exit 2
    ;;
esac

# abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
export TERM=xterm

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" finish
