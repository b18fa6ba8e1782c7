#!/bin/bash
# The logic's flow once for each state of its sources: flow/shared.sh LINK
#
# The flow bench and the loop bench's power figure both read the routed logic. The first of them
# runs flow/flow.sh into build/flow_shared/KEY while it holds a lock (KEY: a hash of FLOW_HOME, the
# flow's settings and scripts, and the RTL that config.mk reads); the other waits at the lock and
# finds the flow done. LINK becomes a link to that folder. `make flow` runs the flow from scratch.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/shared.sh LINK" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
key=$( { echo "$FLOW_HOME"; cat "$here"/config.mk "$here"/*.sdc "$here"/*.tcl "$here"/flow.sh "$root"/rtl/*.sv; } |
      sha256sum | cut -c1-16)
shared="$root/build/flow_shared"
mkdir -p "$shared"
exec 9>"$shared/lock"
flock 9
if [ -f "$shared/$key/done" ]; then
    echo "flow: this state of the sources was routed already, in $shared/$key"
    cat "$shared/$key/flow_time.txt"
else
    rm -rf "${shared:?}/$key"
    "$here/flow.sh" "$shared/$key"
    touch "$shared/$key/done"
fi
flock -u 9
mkdir -p "$(dirname "$1")"
rm -rf "$1"
ln -s "$shared/$key" "$1"
