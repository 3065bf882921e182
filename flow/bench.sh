#!/bin/bash
# The flow bench: brings build/flow up to date with the RTL and the flow's
# settings, then prints the figures of the routed layout.
#
# The build is a make target, so a build that is already up to date is read
# as it stands, and any change to rtl/hulda_logic.sv or flow/ runs the flow
# again. CI starts the same target in the background before sign-off, since
# signoff queues this bench behind the whole-circuit runs; the lock makes the
# bench wait for that build instead of starting a second one.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"
flock "$root/build/flow.lock" make -C "$root" --no-print-directory flow-build
python3 -m hulda.flow "$root/build/flow"
