#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"

# CI starts the same make target in the background before sign-off, because
# signoff queues this bench behind the whole-circuit runs. The lock makes the
# bench wait for that build, and make then finds it up to date.
flock "$root/build/flow.lock" make -C "$root" --no-print-directory flow-build
python3 -m hulda.flow "$root/build/flow"
