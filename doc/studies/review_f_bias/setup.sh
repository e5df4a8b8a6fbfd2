#!/bin/sh
# Trees under review: new is the changed cell (committed as fc62a64, identical at ec29d69), old is 3cd202e
set -e
cd "$(dirname "$0")"
rm -rf new old
mkdir -p new old runs out
git -C "$(git rev-parse --show-toplevel)" archive ec29d69 | tar -x -C new
git -C "$(git rev-parse --show-toplevel)" archive 3cd202e | tar -x -C old
git -C "$(git rev-parse --show-toplevel)" diff 3cd202e ec29d69 -- cells/osc_core.spice > change.diff
