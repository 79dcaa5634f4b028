#!/bin/sh
# writes every noise_state*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cat > "$work/state.cir" <<'DECK'
noise state case, written by tests/cases/make_noise_state.sh
.subckt divider top bottom middle
rupper top inner 500
rlower inner middle 500
rbottom middle bottom 3k
.ends divider
* in settles to 1.2 V within 1 ps, so xhalf.inner ends at 0.96 V, middle at 0.72 V and out
* at 0.48 V
vin in 0 pwl(0 0 1p 1.2)
xhalf in 0 middle divider
rout middle out 1k
rload out 0 2k
.control
set num_threads=1
tran 10p 2n 1.98n
set filetype=binary
write noise_state.ngraw
.endc
.end
DECK
ngspice -b "$work/state.cir" > "$work/state.log" 2>&1
head -c 600 noise_state.ngraw > noise_state_truncated.ngraw
